# Run record

We record here the wall time of each CI run that changes what CI does, with the commit it ran on. The figures come from the lines `.ci/run` prints at its end.

## CI on the primitives

`bash .ci/run` on a clean clone of commit 6d533ea, with CI=true, no standard input and an empty HOME, on an 8-core machine of the chip kind. It ended with `SIGNOFF OPEN` and `97 passed, 0 failed`.

| stage | wall time (s) |
|---|---|
| tools and build (six test cells, layouts and netlists) | 1 |
| tests (`make test`) | 6 |
| signoff (`signoff run signoff/dldo.toml`) | 21 |
| whole run | 28 |

Inside signoff, drc took 8 s for the six cells and the planted fault `guard_ring_spacing_cut` took 12 s, as the check lines of the same run print. lvs and pex took 1 s each. No bench runs yet, so no extraction slowdown is measured (design review DR7).

## CI with the matched rows

`bash .ci/run` on a clean clone of commit 69285fe, run the same way. It builds eight test cells, extracts the four matched ones for the balance tests, and ended with `SIGNOFF OPEN` and `135 passed, 0 failed`.

| stage | wall time (s) |
|---|---|
| tools and build | 1 |
| tests (`make test`, with `signoff extract` of four cells) | 7 |
| signoff | 18 |
| whole run | 26 |

## Comparator bench on the schematic and on the extracted layout

The `comparator` bench, run alone with one thread at each corner by `signoff sim signoff/dldo.toml comparator --corner CORNER -j 1`, with `--schematic` for the schematic, on the design of commit 615560b on an otherwise quiet 8-core machine. The C-only runs used a copy of the configuration with `parasitics = "c"` for the comparator. Times are the wall time of each command. Design review DR7 asked for these.

| corner | schematic (s) | extracted, C only (s) | extracted, C and R (s) | C and R over schematic | C only over schematic |
|---|---|---|---|---|---|
| tt | 9.6 | 25.3 | 61.5 | 6.4 | 2.6 |
| ss_hot | 9.8 | 22.8 | 65.2 | 6.7 | 2.3 |
| ff_cold | 9.9 | 22.8 | 57.6 | 5.8 | 2.3 |

Wire resistance costs 2.5 to 2.9 times the C-only time. The same runs printed delay_1mv_ps of 318, 402 and 452 ps at tt (schematic, C only, C and R), 506, 654 and 681 ps at ss_hot, and 217, 267 and 333 ps at ff_cold.

One offset sample of the `comparator_offset` bench, thirteen short transients, took 27 s on the extracted layout at tt, on an earlier sizing of the same layout and with other runs sharing the machine. The two 100-sample rows therefore dominate the sign-off time.

## CI with the comparator

`bash .ci/run` on a clean clone of commit 8c8c38f, run as above. It builds the eight test cells and the comparator, with the comparator's netlist and both benches from xschem, and ended with `SIGNOFF OPEN` and `185 passed, 0 failed`.

| stage | wall time (s) |
|---|---|
| tools and build | 1 |
| tests (`make test`) | 50 |
| signoff | 784 |
| whole run | 835 |

Inside signoff the spec check took 771 s, nearly all of it the 200 mismatch samples of the `comparator_offset` bench at tt and ss_hot on the extracted layout. drc took 6 s and the three planted faults 12 s.

The earlier runs of this work:

- 20cd676, the same design with the first rule for an unresolved offset decision, ended `SIGNOFF OPEN` in 808 s. Its figures are the ones in the comparator note.
- dd53fd0, the same design again, ended `SIGNOFF OPEN`, but the 3 mV offset budget row went unmeasured. One sample's search had left a decision unresolved inside its range, which the first rule counted as a failed run.
- fae17d5, the design before the buffers' PMOS grew to 4 um, ended `SIGNOFF FAIL`. comparator_wrong_decisions counted one wrong decision at ff_cold, where three earlier runs of that design had counted none (design review B4).

## CI with the set and clear latch

`bash .ci/run` on a clean clone of commit db9d306, run as above, on the comparator with ground straps, the set and clear latch and the sizes of the comparator note. It ended with `SIGNOFF OPEN` and `185 passed, 1 failed`, the failure being the listed miss comparator-bench-offset-against-ramp.

| stage | wall time (s) |
|---|---|
| tools and build | 1 |
| tests (`make test`) | 81 |
| signoff | 1045 |
| whole run | 1127 |

Inside signoff the spec check took 1032 s. The tests took 43 s more than before, most of it the wider ramp of comparator-bench-offset-against-wide-ramp.

The same design on commit a956f83 ended `SIGNOFF OPEN` after 1032 s, but its tests failed, since the first ramp test was not yet listed. Its figures are the ones in the comparator note. db9d306 gave 576 ps at 1 mV at ss_hot where a956f83 gave 581 ps, so repeated extractions of one layout differ by a few ps.

## Loop study

`make loop-study` is not part of CI. We ran its groups one or a few at a time with `tclsh study/loop/sweep.tcl -only GROUP -jobs 7` on an 8-core machine of the chip kind, with other work sharing it. The wall times it printed were about 2 minutes or less for each group of fewer than 50 runs, 36 minutes for the 720 runs of `offsets`, 17 for `sigma`, 8 for `variant`, 14 for `stronger` and 8 for `own`, about 95 minutes in all. Each steady run of 2.5 us took about 40 s on one thread, and one of 1.5 us about 20 s.

## CI with the loop study

`bash .ci/run` on a clean clone of commit 5ec5238, run as above. It ended with `SIGNOFF OPEN` and `253 passed, 4 failed`, the failures being the four listed misses, the first ramp test of the comparator and the three cases of the sizing sheet's ripple formula against the loop model.

| stage | wall time (s) |
|---|---|
| tools and build | 1 |
| tests (`make test`) | 80 |
| signoff | 955 |
| whole run | 1036 |

The tests of the sizing sheet and of the loop model, with their six short loop simulations and six DC runs, add little to the test stage. The signoff stage is unchanged in what it runs.

## CI with the first comparator kept

`bash .ci/run` on a clean clone of commit b15ba35, run as above, with the comparator files back at the first revision and the StrongARM study in the comparator note. It ended with `SIGNOFF OPEN` and `259 passed, 4 failed`, the four listed misses. The tests took 76 s, signoff 996 s and the whole run 1073 s.

The comparator bench of the second revision stopped at a clock edge with a time step too small when its largest step was 10 ps, at tt and at ss_hot on the schematic (`signoff sim signoff/dldo.toml comparator --schematic --corner ss_hot`, commit 0802419). Its deck rerun with a largest step of 5 ps gave delay_1mv_ps = 466 ps, vin_current_ua = 10.08 and clock_charge_fc = 11.4 at ss_hot. A first step of 5 ps or 1 ps with a largest step of 10 ps, a 1 fF capacitor on the clock, 1 Ohm in the clock probe, and the options gear, trap with xmu = 0.4, chgtol = 1e-16 and rshunt = 1e12 each stopped the same way. The extracted layout was not compared.

On commit 20e0812, which adds the balance check's reading of wire resistance and edits to the notes, a clean clone ended with `SIGNOFF OPEN` and `263 passed, 4 failed`, the same four listed misses. That run took 3237 s, since a layout run of the comparator shared the cores with it.
