# Characterisation

We characterise every cell ourselves with ngspice, on the netlist that `signoff extract` writes to `build/extracted/`, so the figures in `lib/` belong to the same netlist that sign-off simulates again. `python -m muxlet characterise --corner NAME` writes `build/lib/muxlet_NAME.lib` for one corner of the specification's limits file, and `make` runs it at `typ_1p20V_25C` and `slow_1p08V_125C`.

## Method

The method follows the kit's Liberty, so that our tables can be compared with the kit's point by point.

| item | value |
|---|---|
| grid | 7 x 7, the index values of the kit's `TIMING_DELAY_7x7ds1` (input slew 0.0186 to 2.5074 ns, load 0.001 to 0.3 pF) |
| input waveform | a straight ramp whose 20 to 80 % time is the index slew |
| delay | 50 % of VDD on the input to 50 % of VDD on the output |
| output slew | 20 to 80 % of VDD, not scaled |
| internal energy | supply energy of the edge, less the static power before the edge over the window, less VDD times the charge the load took on an output rise (C VDD^2 once settled) |
| pin capacitance | charge into the pin over the whole edge divided by VDD, at slew 0.0966 ns and load 0.0234 pF |
| leakage | power that the supply and every input source deliver at the operating point of each input state |
| models | `cornerMOSlv.lib`, section `mos_tt` or `mos_ss`, with the corner's VDD and temperature |

The charge that the cell's own capacitances draw from VDD is booked to the output rise, so a fall's internal energy can come out slightly below zero (charge given back through the input coupling). The kit's Liberty splits the energy more evenly between the edges, so only the sum of a rise and a fall compares with the kit's figures, as in the kit comparison (Kit comparison, the rows "rise plus fall"). signoff's `arcs` check also holds the sum.

Each delay table is one deck that sweeps all 49 points with `alterparam` and `reset`, so the models load once per table. The probe and check points of each input (Side states, below) are one deck as well, and that input's tables start as soon as it has run, so the tables of one input overlap the probes of the others. A point's transient runs from the operating point, starts the ramp at 0.1 ns and stops 1 ns plus 30 ns per pF of load after the ramp ends, with a largest time step of 1/1000 of that window. ngspice writes the input, the output and the source currents with `wrdata`, and `muxlet/characterise/waveform.py` measures them. The node must start and end within 2 % of VDD of its rails, or the point fails.

The decks run on a pool of one worker per core. Each worker runs one single-threaded ngspice (`set num_threads=1`, `OMP_NUM_THREADS=1`) in its own folder under `build/char/CORNER/CELL/DECK/`, and the folder keeps the deck and the ngspice log after the run. The waveforms are deleted once every figure of the cell is measured. No deck holds a random source, so no seed is set.

## Side states

An arc from an input to the output is sensitised by each state of the other inputs in which the output follows that input. For each output edge we simulate every such state at the probe point (slew 0.3294 ns, load 0.0648 pF) and at two check points (the first and the last grid point). The slowest state at the probe point is swept on the full grid. A state that is more than 0.5 % slower than it at a check point is swept too, and the arc without a `when` takes the slowest swept state point by point, with the slew and energy of that state.

A pin that a cell lists in `WHEN_PINS` also gets arcs with a `when` beside its default arc, one for each group of its sensitising states. The side pins that matter in a state are those whose flip changes the pair of outputs with the pin low and with the pin high. States that agree on the pins that matter form a group, and its `when` names those pins alone. Each group is chosen for the full grid by the rule above among its own states, and its arc takes the slowest of them point by point. The default arc of such a pin takes the slowest of every state swept for its groups.

| cell | pin | `when` arcs | states in each |
|---|---|---|---|
| `mu_xnor2_1` | A | `!B`, `B` | 1 |
| `mu_mux4_1` | S0 | `!D0&D1&!S1`, `D0&!D1&!S1`, `!D2&D3&S1`, `D2&!D3&S1` | 4 |
| `mu_mux4_1` | S1 | `!D0&D2&!S0`, `D0&!D2&!S0`, `!D1&D3&S0`, `D1&!D3&S0` | 4 |

These are the conditions that the kit's Liberty writes for its own mux4 select arcs. Two rules keep each condition true to its group. In a state of S0 in which D0 and D1 equal D2 and D3, flipping S1 leaves the pair as it was, so the fewest further pins are added until every state that meets the condition gives the same pair (here S1 again). If two conditions would still both hold in one state, as for B1 of an and-or-invert gate `!(A1&A2|B1)`, every sensitising state of that pin is a group of its own. A pin with a single group, such as a data input of a multiplexer, gets no `when` arc, because the arc would repeat its default arc.

A pin's capacitance is the largest over the states that sensitise it. For a pass input this is the state in which its gate conducts. For a gate input, the charge over a whole edge is a function of the end states, so the rise and fall capacitances come out equal. A pass input can differ between its edges, because another source may take over the internal node on one edge. In `mu_xnor2_1` with A low, a rising B charges X through the PMOS whose source is B, while on B's fall the transmission gate opens and X discharges into A.

## Latches

A cell that declares a `LATCH` (`mu_dlhq_1`, transparent while G is high) is characterised by `muxlet/characterise/latch.py`, with the same decks, grid, thresholds and waveforms as a gate. Each transient first sets the state up with quick edges (slew 0.0186 ns, 0.3 ns apart) and starts the measured edge at 1 ns.

| item | what is simulated |
|---|---|
| D to Q | G held high and D moving, on the 7 x 7 grid, Q starting at the other rail (`combinational`, positive unate) |
| G to Q | the latch closed on one value, D at the other, and G rising on the 7 x 7 grid (`rising_edge`) |
| setup and hold | D against the falling G, on 4 x 4 tables of D's slew and G's slew (0.0186, 0.51636, 1.263 and 2.5074 ns, the kit's `CONSTRAINT_4x4`), for D rising and D falling, with 1 fF on Q. The tables hold for that load. With a heavier load on Q, such as a mux4 D pin, setup by this definition is larger. |
| pulse width | the shortest high pulse of G that stores a new value, for G's four slews, the larger of storing a 1 and storing a 0 |
| pin capacitance | the largest charge over swing into D and into G among the table and passive runs at slew 0.0966 ns |
| input energy | `passive` tables of 7 slews for D with G low, and for G with Q equal to D (`!D&!Q`, `D&Q`) |
| leakage | an operating point for each consistent state of D, G and Q |

Setup is the shortest time from D's 50 % crossing to G's falling 50 % crossing at which Q ends within 10 % of VDD of the new value and D-to-Q, timed from the D edge, is at most 10 % longer than with D well ahead (design review R6). Hold is the shortest time from G's falling 50 % crossing to D's that keeps the stored Q within 10 % of VDD of its rail. Both are found by bisection over a window of a quarter of both ramps plus 0.4 ns on each side of the closing edge, in 10 steps, so each bracket ends at most 5 ps wide. Each search transient, and the D-to-Q run with G held high that setup is judged against, takes a largest time step of 5 ps, checked under Accuracy. Each step is one deck that holds all 16 points of a table, and the passing end of each bracket goes into the Liberty. A probe at which the latch does not store the value, or at which Q never crosses, is an outcome of the search. A window that holds no passing probe, or a setup or hold window with no failing one, stops the build and names the deck, as does an ngspice error or a measurement missing outside a search. A G pulse that stores its value at every probe is given the shortest length of its window, its own ramp.

The energy of D while the latch is transparent is booked to Q's arc from D, and the energy of G opening onto new data to Q's arc from G, so no energy is counted twice. The leakage of each state is an operating point started from the node voltages that a short transient left, because the floating nodes of a closed latch take microseconds to settle and an average over a transient overstated those states about fifty times.

## Failures

A deck whose ngspice run exits with an error, prints an error or does not finish stops the build, and so does a missing waveform or operating point, a waveform that is truncated, garbled or not settled, or a measurement that finds no crossing. The message names the deck or the waveform file. Nothing is written to `build/lib/` in that case.

## Accuracy

- signoff's `arcs` check simulates one grid point of each table again and holds it to 5 % or 2 ps, and compares capacitance, leakage and energy within a factor of 1.35.
- `tests/test_characterise_reference.py` compares one delay of `mu_inv_1` with a hand calculation from the device currents, and one energy and output slew with a second simulation that has an explicit load capacitor and measures with ngspice's own `.meas`.
  Run by pytest at commit f2cd50c (`typ_1p20V_25C`, `mu_inv_1` with its 0.74 um NMOS and 1.12 um PMOS), the delays at slew 0.0186 ns and 0.3 pF were 673.1 ps against 666.6 ps by hand for the fall and 842.7 ps against 834.9 ps for the rise, 1.0 % and 0.9 % above the hand value, which leaves out the drain junctions. At slew 0.0966 ns and 1 fF the energies were 3.771 fJ against 3.770 fJ for the rise and -0.678 fJ against -0.678 fJ for the fall, and the output slews were 28.81 ps against 28.79 ps for the rise and 24.85 ps against 24.83 ps for the fall. The tolerances are 3 % on a delay, 0.1 fJ on an energy and 2 % on a slew. The test also fails if either energy, or the difference between them, lies within 0.1 fJ, and if the two slews lie within 2 % of each other or of the input slew, because a doubled or swapped figure could then still pass.
- The window and time step were checked once on `mu_inv_1` at commit 480f804 (2026-12-20) against a run with a 3 ns settling time and a largest step of 1/20000 of the window. Over both corners and all 98 points of each corner, delays moved by at most 0.36 ps, slews by at most 0.15 ps and internal energies by at most 0.003 fJ.
- The 5 ps time step of the latch's constraint searches (Latches, above) matters most in the slowest G column, where D-to-Q reaches the 10 % push-out along a flat curve, so a small error in D-to-Q moves setup many times as far. The step was checked once on the extracted `mu_dlhq_1` on 2026-12-21: the whole setup and hold tables of both D edges and the pulse widths of both stored values, at both corners, as committed at cc0cfd6, against the same searches of `limits()` in `muxlet/characterise/latch.py` with the step set to 1 ps. Every point agreed within 5 % or 2 ps. The largest difference was 2.84 ps, hold for D falling at D 2.5074 ns and G 0.0186 ns at `typ_1p20V_25C`, where 5 % is 13.8 ps, and no other point differed by more than 1.83 ps. With the 20 ps step used before, 8 points at `typ_1p20V_25C` and 5 at `slow_1p08V_125C` missed that bar, by up to 14.2 ps. `tests/test_latch.py` holds setup and hold at D 0.0186 ns and G 2.5074 ns, both D edges and both corners, within 5 % or 2 ps of a search with a 2 ps step on every run.
- On the routed block, `python -m muxlet routed-timing` simulates one chain of eight `mu_inv_1` in ngspice, with the extracted cells, each net's total capacitance from the block's SPEF and the SDC's driving cell and load, and compares the arrivals with OpenSTA's on our Liberty. A chain's arrival must agree within 5 % of the ngspice figure, and its rise less fall within 1 ps, so that a swapped edge, which changes the sign of that difference, is caught. `tests/test_routed_timing.py` runs chain 0 at both corners.
  At commit 14b7e88, all eight chains were run at both corners. OpenSTA was 2.6 % to 4.3 % below ngspice at `typ_1p20V_25C` and 4.0 % to 5.0 % below at `slow_1p08V_125C` (chain 5, -4.99 %), and rise less fall agreed within 0.55 ps. A single stage agrees less well. At the first cell of a chain, OpenSTA's arrival was up to 10.8 % above ngspice at `typ_1p20V_25C` (chain 7, rise). The errors of single stages partly cancel along a chain, so the 5 % is held on whole chains only, and the first-stage figures are printed but not judged.
  The loads in the block lie between 3 and 6 fF, and our tables use the kit's load index, which goes from 1 fF straight to 23.4 fF. Every stage in the block is therefore interpolated across that first interval, and the input waveforms in the chain are not the ramps of the tables. An index point near 5 fF would be expected to reduce the single-stage error, and that change to the characteriser has not been made.
