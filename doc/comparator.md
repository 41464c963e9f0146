# Comparator

The comparator decides, once per frame in its slot, whether the sensed output is below VREF, and holds that decision until its next slot. It is a two-stage dynamic comparator (double tail) with a first stage that stops once the latch has decided, one buffer on each output, and a NAND latch that holds the decision. Every device is an sg13_lv_nmos or sg13_lv_pmos of the kit. The schematic is `xschem/comparator.sch` with its symbol `xschem/comparator.sym`, and the layout is drawn by `magic/cells/comparator.tcl` from the primitives.

## Ports

| port | direction | description |
|---|---|---|
| clock | input | P[k]: evaluation while high (one 1.25 ns slot in each 10 ns frame), reset while low, full swing on VIN |
| vref | input | VREF, 0.9 V |
| sense | input | the sense node VS |
| decision | output | held decision, high means the segment must be on, that is sense below vref; it changes only in an evaluation that resolves |
| VIN | supply | 1.08 V to 1.32 V |
| VSS | ground | ground and substrate |

## Circuit

In reset the first-stage drains dp and dn are precharged to VIN, the second-stage tail is off, and the second-stage inputs, gated by dp and dn, hold both latch outputs o1 and o2 at VSS. When the clock rises, the first stage's tail turns on and dp and dn fall at rates set by the input pair, with vref on the device of dp and sense on the device of dn. The second-stage inputs let go of o1 and o2 as dp and dn fall, the second-stage tail (two PMOS halves gated by the inverted clock) turns on, and the cross-coupled latch resolves. With sense below vref, dp falls first and o1 rises.

- The first stage's tail runs through two series NMOS gated by the buffered outputs ob1 and ob2. Both are high until one latch output rises, so the first stage stops once the latch has decided. Most of the kick onto the inputs builds after the decision, while dp and dn discharge and the pair leaves saturation, so the stop cuts it by about half.
- Each latch output drives one inverter, which is its only load outside the core. The latch holding the decision therefore never loads o1 or o2.
- The outputs rest low, so the inverted outputs ob1 and ob2 rest high, and the latch is a pair of NAND gates that holds while both are high: decision = NAND(ob1, decisionb) and decisionb = NAND(ob2, decision). ob1 falling pulls decision high through one PMOS, and ob2 falling pulls it low through decisionb, so the falling edge takes one gate more than the rising edge.
- An evaluation that has not resolved by the end of the slot leaves ob1 and ob2 high as long as neither output has crossed its buffer's switching point, and the decision then keeps its previous value.

## Sizes

Every size lives in the schematic. The layout generator reads the sizes from the netlist that xschem writes and draws each device with the width and finger count it finds there, so the two views cannot drift apart. Matched devices must be equal, and the generator stops if they are not.

| group | devices | W / L (um), fingers |
|---|---|---|
| input pair | Mreference (vref), Msense (sense) | 16 / 0.3, 4 fingers of 4 um, drawn as two units per device in ABBA order |
| first-stage tail | Mtail | 3.2 / 0.3, 1 |
| first-stage stop | Mstop1 (ob1), Mstop2 (ob2), in series with the tail | 3 / 0.13, 4 |
| first-stage resets | Mresetdp, Mresetdn | 1 / 0.13, 1 |
| second-stage inputs | Minput1 (dp), Minput2 (dn) | 8 / 0.13, 4, common centroid |
| latch PMOS | Mlatchp1, Mlatchp2 | 16 / 0.16, 4 |
| latch NMOS | Mlatchn1, Mlatchn2 | 2 / 0.13, 2 |
| second-stage tail | Mtail2a, Mtail2b, one each side of the centre | 12 / 0.13, 3 each |
| clock inverter | Mclockp, Mclockn | 2 / 0.13, 1 and 3 / 0.13, 1 |
| buffers | Mbuffer1p, Mbuffer2p and Mbuffer1n, Mbuffer2n | 4 / 0.13, 2 and 6 / 0.13, 2 |
| NAND latch, input PMOS | Mdecisionp1 (ob1), Mcomplementp1 (ob2) | 6 / 0.13, 2 |
| NAND latch, feedback PMOS | Mdecisionp2, Mcomplementp2 | 1 / 0.13, 1 |
| NAND latch, series NMOS | Mdecisionn1, Mdecisionn2, Mcomplementn1, Mcomplementn2 | 3 / 0.13, 1 |

At 1 mV, o1 and o2 rise together before the latch resolves, to about 0.55 V at ss_hot on the first layout. A buffer that switches below that level lets both latch inputs fall, and the decision then waits for the losing side to recover, or is left to a race. The buffers' 4 um PMOS sets their switching point high enough to keep the losing side's buffer output above 0.49 V at every corner (candidates m to u below).

## Layout

`magic/cells/comparator.tcl` draws the cell from the primitives alone and routes it with Metal3 jumpers and Metal4 bars that land on the primitives' Metal2 rails. The generator checks every jumper against the Metal3 already drawn and stops on a short, on a gap under the M3.b spacing, and on a jumper that reaches fewer than two pieces of its net.

From the bottom, the cell stacks:

- the logic PMOS (buffers, NAND latch, clock inverter) in an n-well ring of its own;
- one p-tap ring around all NMOS: the logic NMOS, a gap for the Metal4 bars between the logic and the core, the first-stage tail with the two stops, the input pair, the second-stage inputs and the latch NMOS;
- an n-well ring around the core PMOS: the two resets, the latch PMOS and the two halves of the second-stage tail.

The pair, the second-stage inputs and both latch halves share one centre line. dp and dn run on jumpers one lane either side of it, from the pair up to the resets, crossing the same rows, so that both carry the same wiring. o1 and o2 run on jumpers from the latch PMOS straps down to the buffers, again mirror images of each other. The two n-well rings share no well, so a Metal3 jumper outside the rings joins their VIN sides.

The p-tap ring is as wide as the logic band, so beside the second-stage inputs, outside the o1 and o2 jumpers, 2.5 um to 3.3 um of its width stay free on each side for trim devices on dp and dn.

## Benches

Both testbenches are xschem schematics in `xschem/tb/`, netlisted by `make benches` to plain ngspice decks in `build/bench/`, which print `name = value`. signoff runs them on the RC-extracted layout at tt, ss_hot and ff_cold, one thread per run. vref is fed from an ideal 0.9 V source through 10 kOhm with 5 pF to VSS, as the kickback row defines it. sense has 5 pF to VSS and is fed through 600 Ohm, the sense network's impedance, from a source that leads the node's 3 ns time constant, so that the node follows its target exactly while the kick still sees that impedance. The target changes 0.25 ns after each clock fall. The clock rises at 1 ns and then every 10 ns, with 50 ps edges, and stays high for 1.25 ns at half swing.

The `comparator` bench runs one transient of 17 cycles. In mV, sense minus vref is +30 for the first cycle, -1 for five cycles, +1 for five, then -3, +3, -10, +10, -30 and +30.

| figure | definition |
|---|---|
| delay_rise_1mv_ps, delay_fall_1mv_ps | clock rising through VIN/2 to the decision crossing VIN/2, in the first cycle at -1 mV (decision rising) and the first at +1 mV (falling) |
| delay_1mv_ps | the worse of the two, the figure of the locked row comparator_delay_1mv |
| delay_3mv_ps, delay_10mv_ps, delay_30mv_ps | the same pair of edges at 3, 10 and 30 mV, the worse of each pair (each edge is printed too) |
| kickback_mv | the largest excursion of vref from 0.9 V, up or down, over cycles 2 to 10, for the locked row comparator_kickback |
| wrong_decisions | the held decision read 9.5 ns into each of cycles 1 to 10 that is not above 0.9 VIN where high is right, or below 0.1 VIN where low is, for the project's row comparator_wrong_decisions (at most 0) |
| vref_evaluation_fc, vref_reset_fc | the charge vref takes through its pin while the clock is high and while it is low, the mean of cycle 4 (deciding high) and cycle 9 (deciding low) |
| vref_decision_fc | the evaluation charge of cycle 4 less that of cycle 9, the part that follows the decision |
| sense_evaluation_fc, sense_reset_fc, sense_decision_fc | the same for sense |
| vin_current_ua | the VIN current averaged over cycles 1 to 10, at 100 MHz |

The `comparator_offset` bench finds the input-referred offset of one sample, the value of sense minus vref at which the decision flips. Each comparison starts from the operating point with the clock low, evaluates once at +30 mV, which decides low, and once at the trial value 5 ns later, and reads the held decision at 8.5 ns. The search first checks both ends of -32 mV to +32 mV and stops with an error unless they decide high and low, then halves the range eleven times, which leaves it 31 uV wide. A decision still between 10% and 90% of VIN at the read, inside the range, ends the search at that trial, since the trial then sits on the threshold. One CI run met this on one sample of 200, after an earlier run of the same design had resolved it, and the run gave no figure under the first rule, which voided the run at any unresolved decision. Its figure offset_mv serves three rows:

| row | samples and corners | limit |
|---|---|---|
| comparator_offset_systematic (project) | no mismatch, tt, ss_hot, ff_cold | -2 mV to +2 mV |
| comparator_offset_sigma (locked, stretch) | 100 fixed-seed samples at tt | sigma 5 mV |
| comparator_offset_budget (project, printed as a stretch row) | 100 fixed-seed samples at tt and ss_hot | sigma 3 mV |

Anything the decks compute beyond ngspice's own measures, the worse of two edges, the count of wrong decisions, the charge differences and the bisection, has short tests in `tests/comparator_bench.test`, run by `make test`. They run the netlisted decks with behavioural stand-ins of the cell from `tests/cases/comparator_bench/` whose delays, charges, offsets and hysteresis are known, each with a case just past each limit, both orders where a worse one is picked, and decks that are broken or never decide, which must print no figure. Two tests hold the benches against a second method on the schematic of the cell itself at tt:

- the offset of mismatch sample 4 by bisection, 6.64 mV, against a slow ramp of the sense input of 0.2 mV per cycle, 6.70 mV, both with ideal sources on the inputs (tolerance 0.3 mV);
- the 1 mV rise delay that meas prints, 273 ps, against the same edge read off the written waveform (tolerance 1 ps).

The ramp uses ideal sources. In a first try through the bench's networks, on an earlier sizing, its crossing lay 1.1 mV from the bisection, while with ideal sources the two agree. We put the difference down to the decision-dependent part of the kick, which builds up on vref's 50 ns time constant over the ramp's long run of equal decisions and which the bisection, with one cycle before each trial, never sees.

## Results

`bash .ci/run` on a clean clone of commit 20cd676, which runs `signoff run signoff/dldo.toml` on the extracted layout with wire resistance. drc, lvs and pex pass for the comparator. The two planted faults that break it, comparator_clock_open and input_pair_halved, are both caught by lvs.

| figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|
| delay_rise_1mv_ps / delay_fall_1mv_ps | 469 / 452 | 698 / 694 | 347 / 324 | |
| delay_1mv_ps | 469 | 698 | 347 | at most 600, missed at ss_hot |
| delay_3mv_ps | 415 | 628 | 304 | |
| delay_10mv_ps | 370 | 550 | 278 | |
| delay_30mv_ps | 335 | 493 | 255 | |
| kickback_mv | 4.44 | 4.07 | 4.58 | at most 5, met |
| wrong_decisions | 0 | 0 | 0 | at most 0, met |
| vref_evaluation_fc / vref_reset_fc | 21.4 / -21.4 | 20.2 / -20.2 | 21.6 / -21.6 | |
| vref_decision_fc | 0.78 | 0.31 | 1.36 | |
| sense_evaluation_fc / sense_reset_fc | 21.5 / -21.5 | 20.3 / -20.3 | 21.6 / -21.6 | |
| sense_decision_fc | 0.72 | 0.26 | 1.30 | |
| vin_current_ua | 59.2 | 52.5 | 72.0 | |
| offset_mv, no mismatch | -1.08 | -0.95 | -1.20 | -2 to +2 mV, met |
| offset sigma (mean), 100 samples | 3.18 (-0.77) | 3.59 (-0.68) | | 5 mV at tt met; 3 mV missed at tt and ss_hot |

The cell measures 1,393 um2 (comparator.area_um2), and its wiring adds 166 fF (comparator.wiring_fF).

- The charge each input takes at evaluation is given back at reset within 0.1%. The part that follows the decision is 0.3 fC to 1.4 fC, up to about 6% of the total. The plan's StrongARM probe found under 0.02 fC, and we have not traced the difference.
- The systematic offset is negative at every corner, about -1 mV. It comes mostly from the bench rather than the cell: vref's kick stays on its 5 pF behind 10 kOhm, while sense recovers through 600 Ohm, so at the second evaluation vref sits lower.
- Eight comparators draw 420 uA to 580 uA from VIN at 100 MHz, against the 60 uA that the quiescent budget allows them. At tt one comparator takes 0.59 pC per cycle, as if 490 fF were charged to VIN each cycle. We have not split it by node.

## Candidates

The go/no-go at ss_hot asked for 600 ps to the held decision, 5 mV of kick and 3 mV of offset sigma over 100 samples, all after RC extraction. No candidate met all three, so the go/no-go fails. The cell, candidate s below, uses a 16/0.3 um pair and is the fastest candidate we found that meets the kick and wrong-decision rows at every corner with margin on its buffers' switching point. A larger pair breaks the kick row at ff_cold, and a shorter one raises the sigma towards 4 mV or more. The cell misses 600 ps by 98 ps at ss_hot, and 3 mV of sigma at tt (3.18 mV) and at ss_hot (3.59 mV). The offset trim of the plan comes with the next comparator.

Every figure below is at ss_hot unless a corner is named. Delays are rise / fall at 1 mV in ps, kick in mV, sigma and mean of offset over 100 samples in mV.

At schematic level, on the sizing study's own bench (an input alternating every cycle, a 10-step bisection), with two buffers and a NOR latch behind the core:

| candidate | sizes, changes | delay | kick | sigma (mean) |
|---|---|---|---|---|
| probe | the plan's probe sizing (pair 16/0.21 x 8, tail 2.4/0.5, second-stage inputs 8/0.13, latch 8/0.13 and 3/0.13), no stop | 632 / 555 | 4.74 | |
| probe, stop | the same with the stop, 8/0.13 | 758 / 681 | 4.10 | |
| k3 | pair 24/0.3 x 8, tail 3.2/0.5, stop 4/0.13 x 2, latch PMOS 16/0.16, tail2 24/0.13, stronger buffers and NOR | 591 / 515 | 4.43 | 2.94 (-1.84) |
| m4 | k3 with tail2 32/0.13 | 580 / 504 | 4.33 | 3.02 (-1.81) |
| m1 | k3 without the stop | 527 / 463 | 9.56 | |
| m2 | k3 with one stop device gated by NOR(o1, o2) | 561 / 486 | 6.00 | |

The stop halves the kick of the k3 pair. k3 passed all three targets here with 9 ps to spare, which extraction took many times over.

After RC extraction of the first layout (the same logic, placed above the core), on the project's benches. Sigma is from the schematic:

| candidate | changes from k3 | delay | kick at ss_hot / tt / ff_cold | sigma (mean) |
|---|---|---|---|---|
| k3 | drawn with fewer, wider fingers (pair 4 of 6 um, latch PMOS 4 of 4 um, tail2 as two halves of 3 fingers) | 894 / 733 | 5.44 | 2.69 (-0.72) |
| k3, C only | the same without wire resistance | 809 | 5.45 | |
| F1 | pair 20/0.3 x 4 | 879 / 722 | 4.98 / 5.31 / 5.23 | 2.89 (-0.64) |
| J1 | pair 16/0.3 x 4 | 861 / 713 | 4.45 / 4.74 / 4.66 | 3.15 (-0.55) |
| C5 | pair 16/0.13 x 4, stop 8/0.13, tail 3.2/0.3 x 2 | 762 / 689 | 3.69 | |
| X1 | buffers 2/6, NOR and set and reset inverters resized | 779 / 722 | 5.03 / 5.39 / 5.40 | 2.70 (-0.38) |
| Y1 | X1 with pair 16/0.3 x 4 | 742 / 695 | 4.10 / 4.38 / 4.36 | |

A timeline of J1 showed 428 ps from the clock to o1 at half swing and 433 ps more through regeneration, the buffers and the NOR latch. The final layout therefore drops one buffer per side and takes a NAND latch, which ob1 and ob2 drive directly, and it moves the logic below the tail stack, next to the stops.

After RC extraction of the final layout, on the project's benches. Sigma of m and s is from the extracted layout, that of h from the schematic:

| candidate | changes | delay | kick at ss_hot / tt / ff_cold | sigma (mean) |
|---|---|---|---|---|
| k3 | pair 24/0.3 x 4, NAND latch | 790 / 738 | 5.71 | |
| b | pair 16/0.3 x 4, tail 3.2/0.3 | 713 / 701 | 4.90 | |
| e | b with stop 8/0.13 | 703 / 721 | 5.96 | |
| f | b with pair 16/0.2, stop 8/0.13 | 665 / 712 | 4.69 | |
| h | f with NAND feedback PMOS 1/0.13 | 661 / 704 | 4.69 / 5.03 / 5.17 | 3.87 |
| i | h with pair 16/0.13 | 642 / 693 | 3.72 / 4.08 / 4.30 | |
| k | b with stop 3/0.13, feedback PMOS 1/0.13 | 727 / 697 | 4.36 / 4.70 / 4.75 | |
| m | k with buffers 2/0.13 and 6/0.13 | 675 / 681 | 3.97 / 4.32 / 4.44 | 3.14 (-0.68), tt 2.90 (-0.81) |
| o | k with buffers 3/0.13 and 8/0.13 | 665 / 686 | 3.88 / 4.24 / 4.37 | |
| q | m with pair 20/0.3 x 4 | 698 / 690 | 4.49 / 4.91 / 5.09, one wrong decision at ff_cold | |
| r | m with buffer PMOS 3/0.13 | 690 / 687 | 4.03 / 4.39 / 4.52 | |
| s, the cell | m with buffer PMOS 4/0.13 x 2 | 698 / 694 | 4.07 / 4.44 / 4.57 | 3.59 (-0.68), tt 3.18 (-0.77) |
| t | r with buffer NMOS 4/0.13 x 2 | 738 / 708 | 4.32 / 4.69 / 4.81 | |
| u | m with buffer PMOS 6/0.13 x 2 | 726 / 707 | 4.20 / 4.59 / 4.74 | |

m first looked best, with no wrong decision in three runs, but a fourth run of the same design, in CI, decided the first -1 mV cycle wrong at ff_cold. At 1 mV both latch outputs rise together before the latch resolves, and the losing side's buffer output dipped to 0.31 V of 1.32 V at ff_cold. Once both buffer outputs fall, both stops cut the first stage and both latch inputs pull their outputs high, so the decision is left to a race. We measured the lowest level the losing buffer output reaches during evaluation over cycles 1 to 10 of the bench, on the extracted layout:

| candidate | buffer PMOS | ss_hot (V) | tt (V) | ff_cold (V) |
|---|---|---|---|---|
| m | 2/0.13 | | | 0.31 |
| r | 3/0.13 | | | 0.50 |
| s, the cell | 4/0.13 x 2 | 0.49 | 0.58 | 0.56 |
| u | 6/0.13 x 2 | 0.56 | 0.64 | 0.63 |

The cell takes s, which keeps the losing side above 0.49 V at every corner for 17 ps more than m at ss_hot. u keeps more margin for 28 ps more. The stronger buffer also raised the offset sigma over 100 samples from 3.14 mV to 3.59 mV at ss_hot and from 2.90 mV to 3.18 mV at tt, and we have not traced why.

Each row was built in a scratch clone with the sizes edited in the schematic, checked with `signoff run signoff/dldo.toml --only drc,lvs,pex`, and simulated with `signoff sim signoff/dldo.toml comparator --corner CORNER` (sigma: `signoff sim signoff/dldo.toml comparator_offset --samples 100`, with `--schematic` where the table says so). The schematic-level rows come from the sizing study's scripts, which are not part of the project.

## What extraction costs

Candidate m took 506 ps at 1 mV at ss_hot on the schematic and 681 ps on the extracted layout, with capacitance and wire resistance both. On candidate b at ss_hot with ideal input sources, the half-swing crossings move as follows.

| node | schematic (ps) | extracted (ps) |
|---|---|---|
| dp, dn | 200 | 284 |
| o1 | 242 | 377 |
| ob1 | 368 | 579 |
| decision | 430 | 667 |

The largest wiring loads are o1 and o2 (29 fF each, mostly to the common rails of the latch rows), tail2 (28 fF), tail (24 fF) and dp and dn (14 fF each), from the run on k3 with fewer fingers. Each matched row keeps every output rail between two rails of its common net over the whole row, which balances the pair but loads every fast node, and the long jumpers between the core and the logic add to o1, o2, ob1 and ob2. On candidate f the wiring from the tail and ground labels to their devices runs through 100 Ohm to 130 Ohm, which degenerates the first stage. Lighter rows for the latch and the second stage, or a core that needs fewer matched rows, are the levers left.
