# Flindra

Graded layout labs on the IHP SG13G2 130 nm open kit, and the cell library their reference cells
make. A lab is a task sheet, a reference cell and a grader that scores a student's klayout.db
generator script on DRC, LVS, extracted behaviour and template fit.

## The two commands

On a fresh machine of this project's kind (the kit under `$PDK_ROOT`, which the machine sets; KLayout,
Magic 8.3 and ngspice 45 on PATH; Python 3.11), these do all set-up themselves (a local venv with
the pinned packages of `requirements.txt`):

```sh
make grade      # grades the lab-1 reference solution and prints the per-check table
make test       # the test suite
```

`make grade LAB=lab1 SUBMISSION=path/to/script.py` grades another script. The same entry point
is `python -m flindra grade lab1 [SCRIPT]` inside the venv. CI (`.ci/run`) installs what it
uses, runs `make test` and prints [UNMET.md](UNMET.md).

Sign-off steps of a cell's reference layout, each a module and a make target, each exiting
non-zero on a miss: `make column|drc|lvs|pex|sim CELL=fl_schm_inv_x1` (run folders under `runs/`).

## Writing a lab script (the contract)

- The grader runs `python SCRIPT --out FILE.gds` with the project's venv Python, in a fresh run
  folder of its own (`runs/grade/<lab>/<script name>/build/`). `klayout.db` and the `flindra`
  package are importable; `flindra.config.rule(KEY)` gives a rule-table value and
  `flindra.config.spec()` the specification.
- The script writes exactly one GDS at `FILE.gds`, with one top cell named as the lab's cell
  (lab 1: `fl_schm_inv_x1`), database unit 0.001 um, every coordinate on the kit's 5 nm grid.
- Pins: a Metal1 text label (layer Metal1, text purpose, 8/25) with each signal and supply pin
  name of spec.yaml `cells.<cell>.pins` (bodies VPB/VNB excepted) standing on Metal1.
- The slice obeys the template of [docs/template.md](docs/template.md).
- Limits: the script must finish within 300 s.

The grader prints one line per check, `score/max`, `ok`/`miss`/`ERROR` and a reason, then the
total. A check that cannot run prints ERROR with the cause, scores nothing, and makes the exit
code non-zero; a layout that merely loses marks exits 0.

## Layout of the repository

- `spec.yaml`: corners, template, pin orders, lab limits; `rules/sg13g2.yaml`: the kit rules the
  generators read, each naming its kit rule.
- `cells/<cell>/`: hand CDL and klayout.db generator script per cell.
- `flindra/`: the package (`config`, `layout`, `column`, `drc`, `lvs`, `cdl`, `pex`, `sim`,
  `template`, `grade`).
- `benches/`: jinja2 SPICE bench templates; `magic/`: the extraction Tcl.
- `labs/lab1/faults/`: deliberate faulty submissions (patches) and the checks each must lose.
- `tests/`: ordered bottom-up: rules and spec, sign-off tools, cells, columns, labs.
