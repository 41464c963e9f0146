# Loop study

The loop study sets the numbers that the segment, the bias, the sense network and the second comparator are built to. It runs a behavioural model of the whole regulator in ngspice, with the eight pass segments at transistor level and everything else as stated elements, over the three corners, the loads, the loop delay, the lead network, mismatch of the replica and offsets of the comparators. Beside it, the sizing sheet predicts the segment current and the first-order ripple from a device law fitted to the kit's PMOS.

Every figure below names the run that printed it, as `run figure` in `study/loop/results.txt`. `make loop-study` (that is `tclsh study/loop/sweep.tcl -jobs 7`) writes that file anew. It runs every group of the sweep, 1,799 runs, each in its own folder under `build/study/loop/` with one ngspice thread. The groups took about 95 minutes in all on 8 cores, most of it the 1,640 offset runs. `tclsh study/loop/sweep.tcl -only GROUP` reruns one group. Neither runs in CI. `make test` runs six short simulations of the same model for the checks in `tests/loop.test`.

## Model

`study/loop/deck.tcl` writes the deck of one run from its settings. The corners are read from the locked limits (tt at 27 C and 1.2 V, ss_hot at 125 C and 1.08 V, ff_cold at -40 C and 1.32 V). The kit's PSP models of the corner's process are used for every transistor.

| part | model |
|---|---|
| segment | `sg13_lv_pmos` w=40u l=0.13u ng=20, source and bulk on the VIN rail, drain on the VOUT rail |
| rails | 0.5 Ohm from the VIN pin to the segments' sources and 0.5 Ohm from their drains to the VOUT pin, the budget of each rail |
| load | 1 nF at the VOUT pin and a current source |
| driver | the gate pulled to VGON or to VIN through 600 Ohm, with the control moving in 20 ps, so that the gate charge of each turn-on is drawn from VGON |
| comparator k | samples sense minus VREF plus its offset when its slot phase P[k] crosses half swing, and changes the held decision after 1 ps plus its delay for a rising or a falling decision (XSPICE `d_dff`) |
| kick | each comparator takes its evaluation charge from sense and from VREF over 200 ps from its slot edge, plus or minus half its decision-dependent part, and gives it back over the 50 ps fall of its phase, with the charges of the comparator bench at each corner |
| phases | eight pulse sources, 1.25 ns apart, 10 ns period, 50 ps edges; the fall of P[k] is the rise of P[k+1] |
| sense network | R from VOUT to VS, C_VS from VS to VOUT (or to VSS where stated), and one Cc per slice from VS to a source of VIN times the held decision behind 2 kOhm, which stands for the slice's own small inverter. For a lead of k per segment at 1.2 V, Cc = k C_VS / (1.2 V - 8 k) and R = tau / (C_VS + 8 Cc) |
| VREF | 0.9 V through 10 kOhm with 5 pF to ground |
| segment bias | a replica of one 2 um finger (`sg13_lv_pmos` w=2u l=0.13u ng=1) with its drain held at VREF, and an OTA that drives VGON with 4 times the replica's current error, limited to 65 uA in either direction, on 35 pF from VGON to the VIN rail |

The model's comparator has no metastability. A level within 1 nV of the threshold is the only case that XSPICE cannot decide, and we keep that band so narrow because an unknown decision would put a segment half on and draw a steady current from VIN into VGON. A first version with a band of 11 uV did exactly that in a few runs at 10 mA.

The OTA's output is proportional to the replica's current error, not its integral, so any average current that the drivers push into VGON leaves a quarter of itself as a standing error in the replica. In the runs below VGON sits up to 10 mV higher at 5 mA than at 0.5 mA at ss_hot (`corners_ss_hot_5ma_budget vgon_mv` 131 mV against `corners_ss_hot_0p5ma_budget` 121 mV), which weakens each segment by a few percent. A real OTA integrates this away. The loop's unity-gain bandwidth on 35 pF is 4 gm / (2 pi 35 pF), with the replica's gm from the sizing sheet's fit at its VGON: 0.18 mS at ss_hot, 0.40 mS at tt and 0.48 mS at ff_cold, so 3.3 MHz, 7.2 MHz and 8.8 MHz.

Each run settles for 0.5 us, from VOUT and VS at VREF with the bias at its operating point, and is read over the window after it. The steady runs at the three corners read a window of 2 us, all others 1 us. Ripple is the largest peak to peak of VOUT over the window, and the mean is its time average. The maximum time step is 20 ps. A run that stops on "timestep too small" is run once more with 15 ps, and its `step_ps` says so.

### Loop delay

The model's delay from the 50% point of the rise of P[0] to the 50% point of segment 0's current change is measured with VS driven 5 mV below VREF and then 5 mV above it, and VOUT held at VREF (`delay_CORNER_driver` and `delay_CORNER_measured`, figures `loop_delay_on_ps` and `loop_delay_off_ps`).

| corner | driver and segment alone, on / off (ps) | with the comparator's measured 1 mV delays, on / off (ps) |
|---|---|---|
| tt | 82 / 38 | 426 / 408 |
| ss_hot | 76 / 43 | 597 / 624 |
| ff_cold | 86 / 37 | 333 / 294 |

Runs called `budget` set the comparator's delay on each edge so that the loop delay is 0.5 ns on both edges at every corner, the budget of the plan. Runs called `measured` use the first comparator's delays at 1 mV after RC extraction, which its note gives (345 / 371 ps at tt, 522 / 581 ps at ss_hot, 248 / 258 ps at ff_cold). Every other group runs at the budget, but for the kick runs with VOUT held, whose decisions never change.

## Steady state

Nominal replica, k = 7.5 mV per segment, tau = 3 ns, C_VS = 5 pF returned to VOUT, no offsets (`corners_CORNER_LOAD_budget` and `_measured`, figures `ripple_mv` and `mean_mv`). The study chose k = 7.5 mV in place of the plan's 5 mV for its behaviour under offsets (see Offsets), and every group runs at it unless its run says otherwise.

| corner | load (mA) | ripple, budget delay (mV) | mean, budget delay (mV) | ripple, measured delay (mV) | mean, measured delay (mV) |
|---|---|---|---|---|---|
| tt | 0.5 | 11.8 | 905.0 | 11.8 | 905.0 |
| tt | 1 | 12.3 | 904.6 | 12.2 | 904.7 |
| tt | 5 | 13.1 | 901.0 | 13.3 | 900.9 |
| tt | 10 | 9.5 | 897.2 | 9.4 | 896.8 |
| ss_hot | 0.5 | 11.6 | 904.9 | 11.5 | 904.8 |
| ss_hot | 1 | 11.4 | 904.3 | 11.8 | 904.4 |
| ss_hot | 5 | 14.0 | 900.9 | 13.9 | 901.0 |
| ss_hot | 10 | 8.3 | 896.8 | 8.3 | 897.0 |
| ff_cold | 0.5 | 11.9 | 905.0 | 11.9 | 905.1 |
| ff_cold | 1 | 11.5 | 904.3 | 12.4 | 904.8 |
| ff_cold | 5 | 14.4 | 901.2 | 13.0 | 901.1 |
| ff_cold | 10 | 11.4 | 896.9 | 10.2 | 896.7 |

- The ripple is 8 mV to 15 mV everywhere, against the 30 mV row, and the first comparator's own delays cost nothing over the budget.
- The mean falls with load, from about +5 mV at 0.5 mA to about -3 mV at 10 mA. At light load one segment switched on for a frame lifts VOUT by about 16 mV, and VOUT turns back only after the sense node has crossed VREF, so the mean sits above it by about half the ripple. At 10 mA the segments carry less with the rail drop and VOUT sags below.

Replica at -3 sigma (weak) and +3 sigma (strong) of its current, with a sigma of 3.7%, the kit's mismatch of one 2 um finger at ff (`replica_CORNER_LOAD_weak`, `_strong`):

| corner | load (mA) | ripple weak / strong (mV) | mean weak / strong (mV) |
|---|---|---|---|
| tt | 0.5 | 10.0 / 13.6 | 904.1 / 905.9 |
| tt | 1 | 10.7 / 9.2 | 903.7 / 903.5 |
| tt | 5 | 10.2 / 14.4 | 900.8 / 901.1 |
| tt | 10 | 1.5 / 9.3 | 895.7 / 898.2 |
| ss_hot | 0.5 | 9.8 / 13.2 | 904.0 / 905.7 |
| ss_hot | 1 | 8.2 / 9.3 | 903.4 / 903.4 |
| ss_hot | 5 | 8.4 / 14.6 | 899.3 / 901.1 |
| ss_hot | 10 | 5.4 / 12.6 | 895.8 / 898.4 |
| ff_cold | 0.5 | 10.1 / 13.5 | 904.2 / 906.0 |
| ff_cold | 1 | 11.6 / 15.6 | 904.1 / 905.0 |
| ff_cold | 5 | 9.2 / 11.8 | 899.8 / 901.0 |
| ff_cold | 10 | 7.4 / 10.2 | 896.0 / 898.1 |

The weak replica leaves eight segments with about 11.7 mA, still enough for 10 mA at every corner. At tt and 10 mA it leaves almost no ripple (1.5 mV), because nearly every segment stays on. The strong replica raises the ripple to at most 15.6 mV.

### Loop delay sweep

The comparator's delay is set so that the loop delay is the given total on both edges, at the nominal replica (`loop_delay_CORNER_LOAD_TOTAL`, TOTAL in ps, figure `ripple_mv`). The first column is the driver alone, about 0.08 ns.

| corner | load (mA) | 0.08 ns | 0.25 ns | 0.5 ns | 0.75 ns | 1.0 ns | 1.25 ns | 1.5 ns |
|---|---|---|---|---|---|---|---|---|
| tt | 5 | 9.8 | 11.7 | 13.9 | 13.9 | 16.3 | 10.8 | 22.6 |
| tt | 10 | 9.9 | 10.0 | 10.2 | 10.5 | 11.3 | 7.4 | 21.2 |
| ss_hot | 5 | 10.1 | 13.8 | 13.8 | 13.2 | 11.6 | 7.7 | 21.0 |
| ss_hot | 10 | 8.2 | 8.3 | 9.0 | 8.9 | 9.9 | 9.3 | 17.6 |
| ff_cold | 5 | 12.7 | 13.5 | 13.8 | 16.4 | 16.6 | 10.3 | 23.6 |
| ff_cold | 10 | 10.3 | 10.7 | 10.5 | 12.2 | 12.3 | 6.4 | 21.4 |

The ripple grows slowly up to 1.0 ns, to at most 16.6 mV, and reaches 17.6 mV to 23.6 mV at 1.5 ns. At 1.25 ns it dips at every corner, so the sweep is not monotonic. The design review's three models, which found 33 mV to 42 mV at 1.3 ns, did not combine bounded segment current with this lead. We keep the 0.5 ns budget, because the offset runs below take their margin at that delay, and note that the loop without offsets tolerates twice as much.

### Lead network

At 5 mA with the budget delay, one setting changed from the baseline at a time (`lead_CORNER_5ma_VARIANT`, figures `ripple_mv` and `mean_mv`):

| variant | tt ripple / mean (mV) | ss_hot ripple / mean (mV) | ff_cold ripple / mean (mV) |
|---|---|---|---|
| baseline, k 7.5 mV, tau 3 ns, C_VS 5 pF (`corners_CORNER_5ma_budget`) | 13.1 / 901.0 | 14.0 / 900.9 | 14.4 / 901.2 |
| no lead, k 0 (`lead0`) | 43.3 / 906.1 | 35.4 / 903.8 | 44.1 / 905.6 |
| k 2.5 mV (`lead2p5`) | 28.0 / 903.2 | 24.6 / 901.8 | 26.6 / 901.3 |
| k 5 mV, the plan's (`lead5`) | 11.6 / 900.7 | 7.6 / 901.2 | 10.1 / 900.6 |
| k 10 mV (`lead10`) | 17.6 / 901.2 | 12.4 / 900.9 | 17.4 / 901.4 |
| tau 1.5 ns (`tau1p5`) | 9.4 / 900.6 | 13.0 / 900.5 | 9.3 / 900.5 |
| tau 2.4 ns (`tau2p4`) | 13.2 / 901.1 | 14.0 / 900.7 | 11.1 / 901.0 |
| tau 3.6 ns (`tau3p6`) | 14.5 / 901.1 | 13.8 / 901.0 | 15.1 / 901.1 |
| tau 6 ns (`tau6`) | 12.8 / 901.3 | 7.6 / 901.4 | 9.6 / 901.3 |
| C_VS 2 pF (`cvs2`) | 17.3 / 897.9 | 12.6 / 898.0 | 13.8 / 898.1 |
| C_VS 10 pF (`cvs10`) | 12.9 / 902.2 | 13.6 / 901.9 | 14.2 / 902.3 |

C_VS returned to VSS in place of VOUT (`return_CORNER_5ma_vss`) gives 39.0 mV, 36.1 mV and 46.3 mV of ripple at 5 mA at tt, ss_hot and ff_cold, and 31.9 mV at 10 mA at tt (`return_tt_10ma_vss`). The lag of VS behind VOUT undoes the lead, as design review DR19 found.

- Without the lead the ripple is 35 mV to 44 mV, past the row at every corner. Without offsets, k of 5 mV gives the least ripple, and 7.5 mV costs 1.5 mV to 6.4 mV more. Under offsets the order turns round (see Offsets).
- tau from 1.5 ns to 6 ns keeps the ripple within 15.1 mV at k = 7.5 mV. The kit's rppd resistor moves by 10% either way at its corners (260 Ohm per square, 234 at bcs and 286 at wcs). If cap_cmim moves by a similar share, tau runs from about 2.4 ns to 3.6 ns, and both ends were run.
- C_VS sets the mean through the kick: at 2 pF the mean falls by about 3 mV. At 5 pF and 10 pF it is within 1.3 mV.

## Transients

### Load step

1 mA to 10 mA in 10 ns at 0.5 us and back in 10 ns at 1.5 us (`load_step_CORNER`, and `_weak` with the replica at -3 sigma). Each mean is taken over the 300 ns before the next event, the droop and overshoot from the mean before the step, the settling to within 25 mV of the mean after it.

| corner | replica | mean at 1 mA (mV) | mean at 10 mA (mV) | droop (mV) | settling (ns) | overshoot on release (mV) | settling on release (ns) | VGON lift in the first 100 ns (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | nominal | 904.7 | 897.2 | 28.0 | 0 | 37.2 | 20 | 2.9 |
| tt | -3 sigma | 903.6 | 895.7 | 31.9 | 0 | 33.3 | 13 | 1.2 |
| ss_hot | nominal | 904.4 | 896.9 | 31.8 | 0 | 36.2 | 18 | 5.1 |
| ss_hot | -3 sigma | 903.4 | 895.8 | 24.0 | 0 | 29.9 | 0 | 1.8 |
| ff_cold | nominal | 904.2 | 896.9 | 28.2 | 0 | 39.2 | 21 | 2.3 |
| ff_cold | -3 sigma | 903.9 | 895.8 | 31.5 | 0 | 33.6 | 17 | 1.0 |

A settling of 0 ns means VOUT never left the 25 mV band around the new mean. The droop and overshoot stay under 40 mV against the 100 mV rows, and VOUT settles within 21 ns against 300 ns. VGON rises by at most 5.1 mV on the step, inside the 10 mV budget, though the model's driver draws only the segment's gate charge and not the crowbar charge of a real inverter, which the design review's probe put at about 10 fC more per turn-on.

### Line step

VIN from 1.08 V to 1.32 V in 10 ns at 0.5 us and back at 1.5 us, at 5 mA, with the corner's process and temperature (`line_step_CORNER`).

| corner | largest excursion, up / down step (mV) | settling (ns) | VGON at 1.08 V / 1.32 V (mV) | VGON 20 ns after the step up / down (mV) |
|---|---|---|---|---|
| tt | 6.4 / 7.3 | 0 | 216 / 543 | 490 / 281 |
| ss_hot | 8.3 / 7.4 | 0 | 130 / 491 | 405 / 232 |
| ff_cold | 7.1 / 6.8 | 0 | 298 / 602 | 569 / 342 |

Because the VGON decoupling sits between VIN and VGON, VGON follows the 240 mV step at once, while its target moves by 304 mV to 361 mV, and the OTA covers the rest at its 65 uA. Twenty nanoseconds after each step VGON is still 33 mV to 102 mV from its new target, yet VOUT never leaves the 25 mV band, because the loop corrects the segment count at once.

### Start-up

VOUT at 0 V, the bias settled, the 5 mA load and every comparator released together at 20 ns (`startup_CORNER`, and `startup_ff_cold_strong` with the replica at +3 sigma). Settling is counted from the release to within 25 mV of the final mean.

| corner | overshoot (mV) | settling (ns) |
|---|---|---|
| tt | 24.6 | 86 |
| ss_hot | 19.3 | 60 |
| ff_cold | 26.8 | 105 |
| ff_cold, replica +3 sigma | 33.7 | 95 |

With bounded segments the overshoot stays near 30 mV, against the 100 mV row, and VOUT settles within 105 ns, against 300 ns.

## Kickback on the sense node

All eight comparators deciding high for 40 frames, and in a second run all deciding low, with VOUT held at VREF and the sense node read at the start of every slot edge (`kick_CORNER_high`, `kick_CORNER_low`, figure `residue_mv`):

| corner | residue, all high (mV) | residue, all low (mV) |
|---|---|---|
| tt | -0.169 | -0.174 |
| ss_hot | -0.157 | -0.163 |
| ff_cold | -0.172 | -0.175 |

The residue does not build up over a run of equal decisions, because the comparator whose slot ends gives its charge back on the edge where the next one takes its own, as the comparator bench found (evaluation and reset charges within 0.1%). What is left is the difference in time shape between the two, about 0.17 mV, and it is the same for either decision. At 0.5 mA the mean with the kick is within 0.2 mV of the mean without it at every corner (`kick_CORNER_0p5ma_off` against `corners_CORNER_0p5ma_budget`: 904.8 against 905.0 mV at tt, 904.9 against 904.9 mV at ss_hot, 905.1 against 905.0 mV at ff_cold). Spreading the evaluation charge over 50 ps or 400 ps instead of 200 ps moves the mean at tt by 0.3 mV or less (`kick_tt_0p5ma_rise50`, `kick_tt_0p5ma_rise400`).

The kick of one comparator alone, seen at the next slot edge, is checked against a hand calculation in `tests/loop.test`: -2.21 mV simulated against -2.25 mV by hand at tt (`kick_tt_single` runs the same case in the sweep).

## Offsets

Each comparator gets its own offset from 40 fixed sets (seeds 1 to 40, eight normal draws each, scaled by sigma), at the budget delay. The table gives the worst ripple of the 40 sets, how many exceed 24 mV, and the mean over the 40 with its sample sigma. The groups `offsets` and `sigma` run at the plan's lead of 5 mV, the groups `variant`, `stronger` and `own` at 7.5 mV (runs `GROUP_CORNER_LOAD_SIGMAmv[_lead7p5]_SEED`). 3.45 mV is the first comparator's measured sigma at ss_hot, the larger of its two.

| k (mV) | sigma (mV) | corner | worst ripple at 0.5 / 5 / 10 mA (mV) | sets over 24 mV at 5 / 10 mA | mean at 0.5 mA, sigma (mV) | mean at 10 mA, sigma (mV) |
|---|---|---|---|---|---|---|
| 5 | 1.5 | tt | not run / 21.5 / 19.7 | 0 / 0 | not run | 897.5, 0.66 |
| 5 | 1.5 | ff_cold | not run / 21.0 / 20.9 | 0 / 0 | not run | 897.3, 0.74 |
| 5 | 2 | tt | not run / 20.9 / 20.1 | 0 / 0 | not run | 897.1, 0.96 |
| 5 | 2 | ff_cold | not run / 20.3 / 22.4 | 0 / 0 | not run | 897.1, 0.89 |
| 5 | 3 | tt | 16.0 / 23.5 / 27.0 | 0 / 1 | 907.6, 1.70 | 896.5, 1.45 |
| 5 | 3 | ff_cold | 16.1 / 21.1 / 27.6 | 0 / 1 | 907.7, 1.67 | 896.5, 1.33 |
| 5 | 3.45 | tt | 16.1 / 23.5 / 27.1 | 0 / 2 | 908.2, 2.00 | 896.2, 1.64 |
| 5 | 3.45 | ff_cold | 16.2 / 21.9 / 27.5 | 0 / 1 | 908.4, 1.95 | 896.3, 1.61 |
| 5 | 5 | tt | 16.0 / 27.4 / 26.4 | 4 / 1 | 910.4, 2.94 | 895.2, 2.32 |
| 5 | 5 | ff_cold | 16.1 / 26.5 / 29.4 | 3 / 2 | 910.4, 2.97 | 895.0, 2.28 |
| 7.5 | 3 | tt | 16.1 / 16.9 / 20.0 | 0 / 0 | 907.6, 1.70 | 896.2, 1.45 |
| 7.5 | 3 | ff_cold | not run / 16.7 / 18.3 | 0 / 0 | not run | 896.1, 1.37 |
| 7.5 | 3.45 | tt | not run / 17.2 / 20.0 | 0 / 0 | not run | 896.0, 1.58 |
| 7.5 | 3.45 | ff_cold | not run / 19.2 / 20.0 | 0 / 0 | not run | 895.8, 1.58 |
| 7.5 | 5 | tt | not run / 20.0 / 20.3 | 0 / 0 | not run | 895.2, 2.36 |
| 7.5 | 5 | ff_cold | not run / 24.9 / 20.4 | 1 / 0 | not run | 894.9, 2.41 |

tau of 6 ns at k = 5 mV and 3 mV of sigma (`variant_tt_*_3.00mv_tau6`) gave 27.9 mV at 5 mA and 19.0 mV at 10 mA at tt, so a longer tau is no substitute for a larger k.

- With the plan's 5 mV of lead, the worst of 40 sets stays at 24 mV or less at 5 mA and 10 mA up to 2 mV of sigma (22.4 mV), and 3 mV already gives 27.0 mV to 27.6 mV at 10 mA. Each excursion past 24 mV is a single event in one set: at 10 mA most segments are on, several turn off in a row, and VOUT falls about 20 mV before enough turn on again.
- With 7.5 mV of lead, 3 mV and 3.45 mV keep the worst set at 20.0 mV or less, and 5 mV reaches 24.9 mV in one set at ff_cold at 5 mA.
- The offsets lift the light-load mean, since VOUT follows the highest of the eight thresholds there: 907.6 mV at 3 mV and 910.4 mV at 5 mV, with 1.7 mV to 3.0 mV of spread over the sets. The lead does not change this (907.6 mV at both k at tt).

## Ripple window

From the 2 us windows of the nominal runs (`corners_CORNER_LOAD_budget`):

- The slowest limit cycle (`slowest_period_ns`, the lowest frequency whose amplitude reaches a quarter of the largest below 100 MHz) has a period of 26 ns to 100 ns, longest at ss_hot at 5 mA.
- The limit cycle also drifts. For each window length, `window_share_NNNns` is the least share of the 2 us ripple that any placement of that window inside the 2 us reads:

| corner | load (mA) | slowest period (ns) | 150 ns | 300 ns | 500 ns | 1000 ns | 1500 ns |
|---|---|---|---|---|---|---|---|
| tt | 0.5 | 33 | 0.95 | 0.95 | 0.96 | 0.98 | 1.00 |
| tt | 1 | 33 | 0.93 | 0.98 | 0.99 | 0.99 | 1.00 |
| tt | 5 | 67 | 0.67 | 0.84 | 0.92 | 0.92 | 0.95 |
| tt | 10 | 37 | 0.99 | 0.99 | 0.99 | 1.00 | 1.00 |
| ss_hot | 0.5 | 32 | 0.97 | 0.98 | 0.99 | 1.00 | 1.00 |
| ss_hot | 1 | 32 | 0.98 | 0.99 | 0.99 | 0.99 | 1.00 |
| ss_hot | 5 | 100 | 0.59 | 0.76 | 0.80 | 0.89 | 0.91 |
| ss_hot | 10 | 26 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| ff_cold | 0.5 | 33 | 0.96 | 0.97 | 0.99 | 1.00 | 1.00 |
| ff_cold | 1 | 33 | 0.98 | 0.98 | 0.98 | 0.98 | 0.99 |
| ff_cold | 5 | 27 | 0.71 | 0.82 | 0.88 | 0.95 | 0.99 |
| ff_cold | 10 | 40 | 0.80 | 0.91 | 0.93 | 0.94 | 1.00 |

A 300 ns window reads as little as 76% of the 2 us ripple (ss_hot, 5 mA), 1 us as little as 89%, and only 1.5 us reads within 10% at every corner and load. The 2 us runs themselves meet every limit, at most 14.4 mV of ripple and a mean of 896.8 mV to 905.0 mV.

At 5 mA the 20 ps step against 5 ps, over a 1 us window (`step_CORNER_5ma_20ps`, `step_CORNER_5ma_5ps`), gave 12.6 mV against 14.8 mV of ripple at tt and 14.0 mV against 13.8 mV at ff_cold, and means within 0.1 mV. The difference at tt, 15%, is of the size that the choice of window alone makes, since the two steps follow different stretches of the drifting limit cycle. The offset runs compare sets at one step, so this does not move their order. Seven runs of the study stopped on "timestep too small" at 20 ps and finished at 15 ps, and none failed twice.

## Sizing sheet

`tclsh sizing/dldo.tcl` (or `make sizing`) prints the sheet from `sizing/dldo.inputs`. It fits an alpha-power law to one 2 um finger of `sg13_lv_pmos` at each corner, from DC sweeps that `tclsh sizing/sweep.tcl` writes to `sizing/sweeps/`, over VSG of 0.6 V to 1.32 V and VSD of 0.02 V to 0.6 V.

| corner | fitted Vt (V) | alpha | rms error of the fit | full on at VSD 0.18 V (mA) | full on at VSD = VIN - VREF (mA) | VGON for 1.65 mA (V) | eight segments (mA) |
|---|---|---|---|---|---|---|---|
| tt | 0.439 | 1.92 | 2.8% | 3.18 | 4.74 | 0.396 | 13.2 |
| ss_hot | 0.429 | 1.91 | 2.7% | 2.05 | 2.05 | 0.111 | 13.2 |
| ff_cold | 0.429 | 1.93 | 2.7% | 5.02 | 9.66 | 0.598 | 13.2 |

The replica of one finger carries 82.5 uA at that VGON, 8.25 times IBIAS.

The tests in `tests/sizing.test` hold each of the sheet's segment currents against an ngspice DC run of one 40 um segment within a factor of 2. They agree within 4%. The ripple formula I_seg T / (N C) gives 2.06 mV at every corner, while the loop model at 5 mA with the measured comparator delays gives 13.2 mV, 13.7 mV and 12.8 mV at tt, ss_hot and ff_cold over 1 us, 6.4, 6.6 and 6.2 times as much. These three cases (`sizing-ripple-against-loop-CORNER` in `tests/loop.test`) fail the factor of 2 and are listed in `tests/misses`, as design review DR8 expected. The formula counts one segment's charge over one slot on the load capacitance, while the limit cycle of the interleaved loop switches several segments before VOUT turns.

## Decisions

Each decision gives its margin at the worst corner and the runs that show it.

| item | decision | margin and runs |
|---|---|---|
| segment current | 1.65 mA at VOUT = VREF, nominal | eight segments carry 10 mA at every corner with the replica at -3 sigma, mean at 10 mA at least 895.7 mV (`replica_*_10ma_weak`); ripple at +3 sigma at most 15.6 mV (`replica_*_strong`) |
| replica and IBIAS | one 2 um finger of the segment at 82.5 uA, 8.25 times an IBIAS of 10 uA | VGON of 0.111 V (ss_hot), 0.396 V (tt) and 0.598 V (ff_cold) by the sizing sheet, within 4% of ngspice |
| lead | k = 7.5 mV per segment at 1.2 V, from the held decision, replacing the plan's 5 mV | worst of 40 offset sets at 3.45 mV of sigma: 20.0 mV against 27.5 mV with 5 mV of lead (`own_*`, `offsets_*`); without offsets 1.5 mV to 6.4 mV more ripple than 5 mV, at most 14.4 mV (`corners_*_budget`, `lead_*_lead5`) |
| sense network | tau = 3 ns, C_VS = 5 pF of cap_cmim returned to VOUT (about 3,300 um2 at 1.5 fF/um2), Cc = 32.9 fF per slice, R = 570 Ohm (rppd, about 2.2 squares at 260 Ohm per square) | tau of 1.5 ns to 6 ns at most 15.1 mV (`lead_*_tau*`); C_VS to VSS 36.1 mV to 46.3 mV (`return_*`) |
| Cc drivers | each Cc driven by its own small inverter from the held decision, never from the segment gate or the comparator outputs | modelled as VIN times the decision behind 2 kOhm; the slice bench holds the real one (open:cell:slice) |
| kick residue at 0.5 mA | 0.18 mV or less at each slot edge over a run of equal decisions, and 0.2 mV or less on the mean | `kick_*`; one kick against a hand calculation within 2% (`tests/loop.test`) |
| loop delay | 0.5 ns from the P[k] edge to 50% of the segment current change, on both edges: 0.4 ns for the comparator to its held decision at 5 mV and 0.1 ns for the driver and the segment | the model's driver and segment take 37 ps to 86 ps (`delay_*_driver`); the ripple without offsets stays within 16.6 mV up to 1.0 ns (`loop_delay_*`) |
| comparator offset | at most 3.45 mV of sigma keeps the worst of 40 sets at 24 mV or less at 5 mA and 10 mA; 5 mV gives 24.9 mV | `own_*`, `stronger_*`, `variant_*_lead7p5`; the architecture's budget of 3 mV after drift lies inside this |
| VREF decoupling | 5 pF, as planned | the study prints no VREF figure; the comparator's kickback row holds a single comparator's kick on it to 5 mV |
| VGON decoupling | 35 pF from VGON to VIN, as planned | VGON lift on the 1 to 10 mA step at most 5.1 mV of the 10 mV budget (`load_step_*`), without the driver's crowbar charge |
| OTA | a current gain of 4 from the replica's error, about 3.3 MHz (ss_hot) to 8.8 MHz (ff_cold) of loop bandwidth on 35 pF, 65 uA in both directions, output from 0.07 V to 0.62 V | line step within 8.3 mV at VOUT (`line_step_*`); VGON averages 72.5 mV with the replica at +3 sigma at ss_hot and 0.5 mA (`replica_ss_hot_0p5ma_strong`), below the architecture's lower end of 0.09 V, and 622 mV with it at -3 sigma at ff_cold (`replica_ff_cold_5ma_weak`) |
| mean output at VOUT | within 30 mV at 3 sigma | see below |
| ripple window | 1.5 us after 0.5 us of settling for any CI ripple bench | the least share that 1.5 us reads of the 2 us ripple is 0.91 (`corners_ss_hot_5ma_budget`) |

The mean-output budget at 3 sigma over the 40 offset sets, VOUT sensed at its pin so that the rail drop is outside the loop:

| load | mean without offsets (mV) | mean over 40 sets, 3.45 mV of sigma (mV) | 3 sigma of the sets (mV) | worst at 3 sigma (mV from 900) |
|---|---|---|---|---|
| 0.5 mA, k 5 mV | 905.0 (`corners_tt_0p5ma_budget`) | 908.2 (tt), 908.4 (ff_cold) | 6.0, 5.9 | +14.3 |
| 10 mA, k 7.5 mV | 896.8 to 897.2 | 896.0 (tt), 895.8 (ff_cold) | 4.7, 4.7 | -8.9 |

At 5 mV of sigma the light-load figure grows to +19.3 mV (910.4 mV and 2.97 mV at ff_cold). The kick, 0.2 mV, is inside these runs. The largest share is the light-load offset, as design review DR4 said: VOUT follows the highest of the eight thresholds. The budget leaves 15.7 mV for the layout's systematic offset and for what the model lacks.

What the study does not show:

- The model's comparator has one delay per edge, whatever the overdrive, and no metastability. An unresolved comparison in the block leaves the held decision unchanged.
- The driver is two ideal conductances. The slice's own inverter adds about 10 fC of crowbar charge per turn-on to VGON and its own delay.
- The OTA is proportional, so VGON carries a standing error of up to about 10 mV at ss_hot, and its output stage and stability are not modelled.
- The sense resistor and capacitors are ideal, and their corners were run only as tau of 2.4 ns and 3.6 ns at 5 mA.
- The 40-set Monte Carlo at k = 7.5 mV ran at 5 mA and 10 mA, and at 0.5 mA only at tt with 3 mV. The light-load mean uses the sets at k = 5 mV, which at tt and 3 mV give the same mean as k = 7.5 mV.
- No run used the sf or fs corners, and ss_hot only without offsets.
