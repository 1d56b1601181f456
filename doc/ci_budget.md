# CI budget

CI runs `bash .ci/run` on a machine that may have only 2 cores, and the run must end within 60 minutes. This note holds the measured time of each step and the projection for the whole library. The plan's estimates stay in the projection only for steps that are not built yet.

## How the figures were taken

Every figure below comes from a fresh clone of `main` in a temporary folder, with an empty HOME (so pip's cache was empty and every package came from PyPI), `CI=true` and no standard input. Nothing was copied from another build. The clones were made at commit 4365e07 or 25582ab, as the tables say, with the five build files of this change (`Makefile`, `pyproject.toml`, `README.md`, `.ci/run`, `muxlet/png.py`) added to the clone because they were not committed yet.

The machine has 8 cores (`nproc` gives 8). The 2-core figures come from the same machine with every command under `taskset -c 0,1`, where `nproc` gives 2. Other work ran on the machine at the same time (load average 1.4 to 2.0), so a figure can move by about 10 s from run to run. Each table therefore has two runs.

The steps were timed one by one, in this order:

| step | command |
|---|---|
| venv | `make venv` |
| draw and pictures | `make all` |
| pytest | `.venv/bin/python -m pytest -q` |
| lock | `signoff lock` |
| sign-off, library | `signoff run signoff/muxlet.toml` |
| sign-off, template structures | `signoff run signoff/template.toml` |

The whole script was then timed on its own in another fresh clone as `env HOME=$(mktemp -d) CI=true bash .ci/run`, with `taskset -c 0,1` in front of `bash` for 2 cores.

## 8 cores

All times in seconds, measured on 2026-12-20.

| step | run 1 (20:58 UTC, 4365e07) | run 2 (21:05 UTC, 25582ab) |
|---|---|---|
| venv | 15.9 | 15.2 |
| draw and pictures | 10.4 | 11.5 |
| pytest (86 tests) | 0.9 | 1.1 |
| lock | 0.9 | 1.2 |
| sign-off, library | 15.2 | 16.0 |
| sign-off, template structures | 12.0 | 15.8 |
| sum of the steps | 55.3 | 60.8 |
| whole `.ci/run` | 58.0 (21:00 UTC, 4365e07) | 59.4 (21:06 UTC, 25582ab) |

## 2 cores

All times in seconds, measured on 2026-12-20 under `taskset -c 0,1`, both runs at commit 4365e07.

| step | run 1 (20:59 UTC) | run 2 (21:03 UTC) |
|---|---|---|
| venv | 17.0 | 14.8 |
| draw and pictures | 11.8 | 11.0 |
| pytest (86 tests) | 1.2 | 0.8 |
| lock | 1.3 | 0.9 |
| sign-off, library | 25.6 | 27.3 |
| sign-off, template structures | 15.9 | 16.0 |
| sum of the steps | 72.8 | 70.8 |
| whole `.ci/run` | 61.5 (21:01 UTC) | 73.1 (21:04 UTC) |

Both sign-off runs ended in SIGNOFF OPEN, and pytest passed all 86 tests.

## Latest whole run

The whole script ran three times with mu_mux4_1 (1038 tests and 2 expected failures, both configurations, mu_mux4_1 drawn and characterised with its read bench `mux4_reads`, its two faults, the mux4 fault study and a mux4 stage in the block), each on 2 cores in a fresh clone as `env -i PATH=$PATH PDK_ROOT=$PDK_ROOT HOME=<empty folder> CI=true taskset -c 0,1 bash .ci/run`, on 2026-12-21:

- run A, at commit 9596807, started at 10:59:44 UTC: 1609 s (26.8 minutes). No copy of the shared folder lay beside the clone, so `signoff lock` printed N/A.
- run B, at commit 136b067 (9596807 with a shared reader of the bench's values and this note's run A), started at 11:29:05 UTC: 1995 s (33.3 minutes). A read-only copy of the shared folder lay beside the clone, and the lock item passed.
- run C, at commit 64851e3 (136b067 with this note's run B), started at 12:05:11 UTC: 2223 s (37.1 minutes), with the shared folder beside the clone as in run B.

All three ended with exit 0, both sign-off runs of each ended in SIGNOFF OPEN, and the fault study printed PASS. The machine's other cores were partly busy during run A and nearly idle during runs B and C (load average 1.4 to 1.9). Yet the characterisation took 26 % longer in run B than in run A, and 44 % longer in run C, while pytest and the sign-off took nearly the same time in B and C. The characterisation's 2-core figure therefore varies by up to half from run to run on this machine, and the step is the only one that does. The steps, from the script's output and the times of the files that each step wrote, in seconds:

| step | run A | run B | run C |
|---|---|---|---|
| venv | 20 | 23 | 33 |
| draw, pictures and extraction | 18 | 19 | 25 |
| characterise six cells, `typ_1p20V_25C` (the characteriser's figure) | 586.7 | 758.9 | 827.9 |
| characterise six cells, `slow_1p08V_125C` (the characteriser's figure) | 611.7 | 746.2 | 897.2 |
| block | 10 | 10 | 9 |
| pytest | 103.7 | 140.1 | 138.1 |
| lock and `signoff run signoff/muxlet.toml` | 174 | 184 | 184 |
| `signoff run signoff/template.toml` | 11 | 16 | 17 |
| mux4 fault study (two draws and two `signoff sim` runs of `mux4_reads` at both corners) | 70 | 87 | 81 |
| whole script | 1609 | 1995 | 2223 |

In the library's sign-off the checks run side by side. The longest in run A were `arcs` at 94.9 s, `faults` at 79.6 s (five faults), `logic` at 73.2 s, `routed` at 61.5 s and `spec` at 60.1 s. `spec` runs the benches `mux4_reads`, `xnor2_levels` and `template_vm`. In run B the longest were `arcs` at 99.9 s, `faults` at 84.2 s and `spec` at 75.8 s, and in run C `arcs` at 97.2 s, `faults` at 86.2 s and `spec` at 73.7 s. One run of the bench `mux4_reads` at both corners on 2 workers (the cell, the kit's sg13g2_mux4_1, and the reads driven by mu_inv_1) took about 35 s in run A's fault study, half of that study's 70 s.

At commit fc3475a (718 tests and 2 expected failures, both configurations, mu_dlhq_1 drawn and characterised with its faults, the kit comparison of the latch and a latch stage in the block) the whole script took 680 s on 2 cores, started on 2026-12-21 at 06:12 UTC in a fresh clone in the same way, and both sign-off runs ended in SIGNOFF OPEN. pytest took 153 s of it, and the characterisation of five cells took 188 s at `typ_1p20V_25C` and 160 s at `slow_1p08V_125C` on the 2 workers. The three faults of the latch took 20 s of the library's sign-off.

At commit 03f578b (536 tests, both configurations, mu_xnor2_1 on 7 sites with the kit comparison, its level bench and the compare stage in the block) the whole script took 302 s on 2 cores, started on 2026-12-21 at 04:02 UTC in a fresh clone in the same way, and both sign-off runs ended in SIGNOFF OPEN. pytest took 71 s of it, and the characterisation of four cells took 47 s at `typ_1p20V_25C` and 60 s at `slow_1p08V_125C` on the 2 workers.

At commit b67eceb (533 tests, both configurations, mu_xnor2_1 drawn and characterised with the kit comparison, its level bench and a compare stage in the block) the whole script took 366 s on 2 cores, started on 2026-12-21 at 03:42 UTC in a fresh clone in the same way, and both sign-off runs ended in SIGNOFF OPEN. pytest took 89 s of it, and the characterisation of four cells took 69 s at `typ_1p20V_25C` and 60 s at `slow_1p08V_125C` on the 2 workers.

At commit 937d300 (434 tests, both configurations, the test cases added so that each measurement and comparison can fail) the whole script took 227 s on 2 cores, started on 2026-12-21 at 02:35 UTC in a fresh clone in the same way, and both sign-off runs ended in SIGNOFF OPEN. pytest took 76 s of it.

At commit 14b7e88 (416 tests, both configurations, the first routed block built by `make`) the whole script took 208 s on 2 cores, started on 2026-12-21 at 00:31 UTC in a fresh clone in the same way as the run at 9fdbe94 below, and both sign-off runs ended in SIGNOFF OPEN. Compared with b84f2b4, pytest grew from about 8 s to 71 s, mostly from the tests that start KLayout once per case (`tests/test_def2gds.py`, about 30 s) and run `block/report.py` once per case (`tests/test_block_report.py`, about 34 s).

At commit b84f2b4 (230 tests, both configurations, mu_inv_1 at the kit's drive characterised at both corners) the whole script took 126 s on 2 cores, started on 2026-12-20 at 23:38 UTC in the same way as the run below, and both sign-off runs ended in SIGNOFF OPEN.

At commit 9fdbe94 (215 tests, both configurations, mu_inv_1 characterised at both corners) the whole script took 160 s on 2 cores, started on 2026-12-20 at 23:19 UTC in a fresh clone as `env -i PATH=$PATH PDK_ROOT=$PDK_ROOT HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, with a read-only copy of the shared folder beside the clone. Both sign-off runs ended in SIGNOFF OPEN. An earlier whole run at 2ec5d83, before the settling window was shortened, took 143 s. Between the two runs the characterisation of both corners went from 22 s to 14 s, while the sign-off's `drc` check went from 31 s to 47 s.

## Characterisation

`python -m muxlet characterise` was timed on 2 cores (`taskset -c 0,1`, `--jobs 2`) at commit 480f804 on 2026-12-20 at 23:17 UTC, twice at each corner, with mu_inv_1, mu_tap and mu_fill_1. The time is the characteriser's own figure, and the wall time of the command is given beside it.

| corner | run 1 (s) | run 2 (s) |
|---|---|---|
| typ_1p20V_25C | 5.7 (wall 7.1) | 6.8 (wall 8.1) |
| slow_1p08V_125C | 6.6 (wall 7.8) | 6.7 (wall 7.9) |

mu_inv_1 takes 106 transients and 2 operating points at each corner: 6 at the probe and check points, 2 for the pin capacitance and 98 in its two tables. Each table is one deck of 49 transients that runs on one worker in about 5.5 s, so a transient costs about 0.11 s of one core, and the two tables run side by side. mu_tap and mu_fill_1 take no simulation.

The latch `mu_dlhq_1` alone was characterised at commit 059b1cf on 2026-12-21 under `taskset -c 0,1` with `--jobs 2`, twice at each corner, while other work ran on the machine (load average 2 to 3). It took 125.3 s (06:02 UTC, with the kit comparison running on the other six cores) and 103.0 s (06:06 UTC) at `typ_1p20V_25C`, and 91.1 s (06:04 UTC) and 109.0 s (06:08 UTC) at `slow_1p08V_125C`. It runs 956 transients and one deck of operating points at each corner: 196 in its four 7 x 7 tables, 640 in the 10 bisection steps of setup and hold, 64 in the 8 steps of the pulse width, and the rest for the references of the setup search, the passive input energy and the states of the leakage. The count is close to the 1010 that the projection below counted, but the time is not: at 0.11 s a transient on two workers the latch would take about 53 s a corner, and it takes about 105 s. A third run at `typ_1p20V_25C` (06:25 UTC, 106.7 s) used 209 s of CPU in 107 s, so both workers were busy nearly all the time and a latch transient costs about 0.22 s, twice a table's. A search transient holds a quick set-up sequence and a window of up to about 5 ns, and in those runs its largest step was 0.02 ns. From commit cc0cfd6 the largest step is 0.005 ns (Characterisation, section Accuracy). The latch alone was timed again on 2026-12-21 at 23:03 UTC, four runs side by side, each under `taskset` on two cores of its own with `--jobs 2` and `--cells mu_dlhq_1`: 53.4 s at `typ_1p20V_25C` and 53.2 s at `slow_1p08V_125C` with the step set to 0.02 ns by hand, and 86.8 s at both corners with the 0.005 ns step. The finer step therefore adds about 34 s a corner, 1.1 minutes for both corners on 2 cores. The projection below counts the latch at its measured 3.5 minutes for both corners in place of 1.8, and adds the 1.1 minutes of the finer step to runs A, B and C, which ran with the 0.02 ns step.

The projection for the twelve cells counts the transients that the present method needs for each cell at one corner. The counts for the read cells and the latch follow the plan's arcs, and the latch's searches are estimated at 12 probes per constraint point.

| cells | transients per corner | how they add up |
|---|---|---|
| mu_inv_1, mu_inv_4, mu_buf_2 | 3 x 106 | 2 tables, 6 probes, 2 capacitance runs |
| mu_tiehi, mu_tielo, mu_tap, mu_fill_1 | 0 | no input, so leakage only |
| mu_mux2_1, mu_rdbit_1 | 2 x 440 | 8 tables (the S arcs per side state), 36 probes, 12 capacitance runs |
| mu_xnor2_1 | 424 | 8 tables (arcs per side state of both inputs), 24 probes, 8 capacitance runs |
| mu_mux4_1 | 1688 | 8 D tables and 16 select tables (4 data pairs per select), 384 probes, 128 capacitance runs |
| mu_dlhq_1 | 1010 | 4 delay tables, setup and hold on 4 x 4 tables of 2 D edges, pulse width at 4 points |
| total | about 4320 | |

Both corners take about 8640 transients, which at 0.11 s each come to about 8 minutes on 2 cores. With model loading once per deck and the runs not packing perfectly on two workers, we project 9 minutes for the characterisation of the library.

The characteriser sweeps one select table for each data pair that makes Z switch (Characterisation, section Side states), so mu_mux4_1 takes the 16 select tables counted above and not one for each of the 64 full side states. It was characterised alone with the characteriser of commit 42ce1f6 on 2026-12-21, on a netlist written from its schematic because its layout is not drawn yet, under `taskset -c 0,1` with `--jobs 2`. At each corner it ran exactly the 1688 transients of the table above (384 at the probe and check points, 128 for the pin capacitances and 24 tables of 49) and 64 operating points. Other work ran on the machine (load average 0.5 to 10).

| corner | run 1 (s) | run 2 (s) |
|---|---|---|
| typ_1p20V_25C | 508.2 (09:08 UTC) | 477.9 (09:19 UTC) |
| slow_1p08V_125C | 482.4 (09:08 UTC) | 447.2 (09:27 UTC) |

In run 1 the two corners ran side by side on cores 0 and 1 and cores 2 and 3, while the other cells of the library were characterised on cores 4 to 7 for its first 3 minutes. Both runs wrote the same Liberty. A table deck of mu_mux4_1 takes about 21 s on one idle core, so a transient costs about 0.43 s against the inverter's 0.11 s, because the cell holds 28 devices. The cell alone therefore takes about 16 minutes for both corners, where the projection above counted its transients at the inverter's cost, and the netlist extracted from its layout will add the wiring capacitances.

mu_mux4_1 drawn and extracted: the six cells took 586.7 s at `typ_1p20V_25C` and 611.7 s at `slow_1p08V_125C` on 2 workers in run A, 758.9 s and 746.2 s in run B, and 827.9 s and 897.2 s in run C (Latest whole run, above). The five cells before it took 188 s and 160 s in the whole run at fc3475a. mu_mux4_1 from its extracted netlist therefore takes about 400 to 740 s a corner, or 14 to 23 minutes for both corners on 2 cores. These figures are differences between whole runs; the cell was not run alone. Run A's 14 minutes are a little under the 16 minutes of the stand-in netlist above.

## Block

`make -C block` was timed on 2 cores (`taskset -c 0,1`) in the fresh clone of commit 14b7e88 on 2026-12-21, after `rm -rf build/block`, twice: 11.3 s (00:35 UTC) and 9.5 s (00:36 UTC). The step generates the netlist, places and routes 64 `mu_inv_1` with OpenROAD on one thread, writes the GDS and the layout picture with KLayout, runs OpenSTA at both corners and writes the note of figures. In the same clone pytest took 71.6 s on 2 cores.

The register file has about 200 cells with more pins each, and adds a gate-level run in Icarus. We project 2 minutes for its block step, four times the cells at a slower routing rate, in place of the plan's 8 minutes.

## Where the time goes

- The venv step is almost all download and install of gdstk, numpy, liberty-parser and pytest.
- Drawing takes 0.3 s. Nearly all of the drawing step is KLayout, which needs about 2.7 s to start, so each layout picture costs about 3.5 s and the pictures are made one after another. Twelve cells will take about 45 s.
- In the library's sign-off, the `drc`, `abutment` and `arcs` checks take nearly all the time and run side by side. Their time is expected to grow with the number of drawn cells, and today 5 of the 12 cells are drawn.

## Projection for 2 cores

A measured figure replaces the plan's estimate where the step is built. Every other row is still the plan's estimate.

| step | plan's estimate (min) | measured on 2 cores, run A / B / C (min) | projection, at run A / B / C (min) |
|---|---|---|---|
| venv, draw and pictures | 1 | 0.6 / 0.7 / 1.0, with 7 layouts, extraction included | 1.0 |
| extract | 1 | in the row above | 0.5 |
| characterise, 12 cells, 2 corners | 10 | 20.0 / 25.1 / 28.8, with six cells at both corners and the latch's 0.02 ns search step | 25 / 31 / 36, with the 0.005 ns step |
| block, Icarus and OpenROAD | 8 | 0.2 / 0.2 / 0.2, with the chains block (inverter chains and a compare, latch and mux4 stage) and no Icarus run | 2 |
| pytest | 0.5 | 1.7 / 2.3 / 2.3, before the search step test | 4.7, with the search step test's 0.7 |
| `signoff run`, with faults | 25 | 3.1 / 3.3 / 3.4, with 6 cells, 5 faults, the block, the benches and both configurations | 6 |
| TG ladder and restorer corner configurations | 4 | not built | 4 |
| read benches and routed spread | 3 | `mux4_reads` inside the sign-off row; the others not built | 3 |
| mismatch bench, 30 samples at two corners | 1 | not built | 1 |
| mux4 fault study | not in the plan | 1.2 / 1.5 / 1.4 | 1.2 / 1.5 / 1.4 |
| total | 53.5 | 26.8 / 33.3 / 37.1 (the whole script) | 49 / 55 / 60 |

The measured figures come from runs A, B and C of the whole script (Latest whole run, above). The projection for the full library is 49 minutes at run A's pace, 55 at run B's and 60 at run C's. Runs B and C are past the plan's 50-minute line, and run C's reaches the 60-minute limit. Of the 1.8 minutes that each gained at commit cc0cfd6, 1.1 are the latch's finer search step (Characterisation, above) and 0.7 the test of that step in `tests/test_latch.py`, which took 41 s on 2 cores (`taskset -c 0,1`) at cc0cfd6. By design review R15, the slowest step is therefore made faster before the next cell, and signoff/pending holds this as `target:ci_budget`. The characterisation is 20 to 29 of the measured minutes, and mu_mux4_1 takes 14 to 23 of them (Characterisation, above). It is the step to make faster: its 384 probe and 128 capacitance transients a corner are 30 % of its count.

The projection adds the cells not yet characterised: mu_mux2_1 and mu_rdbit_1 at 440 transients a corner each, and mu_inv_4 and mu_buf_2 at the inverter's 106. This is about 4 minutes at run A's pace, 5 at run B's and 6 at run C's. The cost of a transient is taken as about 0.3 s of a core, between the inverter's 0.11 s and the 0.47 s of mu_mux4_1 in run A. The sign-off run grows from about 3 minutes to a projected 6, with six more cells and the restorer's fault. The fast corner (plan, section Characterisation) would add 12 to 18 minutes at the present cost, so it cannot join CI until the characterisation is faster.
