# Muxlet

Muxlet is a small pass-gate standard-cell library for the IHP SG13G2 kit, together with the Python generator that draws it. It is meant for library designers and register-file designers who need matched read paths in latch arrays. The cells sit on our own 3.36 um rows (site `mu_site`, 0.48 x 3.36 um), which fit a bit pitch better than the kit's 3.78 um cells.

Every cell is drawn from one table of kit rules, every output is restored by an inverter, and each pass input of a multiplexer is measured on its own, so the spread between read paths shows in the figures instead of being hidden by a rail-driven output.

## Set-up

```
make          # builds the library under build/
make check    # builds, then runs the tests, the sign-off and the fault study of mu_mux4_1
```

`make` creates `.venv` with the pinned Python packages, draws every cell (`build/gds/`, `build/lef/`, `build/doc/template.md`) and writes a layout picture of each cell to `build/png/`. It then extracts every cell with `signoff extract` (`build/extracted/`), characterises the extracted netlists with ngspice at `typ_1p20V_25C` and `slow_1p08V_125C` (`build/lib/`), and writes a Verilog model of each cell whose specify block comes from the typical Liberty (`build/verilog/`). It then places and routes the first block, eight chains of eight `mu_inv_1`, a compare stage of one `mu_xnor2_1`, a latch stage of one `mu_dlhq_1` and a mux4 stage of one `mu_mux4_1`, each stage with its own ports, with OpenROAD on our own site (`make -C block`, described in `flow/README.md`), writes its GDS with KLayout and times it with OpenSTA at both corners on the parasitics extracted from the routed layout (`build/block/`). `make views` copies the built LEF, Liberty, Verilog and template table over the committed copies in `lef/`, `lib/`, `verilog/` and `doc/`. `make clean` removes `build/`.

The characteriser runs one ngspice process per core. `python -m muxlet characterise --corner typ_1p20V_25C --jobs N` sets the number by hand, and `--cells NAME ...` characterises only the cells named, which may include a cell that is declared in `muxlet/cells/` but not yet part of the library. The Liberty then holds only those cells, so such a run should be given a build folder of its own with `--build`. The method is described in `doc/characterisation.md`.

## Tools

| tool | use |
|---|---|
| Python 3.11 | the generator and the tests |
| gdstk 1.0.2, numpy 2.4.6 | drawing the layout, and the waveform arithmetic of the characteriser |
| liberty-parser 0.0.29 (with lark, sympy and mpmath) | reading the built Liberty back for the Verilog models |
| pytest 9.2.0 | our own tests |
| KLayout | layout pictures, and DRC with the kit's deck |
| Magic, Netgen | extraction and LVS |
| ngspice | characterisation of the extracted cells |
| OpenROAD | placement, routing and extraction of the block |
| OpenSTA, Yosys, Icarus Verilog | timing of the block, and reading the Liberty and the Verilog models in the tests |
| `signoff` | the sign-off |

The kit must be installed under `$PDK_ROOT/ihp-sg13g2`, and `make` stops if `PDK_ROOT` is not set. Every Python package above is served by PyPI at its pinned version, and the pins are kept in `pyproject.toml` only.

## Sign-off

After the tests, `make check` makes two sign-off runs, `signoff run signoff/muxlet.toml` for the library and `signoff run signoff/template.toml` for the template's test structures. The last line of each run is its verdict. Only `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending` with its reason, so the run exits 0 while work is still open. `SIGNOFF FAIL` is a failure that no row of the pending list explains.

## Fault study of mu_mux4_1

`make check` ends with `make mux4-fault-study`, which runs `benches/mux4_fault_study.py`. The study copies the project and its build to a temporary folder, draws the layouts and runs the read bench `mux4_reads` with `signoff sim` at `typ_1p20V_25C` and `slow_1p08V_125C`. It then applies `tests/faults/mux4_narrow_d2_pmos.patch` to the copy, draws again and runs the bench once more. The table it prints holds `d0_shift_pct` to `d3_shift_pct` at both corners, clean and faulted, with their moves, and the largest change of each input's own delays (Z rise and fall at 2, 10 and 30 fF). The study passes only if, at both corners, the shift of D2 moves by more than `LIMIT_POINTS` percentage points and every delay of D0, D1 and D3 stays within `LIMIT_DELAY` percent of its clean value.

The other inputs are judged on their delays and not on their shifts. Each shift is taken against the mean of the other three inputs, so a slower D2 moves the shifts of D0, D1 and D3 by about a third of its own move although their delays hardly change.

The figures are read from the `spec/values.csv` that each `signoff sim` leaves, because the sign-off's report keeps only the verdict and one line of text for each fault. The delays are read from the `reads.txt` that the bench writes in each run's folder (`spec/mux4_reads/CORNER/`). A missing patch, bench, figure or delay fails the study, and so does a garbled or non-finite value or a figure that was simulated on the schematic instead of the layout. The copy is removed after a pass and kept after a failure, and its path is printed.

## Repository

```
rules/sg13g2.py     kit rule values, each with the rule it comes from
muxlet/             template, drawing primitives, cells/, LEF writer, layout pictures,
                    characterise/, Liberty and Verilog writers, kit comparison
cells/              hand-written CDL of every cell
lef/                committed LEF, copied from build/lef/ by make views
lib/                committed Liberty, one file per corner, copied from build/lib/ by make views
verilog/            committed Verilog models, copied from build/verilog/ by make views
benches/            SPICE benches of the studies
flow/               OpenROAD platform of our site and the place-and-route scripts
block/              the first block: netlist generator, SDC, settings and Makefile
signoff/            sign-off configuration, its locked limits and the pending list
tests/              our own tests, cases/ (our inputs) and fixtures/ (files from elsewhere)
doc/                template table, characterisation method, kit comparison, design review and CI budget
.ci/run             the CI script, which runs make check and prints the pending list
```
