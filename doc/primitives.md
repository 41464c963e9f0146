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
| `common_centroid_pair` | two devices of `-units` (even) units each, in the order ABBA (`-sense forward`) or BAAB (`-sense mirrored`), repeated for more units; a unit is two fingers, source, drain, source | gate A, gate B, drain A and drain B rails on Metal2, each between two source rails |
| `cross_coupled_latch` | device A (drain `-out_p`, gate `-out_n`) and device B (drain `-out_n`, gate `-out_p`) of `-nf` (even) fingers each, sharing the `-common` strip | output rails on Metal2 between common rails, joined by Metal3 straps, out_p on the left and out_n on the right |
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
- Strip nets go up to Metal2 rails above the row and gate nets go down through a poly contact and a Metal1 drop to Metal2 rails below it. The rails stack at a pitch of 0.55 um, nearest first in the order each primitive gives. A net with rails on both sides is joined by a Metal3 strap beside the row.
- Every strip runs up through the whole upper stack and every gate drop down through the whole lower stack, under the rails of other nets too, and every strap runs the full height of the cell. Two nets in the same places of the row then differ only in where their vias are.
- Each dummy has its gate and both strips tied, through a poly contact and a Metal1 bridge above the row, to the net of the strip it flanks. It is then a shorted device that LVS drops, so schematics leave dummies out.
- A pmos row draws its own n-well with the NW.c enclosure. Body ties are the caller's, with a tap pad or a guard ring.
- The least finger width is 0.30 um, one contact with its Cnt.c enclosure. Narrower devices would need a dog-bone strip, which no cell uses yet.

## Matched rows

The input pair and the latch drive the two sides of a comparator, so both present the same load on their two outputs.

In `common_centroid_pair` each unit is two fingers around its own drain strip, and neighbouring units share a source strip. For two units per device the strips read, from left to right, S S DA S DB S DB S DA S S, where the outer S strips belong to the dummies. Both drains thus sit on inner strips, one per unit, and no dummy touches a drain. The two gates of a unit share one contact on a poly bar below their drain strip, which leaves room for the source strips to run down between the gate drops. Every drain strip and every gate drop then has a source strip on each side. The rails read, nearest first, S DA S DB S above the row and S GA S GB S below it, and the source strips join all six source rails.

In `cross_coupled_latch` the finger count is even, so the outer strips are common and the dummies flank them. The row is its own mirror image with the outputs exchanged, and the wiring follows. out_p has its drain rail and strap on the left and out_n on the right, both drain rails share one level between common rails, and the two gate rails each lie between common rails below the row. The common net has a strap on each side, outside the output straps.

`check/balance.tcl` reads the netlist that `signoff extract` writes and compares the two outputs of a cell, and for a pair also the two gates.

- The diffusion area and perimeter summed on each output must agree to rounding, and no shorted device may touch a compared net.
- The wiring capacitance of each side to every other net must agree within 5% of the larger value or 0.2 fF, whichever is larger. A net of the matched pair is compared with its partner, so drain A's coupling to gate A is held against drain B's coupling to gate B.
- A netlist extracted with wire resistance names the pieces of a net NET__*, and the check reads each piece as its net, so the wiring of all pieces adds up. A resistor between pieces of one net is wiring of that net.
- A missing or unreadable netlist, a line it does not know, a resistor between two different nets or a net that is not there stops the check with an error.

`make test` runs it on the four matched test cells. The largest differences in that run on the extracted cells were:

| cell | outputs | gates |
|---|---|---|
| test_common_centroid_pair | 0.004 fF of 4.31 fF to TAIL | 0.025 fF of 3.75 fF to TAIL |
| test_common_centroid_pair_large | 0.002 fF of 7.81 fF to TAIL | 0.022 fF of 6.68 fF to TAIL |
| test_cross_coupled_latch | 0.013 fF of 0.115 fF to VIN | |
| test_cross_coupled_latch_large | 0.009 fF of 0.942 fF to VSS | |

## Guard rings

With `-around`, the opening keeps `ring_clearance` from the guarded box, the largest of pSD.j, Act.b and M1.b (0.30 um). The least ring width is 0.30 um. The side contact rows stop one contact space short of the top and bottom rows, so the least opening side is 0.38 um, which leaves one contact in each side row.

## Test cells

Each primitive is signed off alone as a cell of `signoff/dldo.toml`, at one size, and the pair and the latch at two. The parameters live in `magic/cells/test_cells.tcl`. The layout builder `magic/build.tcl` and the netlist writer `netlist/test_cells.tcl` both read them, so a schematic never comes from drawn geometry.

| cell | primitive and size | body tie |
|---|---|---|
| test_via_stack | nmos, 2 fingers of 1.0/0.13 um, each Metal2 rail lifted to Metal3 by a via stack, and a p-tap stack from psd to Metal3 | p-tap stack |
| test_mos | nmos, 4 fingers of 1.0/0.13 um, one dummy each end | p-tap pad |
| test_common_centroid_pair | nmos ABBA, 2 units of two 2.0/0.26 um fingers per device | p-tap pad |
| test_common_centroid_pair_large | pmos BAAB, 4 units of two 1.0/0.13 um fingers per device | n-tap pad in the well |
| test_cross_coupled_latch | pmos, 2 fingers of 1.0/0.13 um per device | n-tap pad in the well |
| test_cross_coupled_latch_large | nmos, 4 fingers of 2.0/0.13 um per device | p-tap pad |
| test_ptap_ring | p-tap ring of 0.4 um around an nmos of 2 fingers | the ring |
| test_nwell_ring | n-well ring of 0.4 um around a pmos of 2 fingers | the ring |

The planted fault `guard_ring_spacing_cut` (`tests/faults/guard_ring_spacing_cut.patch`) cuts the ring clearance to 50 nm and must fail drc.
