# radtripsizer

radtripsizer turns a trip specification into a sized, laid-out and signed-off
bandgap-comparator under-voltage lockout on IHP SG13G2. It characterises the
kit's npn13G2 in ngspice, sizes the core from the fit, and writes the netlist
and the layout from one sizing record. The first block is `uvlo`, a 3.3 V
brown-out monitor with a rising trip of 2.90 V.

## 1 Set-up

Two commands do all set-up on a fresh machine. Each makes the Python
environment in `.venv` (numpy, scipy, sympy, spicelib, gdstk, klayout, pytest)
before it runs.

| Command     | What it does                                                                      |
|-------------|-----------------------------------------------------------------------------------|
| `make uvlo` | Runs the tool on the default specification `specs/uvlo.toml` and on the two study cores of `specs/uvlo_k9.toml` and `specs/uvlo_n4.toml`, and installs the generated records and netlists in `cells/` |
| `make test` | Builds every record, netlist and layout from source into `build/`, holds each record's predictions against ngspice, runs the geometry proofs on every layout and passes the tests, which include block bench runs at single corners |

`make block` writes the block netlist `cells/uvlo.spice` from the record of
the chosen core, and sizes that record again first when a sizing source is
newer. `make signoff` runs `signoff run signoff/uvlo.toml` and prints its wall
time.
`make geometry` runs the centroid, guard-ring and resistor-pair proofs on the
built layouts.
`make arrays` measures the array options and `make calibrate` reruns the core
Monte Carlo behind the committed HBT calibration (both outside CI).
`.ci/run` installs the system packages it needs, calls `make test`, runs the
sign-off whole and prints `signoff/pending`.

The default core `uvlo_core` is the array that the sizing study chose
(uvlo sizing study, section 2). Two further cores are sized and predicted in every
run. `uvlo_core_k9` is nine tiles of the N = 8 pattern with 63 off units on
Q1's collector and is signed off beside `uvlo_core`. `uvlo_core_n4` is one
tile of the N = 4 pattern, the first core of the project, and is sized and
held against ngspice only.

Each sizing record also holds the block around the core: the divider (RA, RB,
RC, RH) with its cmim compensation, the held cascode gates, MH, the clamp with
its kick cap, the latch load with its swing limiter, gain stage and latches,
the operating points at every corner and temperature, the settled currents of
the gain branches, resets and clamp pull-up at the budget point, the
switching points of the pre-latch and the post-latch input at every MOS
corner and temperature (the post-latch must switch last), the RSS trip-
sigma table, the first-order trip shift of a sheet-resistance gradient
across R1 and R2, the delay budget of every moving node at all 27 corner and
temperature points and every line of the budget table, which `radtripsizer
size` prints.

## 2 Tools

The project needs these tools on the machine. They are not installed by the
project.

| Tool          | Use                                                                   |
|---------------|-----------------------------------------------------------------------|
| IHP SG13G2    | The process kit, found as `$PDK_ROOT/ihp-sg13g2`                      |
| ngspice 45    | Characterisation, run in batch with the kit's `.spiceinit`, one thread |
| KLayout 0.30  | Device cells from the kit's SG13_dev PCells (`klayout -zz -r`)         |
| Magic, Netgen | Extraction and LVS, run by `signoff`                                  |
| `signoff`     | The project's sign-off: DRC, LVS, extraction, the specification table and the faults |

Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item is listed in `signoff/pending` with its
reason, and nothing is released while that list holds a row.

## 3 Command line

The tool reads a specification and writes into a build folder (`--build`,
default `build`).

| Command                            | Output                                             |
|------------------------------------|----------------------------------------------------|
| `radtripsizer check SPEC`          | Reads and checks the specification                  |
| `radtripsizer size SPEC`           | `build/cells/CELL.sizing.json`                      |
| `radtripsizer netlist SPEC`        | `build/cells/CELL.spice` from the record            |
| `radtripsizer layout SPEC`         | `build/gds/CELL.gds` from the record                |
| `radtripsizer predict SPEC`        | `build/cells/CELL.predictions.json`: VINREF, slope, current, core current and HBT sigma against ngspice |
| `radtripsizer all SPEC`            | All of the above                                    |
| `python -m radtripsizer.geometry GDS ...` | Centroid, guard-ring and R1/R2 resistor-pair proofs of each layout |
| `python -m radtripsizer.arrays SPEC` | Instances, area, ramp time and trip sigma of each array option, and the choice |
| `python -m radtripsizer.mismatch SPEC` | Core Monte Carlo of each array option and the HBT calibration |

CELL is the core cell that the specification names (`core.cell`, by default
the block name with `_core`). The `[core]` table also chooses the array
(`array = "tiles"` for K tiles of the N = 4 or N = 8 pattern, or `"devices"`
for K Q1 units with K Q2 devices of Nx = N) and whether off units balance the
collector-substrate leakage (`leakage_balance`).

A bad specification (garbled TOML, an unknown key, a trip outside the supply
range, a kit other than ihp-sg13g2) stops the tool with a one-line error that
names the field, before anything in the build folder is touched. Run it as
`PYTHONPATH=src .venv/bin/python -m radtripsizer` or, after `make uvlo`, as
`.venv/bin/radtripsizer`.

## 4 Files

| Path               | Contents                                                            |
|--------------------|---------------------------------------------------------------------|
| `specs/`           | Trip specifications                                                  |
| `src/radtripsizer` | The tool                                                             |
| `cells/`           | Generated sizing records and netlists (the core cells and the `uvlo` block), committed with their generator |
| `benches/`         | ngspice decks of the block (ramp, quiescent), which `signoff` runs on the block netlist, and `measure.py`, which turns their waveforms into figures |
| `doc/`             | Sizing study, design review table, array options and the block netlist |
| `signoff/`         | Sign-off configuration, the locked specification table and the pending list |
| `tests/`           | pytest cases (`tests/cases/`), fixtures and planted faults (`tests/faults/`) |
| `build/`           | Everything built: GDS, run folders, sign-off logs (never committed)  |
