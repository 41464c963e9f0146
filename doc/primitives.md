# Layout primitives

The `shiprim` package draws every device group of the regulator from the kit's Magic layer types. It is loaded after the kit's `ihp-sg13g2.magicrc` with `lappend auto_path magic; package require shiprim`. The kit's device generators are never called, because the primitives share diffusion between devices and draw their own dummies.

Each procedure paints into the current edit cell at a given origin, labels its terminals with the net names it is given and returns a dictionary. Callers route by the terminal rectangles in that dictionary, so the comparator, the segment and the top level are drawn by calling the package and nothing else.

## Rules and grid

All rule values live in `magic/rules.tcl`, named after the rules of the SG13G2 Layout Rules they come from (`Cnt_a` is Cnt.a). Geometry is computed in whole nanometres on the 5 nm grid.

- A size off the grid is rounded up, never down, so a drawn size is never below the asked one. The procedure prints a line such as `shiprim::mos: -w 2.024 um is off the 5 nm grid, drawn as 2.025 um` and lists the pair under `snapped` in its result.
- A position off the grid goes to the nearest grid point and is reported the same way.
- Every parameter is checked before anything is painted. A missing, unknown, repeated or garbled parameter, or a size below what the rules allow, stops the procedure with an error that names the procedure and the parameter, and the cell stays as it was.

## Procedures

| procedure | draws | terminals |
|---|---|---|
| `via_stack` | a pad of `-from` (psd, nsd, ndiff, pdiff, poly or a metal) with contacts and vias up to `-to` (Metal1 to Metal5); an nsd pad brings its own n-well | `-net` on the top metal |
| `mos` | `-nf` fingers of sg13_lv_nmos or sg13_lv_pmos on one diffusion, sources on even strips, with `-dummies` fingers at each end (one by default) | gate, source and drain rails on Metal2 |
| `common_centroid_pair` | two devices of `-units` one-finger units each, in the order ABBA (`-sense forward`) or BAAB (`-sense mirrored`), repeated for more units | gate A, gate B, drain A, drain B and source rails on Metal2 |
| `cross_coupled_latch` | device A (drain `-out_p`, gate `-out_n`) and device B (drain `-out_n`, gate `-out_p`) sharing the `-common` strip | rails on Metal2, each output's two rails joined by a Metal3 strap |
| `ptap_ring` | a closed p+ ring with contacts on all four sides and a Metal1 frame | `-net` on the Metal1 frame |
| `nwell_ring` | the same in n+, inside an n-well that covers the ring and its opening | `-net` on the Metal1 frame |

The transistor rows share the parameters `-type`, `-w` (finger width), `-l`, `-dummies`, `-x` and `-y`. A ring takes either its opening (`-x -y -width -height`) or `-around` with the bounding box of the group it guards, and `-ring` for its width.

| result key | meaning |
|---|---|
| `bbox` | x0 y0 x1 y1 in um |
| `terminals` | for each net, a list of {layer rectangle} pieces |
| `snapped` | for each rounded parameter, the asked and the drawn value |
| `pitch`, `fingers`, `diffusion` | transistor rows: the gate pitch, each gate's centre and net (`dummy` for dummies), the diffusion rectangle |
| `order` | `common_centroid_pair`: the unit order, for example ABBA |
| `opening`, `ring` | rings: the opening and the ring width |

## Transistor rows

All three transistor primitives are one row drawn by `draw_row` in `row.tcl`.

- Gates run vertically at a pitch of L + 2 Cnt.f + Cnt.a, which is 0.51 um at L = 0.13 um. Each source and drain strip carries a column of contacts and a 0.22 um Metal1 strip, wide enough for a Via1 with its V1.c enclosure.
- Strip nets go up to Metal2 rails above the row, nearest rail first, and gate nets go down through a poly contact pad and a Metal1 drop to Metal2 rails below it. A net with rails on both sides is joined by a Metal3 strap to the right of the row.
- Each dummy has its gate and both strips tied, through a poly contact and a Metal1 bridge above the row, to the net of the strip it flanks. It is then a shorted device that LVS drops, so schematics leave dummies out.
- A pmos row draws its own n-well with the NW.c enclosure. Body ties are the caller's, with a tap pad or a guard ring.
- The least finger width is 0.30 um, one contact with its Cnt.c enclosure. Narrower devices would need a dog-bone strip, which no cell uses yet.

## Guard rings

With `-around`, the opening keeps `ring_clearance` from the guarded box, the largest of pSD.j, Act.b and M1.b (0.30 um). The least ring width is 0.30 um. The side contact rows stop one contact space short of the top and bottom rows, so the least opening side is 0.38 um, which leaves one contact in each side row.

## Test cells

Each primitive is signed off alone at one size as a cell of `signoff/dldo.toml`. The parameters live in `magic/cells/test_cells.tcl`. The layout builder `magic/build.tcl` and the netlist writer `netlist/test_cells.tcl` both read them, so a schematic never comes from drawn geometry.

| cell | primitive and size | body tie |
|---|---|---|
| test_via_stack | nmos, 2 fingers of 1.0/0.13 um, each Metal2 rail lifted to Metal3 by a via stack, and a p-tap stack from psd to Metal3 | p-tap stack |
| test_mos | nmos, 4 fingers of 1.0/0.13 um, one dummy each end | p-tap pad |
| test_common_centroid_pair | nmos ABBA, 2 units of 2.0/0.26 um per device | p-tap pad |
| test_cross_coupled_latch | pmos, 2 fingers of 1.0/0.13 um per device | n-tap pad in the well |
| test_ptap_ring | p-tap ring of 0.4 um around an nmos of 2 fingers | the ring |
| test_nwell_ring | n-well ring of 0.4 um around a pmos of 2 fingers | the ring |

The planted fault `guard_ring_spacing_cut` (`tests/faults/guard_ring_spacing_cut.patch`) cuts the ring clearance to 50 nm and must fail drc.
