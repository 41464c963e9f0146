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
