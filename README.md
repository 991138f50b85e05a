# zuna-tally

A small radiation-hardened standard-cell library on IHP SG13G2 (`sg13_lv_nmos` /
`sg13_lv_pmos`, 1.2 V) for in-pixel hit counters: NORA (two-stage dynamic) carry
cells and self-timed clocking after Lim, Cho and Son's binary-tree adder
(`../shared/seeds/000_*`). Requirements: `../shared/STATEMENT_OF_WORK.md`.

## Two commands

```sh
make        # set up (venv, pinned packages), regenerate every cell, sign off, print the table
make test   # the test suite; this is what CI runs (.ci/run)
```

Both are idempotent: the venv is made once, GDS files are only rewritten when
their bytes change, and check results are cached by content hash in `build/cache`.

Other tasks: `make cell CELL=zt_inv_x1` (one cell), `make clean`.

Needs on the machine: `python3.11`, the kit under `$PDK_ROOT/ihp-sg13g2`, and the
kit Python `$PYTHON_EXE` (with klayout) for the kit's `run_drc.py` / `run_lvs.py`.
The Makefile exports `PDK=ihp-sg13g2` for every kit tool.

## Layout of the repository

| path | holds |
|---|---|
| `rules/sg13g2_rh.yaml` | the one rule table: template, guard ring, pins, sensitive-drain rule, sizing, corners |
| `zunatally/rules.py` | loads and validates it (one-line error naming file and key) |
| `zunatally/canvas.py` | the row template (rails, two closed guard rings, fixed NWell/pSD edges, prBoundary) and the stick-diagram placer |
| `zunatally/families/*.py` | one module per cell family; a cell is one function plus one line in `CELLS` |
| `cells/<cell>/` | the cell's hand-written schematic (`.cdl`), later its Verilog model and datasheet |
| `zunatally/checks/` | kit DRC and LVS runners (verdicts parsed from reports and logs), pin check, abutment array |
| `zunatally/signoff.py` | the admission gate, writes `reports/signoff.md` |
| `zunatally/damage.py` | damaged copies that the checks must catch |
| `tests/` | pytest suite; `tests/cases/` inputs we wrote, `tests/fixtures/` inputs from elsewhere |

Build output (GDS, run directories, venv) goes to `build/`, which is ignored.

## Template

Rows are 5.04 um (12 Metal1 tracks of 0.42 um) on the own site `zt_core`
(0.48 um). VDD and VSS are 0.44 um Metal1 rails on the cell edges. Each cell
carries a closed ptap ring around its NMOS region and a closed ntap ring around
its PMOS region; the side strips sit on the cell edge and are shared with the
neighbour, so an abutted row keeps both rings closed and no tap cells exist.
The NWell edge is fixed at y = 2.28 um so the PMOS region (1.26 um) is 1.3x
the NMOS region (0.97 um). Signal pins are Metal1 shapes that hold a Via1
landing on a track crossing (x = k * 0.48, y = j * 0.42). All values: the rule table.

## Generator stack

pdkmaster 0.12.1, c4m-flexcell 0.4.7 and c4m-pdk-ihpsg13g2 0.1.3 (pinned in
`requirements.txt`). Cells are PDKMaster circuits laid out with PDKMaster's
circuit layouter on the kit technology from c4m-pdk-ihpsg13g2 (transistors,
contacts, wires), exported with pdkmaster-io-klayout. c4m-flexcell is installed
but its canvas is not used for the cells: it puts taps only under the rails and
its automatic placer cannot build the closed-ring frame or uneven (dynamic)
topologies. `klayout.db` adds only what PDKMaster does not export: prBoundary,
pin shapes and pin texts.

## Status

See `reports/signoff.md` and the open issues.
