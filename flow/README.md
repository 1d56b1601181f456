# Flow

The block is placed and routed by plain OpenROAD Tcl (`flow.tcl`), with this folder as the platform of our site. We did not use ORFS. Its flow starts from RTL with Yosys, resizes and buffers with the kit's cells, and reads the platform from a config.mk that names the kit's own cell library and CoreSite in many places. Our block is a structural netlist that is never resynthesised, and the cells must stay as the generator wrote them, so the steps that ORFS adds would be turned off one by one. The Tcl here runs only the steps the block needs. Its time is in the CI budget note.

| file | contents |
|---|---|
| `config.tcl` | site, tap and fill cells, routing layers and power grid values, read after the block's own settings |
| `make_tracks.tcl` | routing tracks |
| `tapcell.tcl` | tap and endcap insertion |
| `pdn.tcl` | supply nets, rails and straps |
| `flow.tcl` | floorplan, taps, power grid, placement, fill, routing, final views, extraction |
| `sta.tcl` | OpenSTA at one corner on the final netlist with its extracted parasitics |
| `def2gds.py` | KLayout script that writes the final GDS from the DEF, with our cell layouts in place of their abstracts |

The block's own settings (design name, netlist, SDC, utilisation) are in `block/config.tcl`, and `make -C block` runs every step into `build/block/`. The technology LEF and the OpenRCX rules come from the kit. The Makefile copies them into `build/block/kit/` for each run, and the cell LEF and Liberty files are read from `build/`.

## Platform

- Site `mu_site`, 0.48 x 3.36 um. Rows alternate N and FS, so neighbouring rows share a rail.
- Tracks: Metal1 every 0.42 um in y from 0 and Metal2 every 0.48 um in x from 0.24, so a Metal2 track crosses every site at its centre. Metal3 to Metal5 and the top metals keep the kit's tracks (the kit's LibreLane `tracks.info`).
- Signal routing uses Metal2 to Metal5. Pins are on Metal1 in most cells and are reached by Via1 from Metal2. The pins of `mu_mux4_1` are Metal2 strips over the height of the cell, off the Metal2 tracks, and the router reaches them on Metal2 or by Via2 from Metal3.
- Taps: `tapcell -distance 15` with `mu_tap` as tap and as endcap at both ends of every row, so taps stand 30 um apart in a row and the next row's are offset by 15 um.
- Filler: `mu_fill_1` in every empty site after detailed placement. The block uses no other filler, since every cell is a whole number of sites.
- Power grid: Metal1 rails 0.30 um wide on every row edge, a VDD and a VSS strap on Metal2 over the endcap column at each end of the rows, and a VDD and VSS pair of Metal3 straps every two rows across the block. The supply pins are on the Metal3 straps.

The Metal2 straps run only over the endcaps because a Metal2 strap over logic cells takes the track of an output pin. The output pin of `mu_inv_1` is reached from a single Metal2 track, and a trial run of this flow with 0.44 um Metal2 straps every 10.08 um over the core (not committed) left 16 Metal2 spacing violations at such pins that the router could not remove. Each endcap is two sites wide, so its two Metal2 tracks hold the VDD and VSS straps with no signal track of a neighbour lost.

## Parasitics and corners

OpenRCX extracts the final layout with the kit's default rule file (`IHP_rcx_patterns.rules`, nominal), the one that the kit's LibreLane set-up uses. OpenSTA times the block at both Liberty corners with those parasitics, so the slow corner carries nominal wires, not maximum RC. The kit also ships OpenRCX rules derived from Magic for minimum, nominal and maximum RC, which its LibreLane set-up leaves commented out. We do not use them.

## Not done here

- No resizing, buffering, clock tree or timing repair. The netlist is placed as written.
- No metal fill. The kit's density rules are not met by a block this small, and signoff's `routed` check does not judge density.
- Antenna violations are counted by `check_antennas` and reported, and no diodes are inserted.

## Routability probe

The committed block fills 44 % of its core with logic cells (51 % with taps), as `doc/block.md` gives. To see whether the template still routes when the rows are nearly full, the chains alone (before the compare, latch and mux4 stages were added) were run once at commit 14b7e88 with `utilisation 65` and `place_density 0.85` in a copy of `block/config.tcl` (`make -C block RUN=/tmp/dense/run BLOCK_CONFIG=...`), and signoff's `routed` check was run on that GDS alone. The committed block's column is the run that `doc/block.md` names.

| figure | committed block | probe at 14b7e88 |
|---|---|---|
| core (um) | 43.20 x 20.16, 6 rows | 30.72 x 13.44, 4 rows |
| logic cells over the core | 43.7 % | 75.0 % |
| logic cells and taps over the core | 51.1 % | 85.2 % |
| signal wire (um) | 462.9 | 296.2 |
| vias | 185 | 154 |
| router violations | 0 | 0 |
| signoff `routed` DRC and LVS | pass | pass |

The probe is a single run of inverter chains, whose cells have two signal pins each. Cells with more pins, such as `mu_xnor2_1`, `mu_dlhq_1` and `mu_mux4_1`, will need their own probe at that density. The committed block places one `mu_xnor2_1`, one `mu_dlhq_1` and one `mu_mux4_1` at 44 % only.
