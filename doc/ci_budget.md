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

At commit 3fc22f0 (99 tests, both configurations) the whole script took 92 s on 2 cores, run on 2026-12-20 at 21:12 UTC in a fresh clone as `env HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, with a read-only copy of the shared folder beside the clone. Both sign-off runs ended in SIGNOFF OPEN.

## Where the time goes

- The venv step is almost all download and install of gdstk, numpy and pytest.
- Drawing takes 0.3 s. Nearly all of `make all` is KLayout, which needs about 2.7 s to start, so each layout picture costs about 3.5 s and the pictures are made one after another. Twelve cells will take about 45 s.
- In the library's sign-off, the `drc` and `abutment` checks take nearly all the time (13 to 14 s each on 8 cores, 23 to 24 s on 2 cores) and run side by side. Their time is expected to grow with the number of drawn cells, and today only 3 of the 12 cells are drawn.

## Projection for 2 cores

A measured figure replaces the plan's estimate where the step is built. Every other row is still the plan's estimate.

| step | plan's estimate (min) | measured on 2 cores (min) | projection (min) |
|---|---|---|---|
| venv, draw and pictures | 2 | 0.5, with 3 cells | 1.0, with 12 pictures |
| extract | 1 | not built | 1 |
| characterise, 12 cells, 2 corners | 10 | not built | 10 |
| block, Icarus and OpenROAD | 8 | not built | 8 |
| pytest | 2 | 0.02 | 2 |
| `signoff run`, with faults | 25 | 0.7, with 3 cells, no faults and both configurations | 25 |
| TG ladder and restorer corner configurations | 4 | not built | 4 |
| total | 52 | 1.0 to 1.2 | 51 |

The measured total on 2 cores is 1.0 to 1.2 minutes today. The projection for the full library is 51 minutes, which is within the 60-minute limit but leaves only 9 minutes of margin. It rests on estimates for every step that is not built, and it is just past the 50-minute line at which a part must be made faster before more is added. The estimates for characterisation and for the sign-off run with faults carry most of the total, so they are the first to be replaced by measured figures as those parts land.
