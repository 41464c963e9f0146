# Comparator

The comparator decides, once per frame in its slot, whether the sensed output is below VREF, and holds that decision until its next slot. It is a two-stage dynamic comparator (double tail) with a first stage that stops once the latch has decided, one buffer on each output, and a set and clear latch that holds the decision. Every device is an sg13_lv_nmos or sg13_lv_pmos of the kit. The schematic is `xschem/comparator.sch` with its symbol `xschem/comparator.sym`, and the layout is drawn by `magic/cells/comparator.tcl` from the primitives.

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
- The outputs rest low, so the buffered outputs ob1 and ob2 rest high. The held decision is a node with a set PMOS (Mset, gate ob1) to VIN and a clear NMOS (Mclear) to VSS, and two small cross-coupled inverters hold it between evaluations. An inverter on ob2 drives the clear NMOS, so its output `clear` rests low and rises when o2 wins. Either edge of the decision comes from one device that fights only the small hold inverters.
- The clear inverter switches low, so that the losing side's buffer output, which dips during a 1 mV evaluation, leaves the clear NMOS nearly off while the set PMOS pulls the decision up.
- An evaluation that has not resolved by the end of the slot leaves ob1 and ob2 high and clear low as long as neither output has crossed its buffer's switching point, and the decision then keeps its previous value.

## Sizes

Every size lives in the schematic. The layout generator reads the sizes from the netlist that xschem writes and draws each device with the width and finger count it finds there, so the two views cannot drift apart. Matched devices must be equal, and the generator stops if they are not.

| group | devices | W / L (um), fingers |
|---|---|---|
| input pair | Mreference (vref), Msense (sense) | 16 / 0.2, 4 fingers of 4 um, drawn as two units per device in ABBA order |
| first-stage tail | Mtail | 6.4 / 0.2, 2 |
| first-stage stop | Mstop1 (ob1), Mstop2 (ob2), in series with the tail | 3 / 0.13, 4 |
| first-stage resets | Mresetdp, Mresetdn | 1 / 0.13, 1 |
| second-stage inputs | Minput1 (dp), Minput2 (dn) | 8 / 0.13, 4, common centroid |
| latch PMOS | Mlatchp1, Mlatchp2 | 16 / 0.16, 4 |
| latch NMOS | Mlatchn1, Mlatchn2 | 4 / 0.13, 2 |
| second-stage tail | Mtail2a, Mtail2b, one each side of the centre | 32 / 0.13, 4 each |
| clock inverter | Mclockp, Mclockn | 2 / 0.13, 1 and 3 / 0.13, 1 |
| buffers | Mbuffer1p, Mbuffer2p and Mbuffer1n, Mbuffer2n | 2 / 0.13, 1 and 8 / 0.13, 2 |
| set | Mset (ob1) | 6 / 0.13, 2 |
| clear inverter | Mclearp, Mclearn (ob2) | 4 / 0.13, 2 and 3 / 0.13, 1 |
| clear | Mclear (clear) | 8 / 0.13, 2 |
| hold inverters | Mholdp1, Mholdn1 (decisionb to decision) and Mholdp2, Mholdn2 (decision to decisionb) | 0.3 / 0.13, 1 each |

At 1 mV, o1 and o2 rise together before the latch resolves, to about 0.55 V at ss_hot, and the losing side's buffer output dips while they do. A dip through the buffer's switching point turns on the losing side's stop and either the set PMOS or the clear inverter, and the decision is then left to a race (design review B4). The 4 um latch NMOS and the 32 um second-stage tail halves hold the common rise low enough that the losing buffer output stays above 0.53 V at every corner, which lets the buffers switch low, with a 2 um PMOS against an 8 um NMOS.

## Layout

`magic/cells/comparator.tcl` reads every device of the schematic's netlist, with its nets, width, length and finger count, and draws it from the primitives alone. It stops when a device it places is missing, when two devices that must match differ, when the devices of one row differ in finger size or do not share the strip between them, and when a device of the schematic is not drawn with all its fingers.

Devices are drawn in rows with `shiprim::draw_row`, one diffusion each, neighbours sharing a strip; the input pair is a common-centroid pair of two units a device. Fingers narrower than a contact (the 0.24 um capacitor fingers and the 0.15 um switches) get a pad of diffusion around each contact. The cell stacks:

- one p-tap ring around all NMOS: the dp capacitor bank, its switches and the trim inverters on the left; the tail, the input pair, the two latch NMOS and the buffers on the centre line; the dn bank, its switches and the held decision's NMOS on the right. The dn bank is the mirror image of the dp bank.
- an n-well ring around all PMOS: the trim inverters on the left, the latch PMOS, the buffers and the resets on the centre line, the calibration switches and the held decision's PMOS on the right.

Each net is routed with a Metal3 jumper that lands on all its Metal2 rails, each rail extended along its level; the mirrored nets (dp and dn, o1 and o2, ob1 and ob2, each bit of the banks) are placed as mirror images where they fit. A net whose rails no single jumper reaches gets two jumpers joined by a Metal4 bar. Supply rails run to the side of their ring, or drop a Metal5 strap to it.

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
| clock_charge_fc | the charge the clock pin takes from the start of the clock's rise to the start of its fall, the mean of cycle 4 and cycle 9 |

The `comparator_offset` bench finds the input-referred offset of one sample, the value of sense minus vref at which the decision flips. Each comparison starts from the operating point with the clock low, evaluates once at +30 mV, which decides low, and once at the trial value 5 ns later, and reads the held decision at 8.5 ns. The search first checks both ends of -96 mV to +96 mV and stops with an error unless they decide high and low, then halves the range 13 times, which leaves it 23 uV wide. In this bench the 5 pF and the 600 Ohm of sense both return to the target source, so sense follows the target exactly while a kick sees the same impedance as in the `comparator` bench. A decision still between 10% and 90% of VIN at the read, inside the range, ends the search at that trial, since the trial then sits on the threshold. One CI run met this on one sample of 200, after an earlier run of the same design had resolved it, and the run gave no figure under the first rule, which voided the run at any unresolved decision. Its figure offset_mv serves three rows:

| row | samples and corners | limit |
|---|---|---|
| comparator_offset_systematic (project) | no mismatch, tt, ss_hot, ff_cold | -2 mV to +2 mV |
| comparator_offset_sigma (locked, stretch) | 100 fixed-seed samples at tt | sigma 5 mV |
| comparator_offset_budget (project, printed as a stretch row) | 100 fixed-seed samples at tt and ss_hot | sigma 3 mV |

Anything the decks compute beyond ngspice's own measures, the worse of two edges, the count of wrong decisions, the charge differences and the bisection, has short tests in `tests/comparator_bench.test`, run by `make test`. They run the netlisted decks with behavioural stand-ins of the cell from `tests/cases/comparator_bench/` whose delays, charges, offsets and hysteresis are known, each with a case just past each limit, both orders where a worse one is picked, and decks that are broken or never decide, which must print no figure. Two tests hold the benches against a second method on the schematic of the cell itself at tt:

- the offset of mismatch sample 4 by bisection, 8.08 mV, against a slow ramp of the sense input of 0.2 mV per cycle from -12 mV to +12 mV, 8.10 mV, both with ideal sources on the inputs (tolerance 0.3 mV);
- the 1 mV rise delay that meas prints, 231 ps, against the same edge read off the written waveform (tolerance 1 ps).

The first ramp test runs from -8 mV to +8 mV. It held 6.64 mV against 6.70 mV on the first cell, but the cell's offset at seed 4 now lies past its end, so the ramp never sees the decision flip. It stays in `tests/comparator_bench.test` and is listed in `tests/misses`.

The ramp uses ideal sources. In a first try through the bench's networks, on an earlier sizing, its crossing lay 1.1 mV from the bisection, while with ideal sources the two agree. We put the difference down to the decision-dependent part of the kick, which builds up on vref's 50 ns time constant over the ramp's long run of equal decisions and which the bisection, with one cycle before each trial, never sees.

## Results

`bash .ci/run` on a clean clone of commit a956f83, which runs `signoff run signoff/dldo.toml` on the extracted layout with wire resistance. drc, lvs and pex pass for the comparator. The two planted faults that break it, comparator_clock_open and input_pair_halved, are both caught by lvs.

| figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|
| delay_rise_1mv_ps / delay_fall_1mv_ps | 345 / 371 | 522 / 581 | 248 / 258 | |
| delay_1mv_ps | 371 | 581 | 258 | at most 600, met |
| delay_3mv_ps | 338 | 521 | 241 | |
| delay_10mv_ps | 295 | 446 | 217 | |
| delay_30mv_ps | 261 | 388 | 196 | |
| kickback_mv | 3.62 | 3.31 | 3.71 | at most 5, met |
| wrong_decisions | 0 | 0 | 0 | at most 0, met |
| vref_evaluation_fc / vref_reset_fc | 18.2 / -18.2 | 17.0 / -16.9 | 18.3 / -18.3 | |
| vref_decision_fc | -0.55 | -0.67 | -0.27 | |
| sense_evaluation_fc / sense_reset_fc | 18.2 / -18.2 | 17.0 / -17.0 | 18.4 / -18.3 | |
| sense_decision_fc | -0.59 | -0.70 | -0.31 | |
| vin_current_ua | 65.0 | 56.3 | 81.4 | |
| offset_mv, no mismatch | -0.70 | -0.52 | -0.89 | -2 to +2 mV, met |
| offset sigma (mean), 100 samples | 3.18 (-1.08) | 3.45 (-0.91) | | 5 mV at tt met; 3 mV missed at tt and ss_hot |

The cell measures 1,705 um2 (comparator.area_um2), and its wiring adds 183 fF (comparator.wiring_fF).

- The 1 mV row holds with 19 ps to spare at ss_hot. The falling edge is the slower at every input level, since it passes through the clear inverter.
- The charge each input takes at evaluation is given back at reset within 0.1%. The part that follows the decision is 0.27 fC to 0.70 fC, up to about 4% of the total. The plan's StrongARM probe found under 0.02 fC, and we have not traced the difference.
- The systematic offset is negative at every corner, -0.5 mV to -0.9 mV. On the first cell's sizes with ground straps at ss_hot, the same bisection gave -0.36 mV on the schematic and -0.95 mV on the extracted layout, and -0.58 mV with all wiring capacitance removed from the extracted netlist (scratch runs of `signoff sim signoff/dldo.toml comparator_offset --samples 0`, the last with the netlist edited). So the layout adds as much to it as the bench, where vref's kick stays on its 5 pF behind 10 kOhm while sense recovers through 600 Ohm.
- Eight comparators draw 450 uA to 650 uA from VIN at 100 MHz, against the 60 uA that the quiescent budget allows them (design review B3). We have not split the current by node.

## Candidates

The go/no-go at ss_hot asked for 600 ps to the held decision, 5 mV of kick and 3 mV of offset sigma over 100 samples, all after RC extraction. No candidate met all three, so the go/no-go fails, and by the plan's fallback the cell is a candidate that meets the delay and kickback rows after extraction. The first cell, candidate s below, missed 600 ps by 98 ps. A third round added ground straps, replaced the NAND latch by a set and clear latch and moved several sizes, and its candidate Y12 is the cell. Every candidate of that round that meets 600 ps has the same 16/0.2 um pair, and we measured sigma on the cell alone. The offset trim of the plan comes with the next comparator.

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

On the second layout, m first looked best, with no wrong decision in three runs, but a fourth run of the same design, in CI, decided the first -1 mV cycle wrong at ff_cold. At 1 mV both latch outputs rise together before the latch resolves, and the losing side's buffer output dipped to 0.31 V of 1.32 V at ff_cold. Once both buffer outputs fall, both stops cut the first stage and both latch inputs pull their outputs high, so the decision is left to a race. We measured the lowest level the losing buffer output reaches during evaluation over cycles 1 to 10 of the bench, on the extracted layout:

| candidate | buffer PMOS | ss_hot (V) | tt (V) | ff_cold (V) |
|---|---|---|---|---|
| m | 2/0.13 | | | 0.31 |
| r | 3/0.13 | | | 0.50 |
| s | 4/0.13 x 2 | 0.49 | 0.58 | 0.56 |
| u | 6/0.13 x 2 | 0.56 | 0.64 | 0.63 |

The first cell took s, which seemed to keep the losing side above 0.49 V at every corner for 17 ps more than m at ss_hot, and u more margin for 28 ps more. These levels are wrong at ss_hot and ff_cold. The deck that measured them was cut from the bench's deck before its control section, which dropped the corner's `.param vdd` that follows it, so every corner ran at 1.2 V. With the corner's supply, s reaches 0.57 V at ss_hot, 0.58 V at tt and 0.19 V to 0.22 V at ff_cold in two runs, so the first cell kept almost no margin at ff_cold. The stronger buffer also raised the offset sigma over 100 samples from 3.14 mV to 3.59 mV at ss_hot and from 2.90 mV to 3.18 mV at tt, and we have not traced why.

After RC extraction of the layout with ground straps, the third round. We first took the extracted netlist of s at ss_hot that `signoff sim` writes and removed one part of the wiring at a time. Delays are rise / fall at 1 mV in ps.

| change to the extracted netlist of s | delay |
|---|---|
| none | 697 / 694 |
| all wiring capacitance removed | 453 / 477 |
| the wiring capacitance of o1 and o2 removed (31 fF each) | 574 / 561 |
| that of ob1 and ob2 removed (9 fF and 10 fF) | 640 / 627 |
| that of tail, st1 and st2 removed | 649 / 668 |
| all wiring resistance shorted | 599 / 650 |
| the resistance of VSS alone shorted | 638 / 678 |

Most of the wiring capacitance of o1 and o2 lies inside the latch rows. Extracted by Magic on its own, the latch PMOS row gives 8.5 fF from each output to tail2, in proportion to the gate width rather than to the number of fingers, so no row shape removes it. The resistance of VSS came from the ring, which was then the only path from the stops and the logic to the core's ground, and the ground straps of the layout section answer it.

The latch timeline showed the second limit. On candidate X9 below, at ss_hot, ob1 crossed half swing 487 ps after the clock in the first -1 mV cycle and ob2 475 ps in the first +1 mV cycle, so the core is nearly symmetric, but the NAND latch took 68 ps from ob1 to a rising decision and 144 ps from ob2 to a falling one. The falling edge passed through both gates, and the losing side's ob1, which dips to 0.84 V, held the second gate's pull-down back. A set and clear latch, tried first by editing the extracted netlist of X9, gave 547 / 560 there, and the layout was then changed to it.

| candidate | changes | delay | kick, largest over the corners | notes |
|---|---|---|---|---|
| s with ground straps | | 674 / 671 | | ss_hot only |
| V2 | tail2 24/0.13 x 3, latch PMOS 24/0.16, Mtail 4.8/0.3 | 598 / 612 | 4.38 | one wrong decision at tt and two at ff_cold |
| V6 | tail2 24/0.13 x 3, Mtail 6.4/0.3 x 2 | 618 / 650 | 4.92 | |
| V8 | V6 with pair 16/0.2 x 4 | 593 / 640 | 4.21 | losing buffer output 0.19 V at ff_cold |
| V12 | V8 with NAND feedback PMOS 0.5/0.13 | 587 / 640 | 4.21 | losing buffer output 0.12 V at ff_cold |
| X1 | V12 with latch NMOS 4/0.13 x 2, tail2 32/0.13 x 4 | 596 / 636 | 4.27 | losing buffer output 0.79 V at ss_hot, 0.76 V at ff_cold |
| X3 | X1 with buffer PMOS 2/0.13 | 568 / 632 | 4.11 | losing buffer output 0.75 V or more |
| X8 | X3 with Mtail 6.4/0.2 x 2 | 566 / 624 | 3.95 | |
| X9 | X3 with pair 16/0.13 x 4, Mtail 6.4/0.2 x 2 | 555 / 619 | 3.47 | |
| Y1 | X8 with the set and clear latch, clear inverter 2/0.13 and 1/0.13, clear 4/0.13 | 520 / 644 | 3.80 | ob1 dips to 0.52 V at +1 mV and the set PMOS holds the decision up |
| Y2 | Y1 with clear inverter 4/0.13 x 2 and 2/0.13, clear 6/0.13 x 2 | 542 / 583 | 3.85 | |
| Y4 | Y1 with clear inverter 6/0.13 x 2 and 2/0.13, clear 8/0.13 x 2 | 554 / 577 | 3.87 | clear reaches 0.25 V at ff_cold while o1 wins |
| Y8 | Y4 with buffer NMOS 8/0.13 x 2 | 523 / 566 | 3.73 | clear reaches 0.84 V of 1.32 V at ff_cold while o1 wins |
| Y10 | Y8 with buffer NMOS 10/0.13 x 2 | 516 / 553 | 3.67 | clear reaches 1.22 V at ff_cold and the held decision dips to 0.26 V |
| Y12, the cell | Y8 with clear inverter NMOS 3/0.13 | 528 / 576 | 3.71 | clear reaches 0.27 V at ff_cold, losing buffer output 0.53 V or more |

Two parallel searches on the layout without ground straps moved one group of sizes at a time from s, 50 candidates in all with two repeats. The best safe ones reached 660 / 677 (tail2 32/0.13 x 4 with latch NMOS 3/0.13 x 2) and 629 / 669 (Mtail 4.8/0.3, stops 4/0.13 x 4, pair 12/0.3, lighter NAND gates). They found that whatever makes o1 and o2 rise faster together, a larger latch PMOS or tail2 or smaller second-stage inputs, sends both buffers through their switching point at ff_cold and leaves the decision to a race, and that a larger latch NMOS buys that margin back. The third round builds on both findings.

The losing buffer output and the clear node were read with the same kind of deck as above, cut from the bench's deck with the corner's supply kept, over cycles 1 to 10, and the clear node over cycles 1 to 5, where o1 wins. For the cell:

| level | ss_hot (V) | tt (V) | ff_cold (V) |
|---|---|---|---|
| losing buffer output, lowest | 0.53 | 0.67 | 0.62 |
| clear while o1 wins, highest | 0.09 | 0.07 | 0.27 |
| held decision while high, lowest | 1.03 | 1.13 | 1.24 |

Each candidate was built in a scratch clone with the sizes edited in the schematic, checked with `signoff run signoff/dldo.toml --only drc,lvs,pex`, and simulated with `signoff sim signoff/dldo.toml comparator --corner CORNER` (sigma: `signoff sim signoff/dldo.toml comparator_offset --samples 100`, with `--schematic` where the table says so). The schematic-level rows, the netlist edits and the decks that read the losing buffer output and the clear node come from scratch scripts, which are not part of the project.

## What extraction costs

Candidate m took 506 ps at 1 mV at ss_hot on the schematic and 681 ps on the extracted layout, with capacitance and wire resistance both. On candidate b at ss_hot with ideal input sources, the half-swing crossings move as follows.

| node | schematic (ps) | extracted (ps) |
|---|---|---|
| dp, dn | 200 | 284 |
| o1 | 242 | 377 |
| ob1 | 368 | 579 |
| decision | 430 | 667 |

The largest wiring loads are o1 and o2 (29 fF each, mostly to the common rails of the latch rows), tail2 (28 fF), tail (24 fF) and dp and dn (14 fF each), from the run on k3 with fewer fingers. Each matched row keeps every output rail between two rails of its common net over the whole row, which balances the pair but loads every fast node, and the long jumpers between the core and the logic add to o1, o2, ob1 and ob2. On candidate f the wiring from the tail and ground labels to their devices runs through 100 Ohm to 130 Ohm, which degenerates the first stage. On the cell, the schematic gives 369 / 405 ps at ss_hot (`signoff sim signoff/dldo.toml comparator --schematic --corner ss_hot` in a scratch clone of the cell's design), against the extracted figures of the results above. In the extracted cell, o1 and o2 carry 32.6 fF and 33.1 fF of wiring, ob1 9.2 fF and ob2 11.7 fF, since ob2 also drives the clear inverter, and tail2 32.8 fF.
