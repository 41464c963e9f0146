# shiprim

shiprim is a digital LDO for 0.9 V digital islands on IHP SG13G2, together with the Magic Tcl library of layout primitives that draws it. The regulator takes VIN (1.2 V nominal, 1.08 V to 1.32 V) and holds VOUT at VREF for a 0.5 mA to 10 mA load with 1 nF of decoupling outside the block. Eight time-interleaved dynamic comparators, one per 100 MHz frame slot, each switch one 40 um sg13_lv_pmos pass segment. Only the kit's 1.2 V devices sg13_lv_nmos and sg13_lv_pmos are used.

The primitives library is in place and signed off cell by cell, and so is the comparator, drawn from it. The segment, the bias, the phase generator and the top level follow, each drawn by calling the library. The loop study (`doc/loop_study.md`) sets the numbers they are built to. `signoff/pending` lists every specification row, cell and planted fault that is not built or not met yet.

## Fresh machine

| command | what it does |
|---|---|
| `make` | builds every layout, netlist and bench from source, then runs `signoff run signoff/dldo.toml` |
| `make test` | runs the project's own tests and ends with a line `N passed, N failed` |

`make sizing` prints the sizing sheet. `make loop-study` reruns the loop study and rewrites `study/loop/results.txt`. It takes about 50 minutes on 8 cores and is not part of CI.

`make` needs nothing but the tools below and `PDK_ROOT` (default `/opt/pdk`). Every step runs with `HOME` set to `build/home`, so no user file is read.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and the specification rows over corners |
| Magic 8.3 | draws every layout from `magic/` and writes GDS |
| xschem 3.4 | netlists the schematics and testbenches in `xschem/` |
| KLayout, Netgen, ngspice | run by signoff |
| Tcl 8.6 with tcltest | the netlist writer and the tests |
| IHP SG13G2 kit | under `PDK_ROOT` |

The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means everything that failed is on `signoff/pending`, and no release is cut while that list holds a row.

`.ci/run` installs Debian's packages for any tool it uses that the machine lacks. Debian 13 serves no Magic package, and no other package can stand in for it, so `.ci/run` stops with a message where Magic is missing. The chip machine ships Magic 8.3.

## Layout

| folder | content |
|---|---|
| `magic/` | the `shiprim` Tcl package: `rules.tcl` (rule values), `primitives/`, `cells/` and the cell builder `build.tcl` |
| `netlist/` | writes each primitive test cell's schematic netlist from its parameters |
| `xschem/` | the comparator's schematic and symbol, and its testbenches in `xschem/tb/` |
| `check/` | the project's own checks, such as the balance of matched nets after extraction |
| `sizing/` | the sizing sheet `dldo.tcl` with its inputs, and the DC sweeps of the kit's PMOS that it fits, written by `sweep.tcl` |
| `study/` | the loop study in `study/loop/` (a behavioural model of the regulator and its sweep) and the decks behind the design review's second reading in `study/review/` |
| `signoff/` | the configuration `dldo.toml`, the locked limits and the pending list |
| `tests/` | tcltest suite, its list of known misses, and the planted faults |
| `doc/` | the primitives, the comparator, the loop study, the design review table and run records |

Built files go to `build/` and are never committed.
