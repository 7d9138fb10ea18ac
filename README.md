# zalabs - graded standard-cell layout labs for IHP SG13G2

On a fresh machine, from this folder:

```
make        # set up .venv, build every reference cell, sign off, grade each with its lab's checker, write reports
make test   # run the tests (pytest); .ci/run calls this
```

Then `source .venv/bin/activate` and grade a student's cell:

```
zalabs grade lab01 STUDENT.gds [--top NAME]
```

## What `make` does and produces
1. `setup`: a `.venv` (Python >= 3.11) with the pinned PyPI packages of `requirements.txt`
   (klayout, pytest) and this package; checks that `$PDK_ROOT/ihp-sg13g2` and the tools exist.
2. `references`: copies the lecture from `../shared/references` into `docs/references/` with `cp`.
3. `cells` (`zalabs build`): every lab's reference cells from source. Transistors come from
   Magic's IHP generators (`sg13g2::sg13_lv_nmos_draw` / `sg13_lv_pmos_draw`, all devices of a
   build in one batched Magic call, `build/devices/`), placed and wired with klayout.db on the
   cell template (`src/zalabs/template.py`). GDS goes to `build/gds/CELL.gds` (git-ignored).
4. `signoff` (`zalabs signoff`): the kit's `run_drc.py --no_density` (full deck) once over every
   cell alone plus every cell's abutment array (beside itself, sg13g2_inv_1 and sg13g2_nand2_1,
   N/FN/FS/S, rows sharing rails), violations counted from the lyrdb; the kit's `run_lvs.py`
   against each cell's hand-written CDL, verdict read from the lvsdb and log (it exits 0 on a
   mismatch). Report: `build/signoff/signoff.json`.
5. `grade` (`zalabs grade-references`): each lab's checker grades its reference cells.
6. `reports`: `docs/reports/area.md` (width and area beside the kit's nearest cell).

Machine tools used where they lie (nothing of theirs is copied in): `magic` (device generators),
`klayout` decks of the kit via `$PYTHON_EXE` (`run_drc.py`, `run_lvs.py`), `ngspice` and
`iverilog` (extracted simulation), and the kit under `$PDK_ROOT/ihp-sg13g2`.

## Layout of the repository
- `src/zalabs/`: `tech.py` (kit layers from `sg13g2.lyp`, rule values by rule ID from the kit's DRC
  JSON), `template.py` (cell template), `magicgen.py`, `cellgen.py`, `logic.py` (PDN and its dual),
  `signoff.py`, `grade.py`, `checks/` (report table/JSON, GDS loading, template and pin-access
  checks), `cli.py`.
- `labs/labNN_topic/`: `TASK.md`, `reference.py` (the reference cells), hand-written `*.cdl` and
  `*.v`, `checker.py` (the list of checks and the lab's rules).
- `tests/`: pytest; `tests/cases/` holds the project's own test inputs (damage functions that make
  broken copies of the references at test time; no GDS is committed).

## Checker output
Each check has an ID (`TPL.width`, `PIN.access`, `DRC`, `ABUT`, `LVS`, `SIZE`...), the measured
value, the limit, PASS/FAIL and evidence (coordinates in um, nets). Exit 0 only when every check
passes, 1 when one fails, 2 with a one-line message when the input cannot be graded.
