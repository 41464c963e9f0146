# Comparator

The comparator decides, once per frame in its slot, whether the sensed output is below VREF, and holds that decision until its next slot. It is a two-stage dynamic comparator (double tail) with a first stage that stops once the latch has decided, one buffer on each output, and a set and clear latch that holds the decision. Every device is an sg13_lv_nmos or sg13_lv_pmos of the kit. The schematic is `xschem/comparator.sch` with its symbol `xschem/comparator.sym`, and the layout is drawn by `magic/cells/comparator.tcl` from the primitives.

## Ports

| port | direction | description |
|---|---|---|
| clock | input | P[k]: evaluation while high (one 1.25 ns slot in each 10 ns frame), reset while low, full swing on VIN, rising within 50 ps at the pin, the edge that the delay row assumes |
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

`magic/cells/comparator.tcl` draws the cell from the primitives alone and routes it with Metal3 jumpers and Metal4 bars that land on the primitives' Metal2 rails. The generator checks every jumper against the Metal3 already drawn and stops on a short, on a gap under the M3.b spacing, and on a jumper that reaches fewer than two pieces of its net.

From the bottom, the cell stacks:

- the logic PMOS (buffers, latch, clock inverter) in an n-well ring of its own;
- one p-tap ring around all NMOS: the logic NMOS, a gap for the Metal4 bars between the logic and the core, the first-stage tail with the two stops, the input pair, the second-stage inputs and the latch NMOS;
- an n-well ring around the core PMOS: the two resets, the latch PMOS and the two halves of the second-stage tail.

The logic is a row of columns, each with its NMOS above and its PMOS below, in this order from the left: buffer1, set, the two hold inverters, clear, the clear inverter, buffer2 and the clock inverter. The set column has no NMOS and the clear column no PMOS. Within a band the devices line up at the top, and the rails of their supply join from column to column across a column that lacks a device there.

The pair, the second-stage inputs and both latch halves share one centre line. dp and dn run on jumpers one lane either side of it, from the pair up to the resets, crossing the same rows, so that both carry the same wiring. o1 and o2 run on jumpers from the latch PMOS straps down to the buffers, again mirror images of each other. The two n-well rings share no well, so a Metal3 jumper outside the rings joins their VIN sides.

Through the ring alone, the stops and the logic sat about 90 Ohm from the ground of the second stage in the extracted netlist, which degenerated the first stage and slowed the buffers. A ground jumper inside each side of the p-tap ring now joins the ground rails of the second-stage inputs and the latch NMOS, which are extended out to it, to the stops' ground rail on the right and the logic's on the left. The ring leaves a lane of 0.7 um left of the stops for the left jumper. In the extracted cell the logic and the stops now sit 24 Ohm to 39 Ohm from the VSS port, by the effective resistance of the extracted VSS network at each device's source.

The p-tap ring is as wide as the logic band, so beside the second-stage inputs, between the o1 and o2 jumpers and the ground jumpers, about 3 um stay free on each side for trim devices on dp and dn. The extended ground rails of the second stage cross that space in Metal2, so trim devices there must fit between them.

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

Every figure in the table is taken with the clock edge that the ports table asks for, straight on the clock pin. A slower edge lengthens the delay, and at ss_hot a clock from a small kit buffer fails the 1 mV row, so the phase generator must drive each clock pin this fast.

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

## Second revision on the schematic

The second revision, a StrongARM latch with a 6-bit trim bank and calibration switches, exists as a schematic and as several layouts, and is not yet the signed-off cell. Its latest layouts pass DRC, LVS and PEX with the two halves drawn as mirror images, and their offset at code 32 without mismatch stays within the 2 mV of the systematic row after extraction, but none of them meets the locked delay row of 600 ps at 1 mV at ss_hot, which the first cell meets. So the double tail above stays the cell, and the rows of the second revision (16 uA, 25 fC, 450 um2 and the two rows at -40 C) are not in the configuration. Its schematic, testbenches and their tests are in commit 90179be of the project history. The layouts are on the branches layout-compact, layout-folded and layout-folded-sized, and the last subsection below compares them. The rest of this section describes the second revision with figures from the schematic, as it stands in commit 90179be.

The second revision keeps the ports of the first and adds trim0 to trim5 and calibrate. It is a StrongARM latch with an NMOS input pair, one buffer on each output and a set and clear stage that holds the decision. A capacitor bank on the pair drains trims its offset in 64 codes, and PMOS switches put both input gates on vref for calibration. The trim latches and the calibration sequencer are not part of it.

### Ports

| port | direction | description |
|---|---|---|
| clock | input | P[k]: evaluation while high (one 1.25 ns slot in each 10 ns frame), reset while low, full swing on VIN |
| vref | input | VREF, 0.9 V |
| sense | input | the sense node VS |
| decision | output | held decision, high means the segment must be on, that is sense below vref; it changes only in an evaluation that resolves |
| trim0 to trim5 | input | trim code, full swing, trim5 the most significant bit, with code 32 at mid scale |
| calibrate | input | high puts both input gates on vref and cuts sense off |
| VIN | supply | 1.08 V to 1.32 V |
| VSS | ground | ground and substrate |

### Circuit

In reset the clock is low. Four PMOS reset the latch outputs o1 and o2 and the pair drains dp and dn to VIN, and the tail is off. When the clock rises, the tail turns on and dp and dn fall at rates set by the input pair, with the reference gate on the device of dp and the sense gate on the device of dn. Once a drain has fallen by a threshold, its latch NMOS conducts and the cross-coupled latch resolves. With sense below vref, dp falls first and o1 falls.

- The outputs rest high. Each drives one inverter, which is its only load outside the core, so the held decision never loads o1 or o2. The buffered outputs ob1 and ob2 rest low.
- The held decision is a pair of cross-coupled inverters (decision and decisionb). Mset pulls decisionb low when ob1 rises, and Mclear pulls decision low when ob2 rises. The inverter that drives decision has a 1 um PMOS, so the rising edge does not wait on a minimum device. The other devices of the pair are 0.3 um, weak enough for Mset and Mclear to overpower.
- An evaluation that has not resolved by the end of the slot leaves both buffered outputs low, and the decision keeps its previous value.
- The pair drains are reset to VIN rather than left at VIN less a threshold, which the latch NMOS alone would give. The trim capacitors then stay in strong inversion through the whole integration at every corner.

#### Trim

Each pair drain carries a bank of sg13_lv_nmos capacitors with the gate on the drain. Bit k of the bank is 2^k fingers of 0.24 um, source and drain joined on a node of their own, which an NMOS switch of 2^k times 0.15 um ties to VSS. A capacitor whose switch is open floats and adds only its overlap in series with a small junction. Bit k switches its dp capacitor with trim<k> and its dn capacitor with the inverse of trim<k>, from an inverter in the cell, so the two drains always carry 63 units between them and the difference moves by two units per code. One more unit of 0.4 um on dn, always switched in, with an open copy on dp, centres code 32.

More capacitance on dp slows dp, so a higher code moves the offset down. The offset in mV is roughly the step times (32 - code).

#### Calibration switches

With calibrate low, Msample (3 um PMOS) joins sense to the sense gate, and Mpass (3 um PMOS, gate on VSS) joins vref to the reference gate. With calibrate high, Msample opens and Mcalibrate (3 um PMOS, driven from the inverted calibrate) puts the sense gate on vref. Mpassoff, an open copy of Mcalibrate on the reference gate, gives both gates the same load. PMOS switches pass 0.9 V with a gate drive of 0.9 V, while an NMOS switch at 1.08 V would barely conduct. The switches put resistance between each pin and its gate. With 1 um switches and a unit of 0.2 um, the offset at code 0 at tt fell from +53.6 mV without switches to +26.0 mV, since a fast-falling drain then pulls its own gate down through the gate-drain overlap. With 4 um switches it came back to +43.4 mV, and the schematic takes 3 um, which also made it faster than 1 um switches did (steps 3 and 4 below).

### Sizes

Every size lives in the schematic. The layout generator reads the sizes from the netlist that xschem writes and draws each device with the width and finger count it finds there. Matched devices must be equal, and the generator stops if they are not.

| group | devices | W / L (um), fingers |
|---|---|---|
| input pair | Mreference (reference gate), Msense (sense gate) | 6 / 0.13, 2 |
| tail | Mtail | 4 / 0.13, 2 |
| latch NMOS | Mlatchn1, Mlatchn2 | 4 / 0.13, 2 |
| latch PMOS | Mlatchp1, Mlatchp2 | 3 / 0.13, 2 |
| resets | Mreseto1, Mreseto2, Mresetdp, Mresetdn | 0.6 / 0.13, 1 |
| buffers | Mbuffer1n, Mbuffer2n and Mbuffer1p, Mbuffer2p | 0.6 / 0.13 and 1.5 / 0.13 |
| set and clear | Mset (ob1), Mclear (ob2) | 1.5 / 0.13 |
| hold inverters | Mholdp1 and Mholdn1 (decisionb to decision), Mholdp2 and Mholdn2 (decision to decisionb) | 1 / 0.13 and 0.3 / 0.13, then 0.3 / 0.13 each |
| calibration switches | Msample, Mcalibrate, Mpass, Mpassoff | 3 / 0.13 |
| calibrate inverter | Mcalibraten, Mcalibratep | 0.3 / 0.13 |
| trim capacitors | Mcapdp<k>, Mcapdn<k> | 2^k x 0.24 / 0.13, 2^k fingers |
| trim switches | Mswitchdp<k>, Mswitchdn<k> | 2^k x 0.15 / 0.13, one finger up to bit 3, then 2^k / 8 fingers |
| trim inverters | Minvertern<k>, Minverterp<k> | 0.3 / 0.13 |
| centring units | Mcapdpfixed, Mcapdnfixed with Mswitchdpfixed (gate VSS), Mswitchdnfixed (gate VIN) | 0.4 / 0.13 and 0.15 / 0.13 |

We sized the core on the schematic with ideal inputs, from the plan's probe (pair 6 um, latch NMOS 4 um, latch PMOS 2.5 um). Each change below is against the one before it, at code 32. Delays are rise / fall at 1 mV in ps, current from VIN at ff_cold in uA.

| step | change | ss_hot | ff_cold | VIN |
|---|---|---|---|---|
| 1 | probe sizes, tail 3 um, buffers 1 / 2 um, set and clear 2 um, 0.3 um hold inverters, bank of 0.24 um units | 514 / 452 | 223 / 203 | 14.79 |
| 2 | 1 um PMOS in the inverter that drives decision, 1 um calibration switches | 500 / 498 | 246 / 247 | 14.93 |
| 3 | latch PMOS 1.5 um, resets 0.6 um, tail 4 um, buffers 0.6 / 1.5 um, set and clear 1.5 um | 447 / 435 | 216 / 208 | 13.24 |
| 4 | calibration switches 3 um | 428 / 415 | 192 / 183 | 14.13 |
| 5 | as drawn: latch PMOS 3 um in two fingers, centring units 0.4 um | 461 / 402 | 195 / 195 | 13.56 |

Step 5 trades about 20 ps at ss_hot for about 40 ps at ss, -40 C (attempt B below). Its rise at ss_hot is slower than its fall because the rising edge passes through Mset and the hold inverter, while Mclear pulls decision down directly.

### Choice of trim element

We compared three elements on the schematic with the core of step 5 of the sizing table, each sized for about 2 mV per code at tt, by bisection of the offset with ideal inputs (scratch runs, not part of the project). The switched bank is the one in the schematic. The driven bank has no switches. Its capacitors of 0.3 um units have source and drain on inverter outputs of 0.15 um per unit. The current trim puts fingers of 0.15 / 2.5 um from each drain to the tail with the trim bit on their gate. Step is the mean over codes 0 to 63, range is the offset at code 0 and code 63, in mV.

| element | tt | ss_hot | ff_cold | ss, -40 C, 1.08 V | tt, 1.08 V | tt, 1.32 V |
|---|---|---|---|---|---|---|
| switched bank, step | 1.60 | 1.20 | 2.08 | 1.39 | 1.47 | 1.69 |
| switched bank, range | +54.7 / -46.2 | +40.0 / -35.4 | +72.3 / -59.0 | +48.0 / -39.8 | +49.7 / -42.9 | +58.0 / -48.3 |
| driven bank, step | 1.33 | 1.21 | 1.55 | 0.83 | 1.22 | 1.41 |
| driven bank, range | +44.5 / -39.5 | +40.0 / -36.0 | +51.9 / -45.5 | +27.3 / -24.8 | +40.4 / -36.3 | +47.5 / -41.7 |
| current trim, step | 2.56 | 2.99 | 2.19 | 1.62 | 2.72 | 2.33 |
| current trim, offset at codes 31, 32, 33 | -61.3, -26.1, -29.6 | -78.4, -46.2, -50.7 | -34.8, +7.3, +4.5 | -42.4, -19.8, -22.2 | -71.3, -38.9, -43.1 | -47.2, -9.6, -12.8 |

Their cost at code 32, against the core without a bank (401 / 394 ps at ss_hot, 9.57 uA from VIN at ff_cold):

| element | delay at ss_hot (ps) | VIN at ff_cold (uA) |
|---|---|---|
| switched bank | 461 / 402 | 13.56 |
| driven bank | 460 / 425 | 15.10 |
| current trim | no figure, its offset at code 32 exceeds 1 mV | |

- The current trim is not monotonic. A finger that conducts also brings its channel onto the drain, and the two effects oppose each other by amounts that change with the corner, so it is out.
- A capacitor in the driven bank keeps about 55% of its capacitance when its source and drain sit at VIN (about 0.85 fF/um off against 1.6 fF/um on, from an AC run), so the difference per code is small and falls to 0.83 mV at ss, -40 C.
- The switched bank's step moves by 8% or less over the VIN range at tt and from 1.20 mV at ss_hot to 2.08 mV at ff_cold over the corners. Its weakest corner is ss_hot. The switches must scale with their bit: with 0.1 um of switch per unit (bit 0 held at the 0.15 um minimum) the step from code 31 to 32 fell to 0.03 mV.
- A first bank with wider fingers on the larger bits (0.96 um) was not monotonic at the MSB (code 31 at -0.14 mV, code 32 at +1.17 mV, tt), so every bit uses fingers of the LSB's width.

The bank falls short of the planned 2 mV steps and +/-63 mV. Raising the unit from 0.24 um to 0.28 um cost 0.7 uA at ff_cold and the larger bank pays for its range with current on every cycle, since both drains swing fully. On 30 mismatch samples at tt on the schematic the untrimmed offset sigma was 7.52 mV (`signoff sim signoff/dldo.toml comparator_offset --schematic --samples 30 --corner tt`, in a scratch clone with the search widened), against the plan's 10 mV. At that sigma, 4.5 sigma with three steps of headroom needs about 38 mV at ss_hot, at the edge of the bank's -35.4 mV there. The trimmed rows of the next step check this on 100 samples.

### The cold crossing

At ss, -40 C and 1.08 V the NMOS and PMOS thresholds add up to more than VIN, and o1 and o2 stall together before the latch regenerates. The row comparator_delay_1mv_cold asks for 600 ps there and at every other corner at -40 C. We tried the ways below on the schematic at code 32, with ideal inputs and a bench that also reads the held decision five times per run (scratch decks, not part of the project). The starting point is the schematic before the latch PMOS went to 3 um. Delays are rise / fall at 1 mV in ps. VIN current and clock charge are at ff_cold.

| attempt | change | ss, -40 C | ss_hot | ff_cold | VIN (uA) | clock (fC) | wrong decisions |
|---|---|---|---|---|---|---|---|
| none | latch PMOS 1.5 um | 679 / 721 | 522 / 387 | 195 / 179 | 13.18 | 15.50 | 0 |
| reference | latch PMOS well held at VIN - 0.4 V by an ideal source | 561 / 577 | 481 / 372 | 195 / 181 | 13.06 | 15.55 | 0 |
| A | forward body bias of the latch PMOS well from a real bias circuit | 537 / 549 | 479 / 369 | 195 / 180 | 13.18 | 15.60 | 0 |
| B, in the schematic | latch PMOS 3 um in two fingers | 642 / 671 | 497 / 390 | 201 / 186 | 13.47 | 15.50 | 0 |
| C | no resets on dp and dn | 652 / 643 | 527 / 354 | 192 / 155 | 11.64 | 12.39 | 0 |
| D | A and B | 504 / 507 | 464 / 362 | 195 / 180 | 13.60 | 15.60 | 0 |

Seven further sizings at ss, -40 C gained at most 28 ps on the worse edge (buffer PMOS 3 um, 693 ps against 721 ps). The others were latch NMOS 2 um or 6 um, two of them with the latch PMOS at 3 um as well, buffer NMOS 1.2 um, and tails of 2 um and 8 um. The 2 um tail lost 59 ps (780 ps).

The bias circuit of A holds a separate n-well under the latch PMOS and the o1 and o2 resets at a voltage below VIN. Three devices of 0.15 / 10 um make it: a diode-connected sg13_lv_pmos from VIN to the well (in that well), then two diode-connected sg13_lv_nmos in series to VSS. It puts the well 0.43 V below VIN at ss, -40 C, 0.51 V at tt, 0.55 V at ff_cold and 0.40 V at ss_hot, and draws 6.7 nA (ss, -40 C) to 156 nA (ff_cold) from VIN. The forward-biased well junctions take 31.5 nA at ss_hot. Its devices take about 30 um2.

- B costs 0.3 uA and no area, and it takes 50 ps off the worse cold edge, so the schematic carries it.
- A and D meet 600 ps on the schematic, but the first comparator's extraction slowed it by 1.43, which would put D at about 725 ps. The separate well also needs its own ring and spacing, which the 450 um2 row leaves no room for. We did not draw them.
- C saves 1.5 uA and helps the falling edge, but it is the precharge that keeps the trim capacitors in inversion at ss, -40 C (design review DR37), and it narrows the trim range at tt from +54.8 / -47.1 mV to +47.0 / -41.5 mV.
- The model of A has no well capacitance to the substrate. With 30 fF added from the well to VSS it took 548 / 561 ps. The vertical PNP that a forward-biased p+ to n-well junction forms with the substrate is not modelled, so the hot junction current may be larger by its gain.

The row comes into the configuration with the mirrored layout, which gives its figure after extraction.

### Layouts after extraction

Two placements were drawn on the generator of commit 8668c44, the first row of the table below, which draws the dp half, records every shape and paints it again mirrored with the partner nets exchanged. Both keep the sizes of the sizing table and pass DRC, LVS and PEX. The last row of the table is the folded placement with a tail of 12 um in six fingers, set and clear devices of 3 um in two fingers and a hold PMOS on decision of 2 um in two fingers, also clean.

- The compact placement (branch layout-compact, commit 6290e75) puts the banks right beside the core, three rows wide, with the latch NMOS, buffers and set and clear devices just below one well edge and the latch PMOS, resets and hold PMOS just above it.
- The folded placement (branch layout-folded, commit a2b549d) puts the latch PMOS directly above the latch NMOS, the pair and tail below them, the banks beside the pair and the switches beyond the banks, and gives the core nets fixed Metal3 tracks. At code 32 the small dp bits and bit 5 of dn float, and the small bits carry more wiring for their size, which put the offset at -3.8 mV. A ground rail above the trim rail of one bit-5 row and of the bit-3 row evens this out. We have not checked the balance at other codes.

Each was run with `signoff sim signoff/dldo.toml comparator --corner ss_hot` and `signoff sim signoff/dldo.toml comparator_offset --samples 0 --corner tt,ss_hot,ff_cold` in a scratch clone of its commit. VIN current and clock charge are at ss_hot only, and we did not run ff_cold with the comparator bench. Delays are rise / fall at 1 mV in ps.

| layout | size (um) | ss_hot | ss, -40 C | kick (mV) | VIN (uA) | clock (fC) | offset tt / ss_hot / ff_cold (mV) |
|---|---|---|---|---|---|---|---|
| 8668c44 | 32.7 x 60.5 | 856 (worse edge) | 1,075 (worse edge) | 1.56 | 18.2 | 27.4 | -0.22 / -0.29 / -0.04 |
| compact, 6290e75 | 22.6 x 45.0 | 804 / 746 | 1,052 / 1,135 | 1.43 | 17.6 | 19.3 | +0.20 / +0.01 / +0.34 |
| folded, a2b549d | 42.8 x 34.6 | 679 / 696 | 942 / 1,086 | 1.35 | 16.3 | 26.3 | +0.57 / +0.43 / +0.57 |
| folded with a 12 um tail, 40def56 | 43.9 x 34.6 | 569 / 675 | 1,061 (worse edge) | 1.34 | 18.5 | 40.2 | +0.69 to +0.76 |

The wiring that each net carries (every extracted capacitor that touches it, in fF) explains much of the difference. The budgets are lumped capacitors that put the schematic at 563 ps at ss_hot in a scratch deck with ideal inputs.

| net | budget | 8668c44 | compact | folded |
|---|---|---|---|---|
| dp, dn | 8 | 23.6 | 26.7 | 23.5 |
| o1, o2 | 5 | 15.9 | 13.8 | 9.4 |
| ob1, ob2 | 3 | 11.8 | 4.9 | 3.2 |
| decision, decisionb | 3 | 9.1 | 8.0 | 6.9 |
| tail | 3 | 8.3 | 7.6 | 7.0 |

Most of dp is the bank's own rails, about 8 fF to VSS and 6 fF to 7 fF to trimdp4 and trimdp5 together. Most of what is left on o1 lies inside the rows: in the compact placement 3.8 fF to o2, 3.4 fF to VIN and 2.7 fF to ob1.

On the extracted netlist of 40def56 at ss_hot we then removed the wiring capacitance of one group of nets at a time (scratch decks made from the one that `signoff sim` wrote):

| wiring removed | delay |
|---|---|
| none | 569 / 675 |
| dp and dn | 547 / 471 |
| o1 and o2 | 456 / 493 |
| ob1, ob2, decision and decisionb | 478 / 608 |
| clock, tail and both gates | 580 / 583 |
| all of it | no delay, every 1 mV cycle decided the same way |

The falling edge follows the wiring of dp and dn far more than the rising one. At code 32 the two banks are in opposite states, and we take the difference to come from the wiring that their floating nodes add to each drain while it falls, which we have not checked. Removing the dp and dn wiring also took the VIN current from 18.5 uA to 13.6 uA, and removing that of the clock, the tail and the gates took the clock charge from 40.2 fC to 22.0 fC.

We also scaled the widths of devices in the same netlist, which adds none of the wiring that wider devices would bring:

| change to the extracted netlist of 40def56 | delay | VIN (uA) | clock (fC) |
|---|---|---|---|
| none | 569 / 675 | 18.5 | 40.2 |
| buffer PMOS 3 um | 529 / 603 | 20.5 | 40.3 |
| buffer PMOS 4 um | 512 / 561 | 23.6 | 40.3 |
| buffer PMOS 4 um, tail 16 um | 501 / 551 | 24.3 | 46.6 |
| buffer NMOS 0.3 um | 562 / 668 | 18.5 | 40.2 |
| set and clear 1.5 um, hold PMOS 1 um (the schematic's output stage) | 607 / 682 | 17.9 | 40.2 |
| hold PMOS 1 um | 604 / 671 | 18.0 | 40.2 |

- Of the sizes tried, only a stronger buffer PMOS brings the falling edge under 600 ps, and it raises the VIN current well above 16 uA. Drawn in the folded placement as 3 um in two fingers, with the hold rows raised 0.3 um to clear Metal2, it gave 692 ps and three wrong decisions at ss_hot, with the offset still within 0.8 mV. We have not traced those wrong decisions.
- The compact placement drawn with a 12 um tail, a 4 um buffer PMOS, 3 um set and clear devices and a 2 um hold PMOS moved its offset to +1.86 mV to +2.14 mV and decided the 1 mV cycles at ss_hot the same way. We have not traced that either.
- The 12 um tail takes 40 fC at the clock pin, past the 25 fC row, so the tail cannot carry the speed alone.

No layout of the second revision meets the 600 ps row today. The next layout needs dp, dn, o1 and o2 near their budgets, which the row primitive's full-height strips and rail stacks do not allow, and a bank drawn with less rail. The smallest cell so far is 1,018 um2, more than twice the 450 um2 row.
