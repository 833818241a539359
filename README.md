# cauldron-lna

cauldron-lna sizes, draws and verifies one amplifier: the inductorless common-gate/common-source (CG-CS) noise-cancelling LNA with local feedback from the cascode source of Wang, Zhang and Yu ("A Wideband Inductorless LNA With Local Feedback and Noise Cancelling for Low-Power Low-Voltage Applications"), built on IHP SG13G2 at 1.2 V. The Python package `cauldron_lna` (command `cauldron-lna`) turns a description into SPICE netlists and KLayout layouts of the kit's devices, and the project signs them off with `signoff`.

This release holds the central cells: unit arrays of every device kind the LNA uses (npn13G2, lv nMOS and pMOS, rppd, cmim), each netlisted and laid out from `designs/arrays.toml` and signed off as its own cell. Each array states the DC current of its terminals, and its bars and via stacks are sized and checked against it.

It also holds the tool's equations and data: the paper's equations (`paper`), the noise factor with Q1 an npn13G2 (`noise`), device tables made with ngspice (`devices`, from `scripts/characterise.py`) and the DC budget of every branch at every corner of the specification's ranges (`headroom`). `cauldron-lna paper` recomputes the paper's worked headroom example and its optimum local loop gain.

The sizer (`sizing`) turns the design targets of `designs/lna.toml` into every current, unit count and value of the `lna` cell, its bias replicas and mirrors included, and writes the record to `build/lna/sizing.json`. The netlister writes the cell to `build/spice/lna.spice` (committed as `cells/lna.spice`), and `predict` gives its gain, imbalance, reflection, noise figure and IIP3 from a small-signal solution of the same circuit. A test holds the predictions to ngspice, and the benches in `benches/` measure the specification's rows. The tiler lays the whole `lna` cell out from the same record to `build/gds/lna.gds`, every array in its own substrate ring, placed round the core and routed on Metal3 and Metal4 (`layout/lna.py`), and never reads the netlist; signoff runs DRC, LVS and extraction on it and every row of the specification on the extracted netlist. The sizer also balances the outputs: it predicts the phase error and imbalance with the layout's capacitance, which `designs/lna.toml` carries and a test holds to the extraction, and cuts M3 or trims outp until the phase goal is met. Where the predicted gain falls short of its goal, the sizer's gain search raises R_L1 step by step and tries Q2's current beside its match and fewer M3 units, with the NF, phase error and S11 goals checked at every step, and refuses only when no design of the search meets every goal, naming the goal, its corner and the nearest design's figures. `doc/lna.rst` compares the schematic and extracted figures, and gives a second design case (0.4 to 3.0 GHz, 130 fF loads) beside the default.

## Setting up and running

On a fresh machine with the EDA tools below:

    make          # build the netlists and layouts of the default design, then sign off
    make test     # the tests, then one sign-off run

`make` sizes the LNA, writes every netlist and layout, and signs off; it creates a virtual environment in `.venv` on first use and installs the package with its test extra from PyPI (numpy, scipy, klayout, pytest). `make build` reads the design targets and the array description whole first (`cauldron-lna check`), then builds without sign-off, and `make test` builds before it tests.

The command `cauldron-lna` is installed in the virtual environment, not on the PATH: run it as `.venv/bin/cauldron-lna size`, or activate the environment first (`. .venv/bin/activate`). `cauldron-lna size --design FILE` sizes the LNA, printing a line for each Q1 count it tries and each step of its gain search (about 20 s for the default design, 60 s for `tests/cases/lna_wide.toml`), and `cauldron-lna predict` prints its predicted figures at tt, at 0.1 and 5 GHz and at six points over the band of the design file that the record was sized from. Its IIP3 line comes from Q1's cubic term alone and reads several dB over the iip3 bench, because the rest of the circuit's nonlinearity is not modelled yet. `cauldron-lna layout --sizing build/lna/sizing.json` writes the LNA's layout beside the arrays' (`make layouts` does this), and `.venv/bin/python scripts/layout_picture.py` draws it to `doc/lna_layout.png`. `cauldron-lna ratings` prints each array net's stated current, its wiring resistance and its tightest bar width and via cut count, each drawn against needed. `.venv/bin/python scripts/characterise.py` remakes the device tables, the bias mirror units included, in about 10 s (the tables are committed, so neither the build nor the tests run it whole). `.venv/bin/python scripts/balance_study.py` sweeps each output-balance lever alone on the sized design, and `.venv/bin/python scripts/crossings.py [--netlist build/extracted/lna.spice]` runs the op, ac, sp and noise benches at the four crossings of the ranges. `.venv/bin/python scripts/design_case.py --design FILE` sizes a design file of your own, netlists it and runs the op, ac, noise, sp and iip3 benches on its schematic at tt, slow_hot and fast_cold on the file's band and loads, beside the predictions. None of the three runs in CI. `.venv/bin/python scripts/op_orders.py [--netlist FILE] [--shuffles N]` runs the op bench on the extracted netlist at every sign-off corner and mismatch sample, in the netlist's own element order and in shuffled ones, and fails where ngspice needs its transient fallback or where the nominal points at tt and fast_cold need more than Newton iteration; a test runs it in CI, because Magic orders the extracted elements differently in every build (`doc/lna.rst`, "Operating point of the extracted netlist"). `.ci/run` is what CI runs.

## Tools needed

| tool | use |
|---|---|
| `signoff` | the sign-off command: DRC, LVS, extraction, the specification rows, the lock and the rebuilt views |
| ngspice 45 | simulation, inside `signoff` and the tests |
| Magic, Netgen, KLayout | extraction and LVS, inside `signoff`; KLayout's Python module draws the layouts |
| IHP SG13G2 in `$PDK_ROOT` | models, PCells and rule decks |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/lna.toml` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is on the open list, `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| src/cauldron_lna/ | the package: the paper's equations, noise factor, device tables (`data/`), headroom, sizer, the LNA's record and arrays (`cell`), predictions, array description, netlister, tiler (`layout/`) and command line |
| scripts/ | the characterisation that makes the device tables, the layout picture, the output-balance study, the crossing runs, the bench runs of a design file and the operating-point check over element orders |
| designs/ | design inputs, one TOML file each: the arrays and the LNA's targets |
| benches/ | the LNA's ngspice benches, run by `signoff` |
| cells/ | committed schematic netlists, held equal to the ones rebuilt in build/spice/ |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| tests/ | pytest cases; tests/cases/ holds our own inputs, tests/fixtures/ the paper's figures |
| doc/ | design notes and the design review table |
