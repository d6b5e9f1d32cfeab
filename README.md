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

`make sheets` renders the labs' task sheets (Markdown) from their jinja2 templates.

`make grade LAB=lab1 SUBMISSION=path/to/script.py` grades another script. The same entry point
is `python -m flindra grade lab1 [SCRIPT]` inside the venv. CI (`.ci/run`) installs what it
uses, runs `make test` and prints [UNMET.md](UNMET.md).

Sign-off steps of a cell's reference layout, each a module and a make target, the same checks as
the grader's (drc: the lab block; lvs: the slice alone and the column), each exiting 1 on a miss
and 2 on an error: `make column|drc|lvs|pex|sim CELL=fl_schm_inv_x1` (run folders under `runs/`).

## Writing a lab script (the contract)

- The grader runs `python SCRIPT --out FILE.gds` with the project's venv Python, in a fresh run
  folder of its own (`runs/grade/<lab>/<script name>/build/`). `klayout.db` and the `flindra`
  package are importable; `flindra.config.rule(KEY)` gives a rule-table value and
  `flindra.config.spec()` the specification.
- The script writes exactly one GDS at `FILE.gds`, with one top cell named as the lab's cell
  (lab 1: `fl_schm_inv_x1`), database unit 0.001 um, every coordinate on the kit's 5 nm grid.
- Pins: a Metal1 text label (layer Metal1, text purpose, 8/25) with each signal and supply pin
  name of spec.yaml `cells.<cell>.pins` (bodies VPB/VNB excepted) standing on Metal1 drawing, each
  pin on a net of its own; the VDD and VSS labels on their own rails.
- The slice obeys the template of [docs/template.md](docs/template.md), side margins included
  (half of each layer's space rule from the left and right edges, so slices sit side by side).
- Limits: the script must finish within 300 s.

The grader prints one line per check, `score/max`, `ok`/`miss`/`ERROR` and a reason, then the
total. Each check is all-or-nothing.

- `miss`: the submission loses the check's marks and the reason says what to change; the exit code
  is 0. Every fault of the submission is a miss: a script that exits non-zero, runs over its limit,
  writes no GDS or one KLayout cannot read; a GDS without one top cell of the lab's name or in
  another database unit; DRC markers; an LVS mismatch (the reason names each port whose net
  carries another label) or ports out of order; a pin label that is missing, off Metal1 drawing,
  split over unconnected nets, or on one net with another pin's label (the reason names the
  labels and the net); an output that never switches; a body on a wrong net; a limit missed; an
  item of the template.
- `ERROR`: the grader could not run or decide, and the exit code is non-zero: a tool or kit file
  missing, a report or a report section missing or garbled, an unparsed line of a tool's output, a
  bench that did not apply the spec, the ramp and DC methods disagreeing (the thresholds are then
  undecided), a script path that does not exist. A crash of the grader itself ends with Python's
  traceback.

The checks of lab 1 (`fl_schm_inv_x1`):
- DRC: the kit's `run_drc.py`, main and extra rules, density off, on the lab block: the slice in
  a column in both orientations with a tap slice in each NWell island, and beside other slices in
  R0 and MX rows (`flindra/column.py` `lab_block_cells`); zero markers, read from the report.
- LVS: the kit's `run_lvs.py` twice, verdicts read from its logs: the slice alone with its own
  labels against its hand CDL (the bodies as internal nets of a wrapper; the kit deck's strict
  port mode wants each port's net labelled with the port's name), and the flattened column
  against a column CDL made from the hand CDLs; plus the port order of the cell's `.subckt` line
  against spec.yaml (the kit LVS matches ports by name).
- BEHAVIOUR: the pin labels first (`flindra/pins.py`: each pin labelled on Metal1 drawing, on one
  net, no two pins on one net); then the slice extracted with Magic (R and C of each corner's RC
  pair), slow ramps up and down at tt and ss giving VTH, VTL and hysteresis, judged against
  spec.yaml's lab-1 limits; a DC sweep up then down must agree with the ramp within spec.yaml's
  `agree_v`.
- TEMPLATE: the slice against docs/template.md (frame, rails, supply labels on their rails,
  NWell/pSD edges, pass-through tracks, side margins, pins, grid).

The students' task sheet is [labs/lab1/sheet.md](labs/lab1/sheet.md), rendered from
`labs/lab1/sheet.md.j2` with the numbers of spec.yaml and the rule table by `make sheets`.

Deliberate faulty submissions live in `labs/lab1/faults/` as patches to the reference script;
each header names the checks that must lose marks, and `tests/test_40_lab1.py` grades each and
holds it to that, with exit 0 and no ERROR: A and Y labels exchanged; the Mn drain wire cut; the
VDD label on the A pad; the VSS label on an inner net; an Activ island drawn out to the side
edge; the CLK pass-through off its track; the feedback source node cut; a Metal1 sliver under
M1.a.

## Layout of the repository

- `spec.yaml`: corners, template, pin orders, lab limits; `rules/sg13g2.yaml`: the kit rules the
  generators read, each naming its kit rule.
- `cells/<cell>/`: hand CDL and klayout.db generator script per cell.
- `flindra/`: the package (`config`, `layout`, `column`, `drc`, `lvs`, `cdl`, `pins`, `pex`,
  `sim`, `template`, `grade`, `sheets`).
- `benches/`: jinja2 SPICE bench templates; `magic/`: the extraction Tcl.
- `labs/lab1/`: the task sheet (`sheet.md.j2`, rendered `sheet.md`) and `faults/`, deliberate
  faulty submissions (patches) and the checks each must lose.
- `tests/`: ordered bottom-up: rules and spec, sign-off tools, cells, columns, labs.

## Measured

Each figure names the run that made it.

- `git clone . /tmp/x && cd /tmp/x && HOME=$(mktemp -d) bash .ci/run` at commit fcabf0e, on the
  8-core machine of this project's kind: green, 380 tests, 495 s wall (457 s of them pytest, the
  rest the venv from PyPI). The eight lab-1 faults are graded four at a time (half the cores);
  most other kit steps run one after another. Not yet run on a 2-core machine, where the faults
  are graded one at a time.
- `make grade` at commit fcabf0e: 40 s wall (DRC, LVS and BEHAVIOUR side by side), 100/100; the
  lab-1 reference (extracted slice, ramp method):

  | corner | VTH (V) | VTL (V) | hysteresis (V) | hysteresis / VDD |
  |---|---|---|---|---|
  | tt (mos_tt, 1.20 V, 27 C, RC nominal) | 0.782 | 0.438 | 0.344 | 0.287 |
  | ss (mos_ss, 1.08 V, 125 C, RC hrhc) | 0.704 | 0.404 | 0.300 | 0.278 |

  against the limits of spec.yaml `labs.lab1.limits` (hysteresis at least 0.20 VDD, VTL at
  least 0.25 VDD, VTH at most 0.75 VDD, centre within 0.06 VDD of VDD/2).
