# Segment bias mismatch and turn-on charge into VGON

Every figure below is printed by `study/review/run.sh`, which writes each run's deck from the templates in this folder into its own folder under `build/study/review/` (4 jobs in parallel, one thread each, about 26 s in all) and prints `name = value` lines. Each table names its template, its runs and the printed names. Budgets quoted (1.4 mA to 1.8 mA segment current, 10 mV VGON disturbance, 10 pF and 6,700 um2 of VGON decoupling, 60 uA for segbias, 20,000 um2 of area, 1.5 fF/um2 of cap_cmim, 6.2 /V of gm/I at ff) come from the shiprim architecture, sections Budgets and Loop dynamics. Nothing of the regulator exists yet, so both cases simulate the kit devices alone with ideal sources around them.

## Case 1: replica mismatch in segbias

### Bench

The replica's drain is loaded by an ideal sink of IBIAS, and a behavioural servo sets its gate to 0.5 VIN (1 + tanh(2e4 (V(drain) - VREF))), which holds the drain at VREF = 0.9 V within 42 uV at every corner (`segbias_*.servo_err_027`). The gate is bounded to 0 V to VIN on purpose: with an unbounded high-gain source the operating point settled on a false solution with the gate at tens of kilovolts. The segment (40 um, 20 fingers of 2 um, L = 0.13 um) shares the gate, with its drain held at 0.9 V by a source and its source and bulk at VIN. The replica is 0.27 um x 0.13 um in one finger (K = 40/0.27 = 148.1 after the snap), or one 2 um finger sunk by 7.5 IBIAS = 75 uA. The IBIAS source and the servo carry no mismatch.

The kit turns mismatch on through `.lib cornerMOSlv.lib mos_tt_mismatch` (and `mos_ff_mismatch`), which includes `sg13g2_moslv_mismatch.lib` for the sigmas and `sg13g2_moslv_mod_mismatch.lib` for the subcircuits. In the latter, every `sg13_lv_pmos` instance draws `agauss` values for w, l, delvto and factuo when its instance parameter `mm_ok` is 1, which is the default; `mm_ok=0` on an instance gives the nominal device. We put `mm_ok=0` on the ideal segment. Each sample sets `setseed` to seed0 + k and then `reset`, which re-reads the netlist and redraws every `agauss`; seed0 is 1000, 2000, 3000 and 4000 for the four Monte Carlo decks, 1000 samples each. Each deck also carries a second segment with its own mismatch on, shown in the last two columns.

### Corners, no mismatch

Template `segbias.sp`, runs `segbias_tt`, `segbias_ss`, `segbias_ff`; names `segbias_<corner>.vgon_027`, `.iseg_027`, `.vgon_2u`, `.iseg_2u`. The drain is at 0.9 V at every corner.

| corner | VIN (V) | VGON, 0.27 um replica at 10 uA (V) | I_seg (mA) | VGON, 2 um replica at 75 uA (V) | I_seg (mA) |
|---|---|---|---|---|---|
| ss, 125 C | 1.08 | 0.1713 | 1.444 | 0.1572 | 1.500 |
| tt, 27 C | 1.20 | 0.4094 | 1.544 | 0.4155 | 1.500 |
| ff, -40 C | 1.32 | 0.6107 | 1.523 | 0.6132 | 1.500 |

The 0.27 um replica does not give its drawn ratio: 148.1 x 10 uA would be 1.481 mA, and we get 1.444 mA to 1.544 mA, which we take to be the model's width dependence. All three stay inside the 1.4 mA to 1.8 mA budget. The 2 um replica reproduces the architecture's VGON values (0.157 V, 0.415 V, 0.613 V) and 1.500 mA at every corner, because its fingers are the segment's fingers.

### Local mismatch, 1000 samples

Template `segbias_mc.sp`, runs `segbias_mc_a_tt`, `segbias_mc_b_tt`, `segbias_mc_a_ff`, `segbias_mc_b_ff`; names `mc_<case>_<corner>.*`. "Kit Vth term" is the delvto sigma the kit assigns to the replica, 0.0022 V/sqrt(W L in um2), printed by the deck (`replica_dvt_sigma_kit`). The mean - 3 sigma column is mean minus three sample sigmas; the lowest sample is the smallest of the 1000.

| replica | corner | VGON mean (V) | VGON sigma (mV) | kit Vth term (mV) | I_seg mean (mA) | I_seg sigma (uA) | sigma/mean | mean - 3 sigma (mA) | lowest sample (mA) | with segment mismatch: sigma (uA) | mean - 3 sigma (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| (a) 0.27 um, 10 uA | tt | 0.4095 | 12.37 | 11.74 | 1.544 | 90.3 | 5.85% | 1.273 | 1.232 | 95.3 | 1.258 |
| (b) 2 um, 75 uA | tt | 0.4153 | 6.08 | 4.31 | 1.502 | 44.1 | 2.94% | 1.370 | 1.357 | 54.2 | 1.342 |
| (a) 0.27 um, 10 uA | ff | 0.6110 | 12.61 | 11.74 | 1.522 | 117.2 | 7.70% | 1.171 | 1.163 | 122.3 | 1.156 |
| (b) 2 um, 75 uA | ff | 0.6132 | 5.99 | 4.31 | 1.500 | 55.3 | 3.69% | 1.334 | 1.301 | 69.6 | 1.293 |

The ratio of the relative current sigma to the VGON sigma (`iseg_rel_per_vgon`) is 4.73 /V at tt and 6.10 /V at ff for (a), so the same VGON spread costs more current at ff; the architecture's 6.2 /V at ff agrees with the latter.

The VGON spread of the 2 um replica (6.08 mV) is well above its kit Vth term (4.31 mV). The kit draws the length and width offsets (2 nm and 4 nm sigma in `sg13g2_moslv_mismatch.lib`) once per instance and does not scale them with area, so they stay the same for any replica size; we attribute the rest of the spread to them. For the same reason the 40 um segment keeps the full length offset on all 20 fingers as one draw, which we expect overstates the segment's own spread in the last two columns.

### Against the review

| claim | review | our run | held |
|---|---|---|---|
| replica threshold sigma | about 13 mV | kit Vth term 11.74 mV; VGON sigma 12.37 mV (tt), 12.61 mV (ff) | yes, within 1 mV |
| segment current, one sigma | about 8% | 5.85% (tt), 7.70% (ff) | at ff; at tt it is lower |
| segment current at -3 sigma | 1.14 mA | 1.273 mA (tt), 1.171 mA (ff) | near at ff; below the 1.4 mA floor at both |
| one 2 um finger at 75 uA as the fix | - | 2.94% (tt), 3.69% (ff); -3 sigma 1.370 mA (tt), 1.334 mA (ff) | halves the spread but still misses 1.4 mA |

The review's conclusion holds: a 0.27 um replica cannot keep the segment current above 1.4 mA at -3 sigma. The suggested replica helps by a factor of two in sigma but does not close the budget alone. Even centred in the 1.4 mA to 1.8 mA window it needs 6 sigma below 0.4 mA, a sigma below 67 uA; at ff we found 55.3 uA for the replica alone and 69.6 uA with the segment's own mismatch. It also needs a 7.5x mirror of IBIAS, and 75 uA in the replica alone is more than the architecture's 60 uA row for all of segbias.

## Case 3: charge into VGON at each turn-on

### Bench

Each slice is a 40 um segment with its source and bulk at VIN and its drain held at 0.9 V by a source. Its gate is driven either by a kit inverter of 4 um / 0.13 um devices in two fingers (the PMOS to VIN, the NMOS with its source at VGON and its bulk at VSS) or by ideal break-before-make switches of 50 Ohm (the segment's own gate charge alone). VGON is a node with 10 pF to VIN and 1 MOhm to an ideal source at the corner's VGON, which is the architecture's level (0.157 V ss, 0.415 V tt, 0.613 V ff). The 10 pF is an ideal capacitor, used only as the bench's decoupling; the block will use cap_cmim. Driver inputs swing 0 V to VIN with 50 ps edges. A 0 V source between the driver and the VGON node carries the charge, which we integrate from 0.5 ns to 3.9 ns around one turn-on at 1 ns, and from 3.9 ns to 7.5 ns around the turn-off at 4 ns. For seven turn-ons, seven slices on one VGON node turn on at 1.25 ns intervals from 1 ns, and we read VGON at 0.9 ns and at 10.4 ns. The capacitance for 10 mV is found by scaling C and rerunning twice in the same deck (`alter`); the second rerun lands at 10.00 mV.

Template `gatecharge.sp`, runs `gatecharge_tt`, `gatecharge_ss`, `gatecharge_ff`; names `charge_<corner>.*`.

| corner | VIN (V) | VGON (V) | turn-on, ideal switches (fC) `q_ideal` | turn-on, kit inverter (fC) `q_on` | turn-off, kit inverter (fC) `q_off` | seven turn-ons on 10 pF, ideal switches (mV) `dv_seven_ideal` | seven turn-ons on 10 pF, kit inverter (mV) `dv_seven` | C for 10 mV, ideal switches (pF) `c_hold_ideal` | C for 10 mV, kit inverter (pF) `c_hold` |
|---|---|---|---|---|---|---|---|---|---|
| ss, 125 C | 1.08 | 0.157 | 39.6 | 50.9 | -2.9 | 26.6 | 34.3 | 27.2 | 35.4 |
| tt, 27 C | 1.20 | 0.415 | 34.7 | 44.3 | -2.8 | 22.4 | 29.9 | 22.8 | 30.8 |
| ff, -40 C | 1.32 | 0.613 | 31.9 | 41.7 | -3.0 | 20.6 | 28.1 | 21.0 | 28.9 |

The segment's gate takes 43 fF to 45 fF of effective capacitance over its swing (`cg_eff`, 42.9 fF ss, 44.1 fF tt, 45.1 fF ff). The kit inverter adds about 10 fC to every turn-on, which we attribute to its own gate edge and to the current through both of its devices during the edge. Within seven turn-ons the charge per turn-on is slightly lower than alone (`q_seven_per_turn_on`: 49.0 fC ss, 42.7 fC tt, 40.2 fC ff), because VGON rises and the swing shrinks. A turn-off takes only about 3 fC back out of VGON.

At the architecture's 1.5 fF/um2 the capacitance for 10 mV is 19,300 um2 (ff) to 23,600 um2 (ss) of cap_cmim with the kit inverter, and 14,000 um2 to 18,100 um2 with ideal switches (`c_hold_area_um2`, `c_hold_ideal_area_um2`), against the 6,700 um2 in the plan and 20,000 um2 for the whole block.

### Against the review

| claim | review | our run | held |
|---|---|---|---|
| charge per turn-on | 31 fC to 39 fC | 31.9 fC to 39.6 fC for the segment's gate alone; 41.7 fC to 50.9 fC with a 4 um kit inverter | for the gate alone; a real driver adds about 10 fC |
| seven turn-ons on 10 pF | 22 mV to 27 mV | 20.6 mV to 26.6 mV with ideal switches; 28.1 mV to 34.3 mV with the kit inverter | for ideal switches; worse with the driver |
| decoupling for 10 mV | 22 pF to 27 pF | 21.0 pF to 27.2 pF with ideal switches; 28.9 pF to 35.4 pF with the kit inverter | for ideal switches; worse with the driver |

The review's claim holds, and the kit driver makes it worse by about 30%: on 10 pF, seven turn-ons move VGON by 2.8 to 3.4 times the 10 mV budget, and the capacitance that meets the budget takes about the whole block's area.

## Not covered

We ran the Monte Carlo at tt and ff only, not at ss. The driver's added charge depends on the input edge, and we ran 50 ps edges only. The segment's own mismatch uses the kit's per-instance length and width draws as they are. Neither case includes the OTA, the IBIAS mirror or the layout.
