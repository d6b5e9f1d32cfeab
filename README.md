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

`make grade LAB=lab3` grades the lab-3 reference (the TSPC divide-by-2 `fl_tspc_div2_x1`);
`make compare` sets it beside the kit's `sg13g2_dfrbp_1` on the divider bench and writes
[labs/lab3/compare.yaml](labs/lab3/compare.yaml).

`make grade LAB=lab4` grades the lab-4 reference (the TSPC 2/3 prescaler `fl_div23_x1`, four
rows); `make compare-lab4` sets it beside the same 2/3 function built from kit cells (two
`sg13g2_dfrbp_1` and an `sg13g2_a21oi_1`) on the lab-4 bench and writes
[labs/lab4/compare.yaml](labs/lab4/compare.yaml).

`make block` places and routes a block of every central cell with OpenROAD on the
FlindraSlice site (the kit's technology LEF and our LEFs), reads our Liberty in OpenSTA on the
routed netlist (its worst setup and hold slacks held to a second method that walks the same
Liberty tables in Python, `flindra/tables_sta.py`), merges our cells' GDS into the routed layout
and runs the kit's DRC (no density) and LVS against a netlist built from the hand CDLs
([docs/block.md](docs/block.md)). Every signal pin of every instance is wired (the
prescaler's output drives the Schmitt input); every signal pin of a cell's LEF has a place for a
router's Via1 on a Metal2 track the slice leaves free (`lef.via_site`). The slices of two and
four rows are placed by the script, not by the flow's placer: docs/block.md and UNMET.md say
why.

`make sheets` renders the labs' task sheets (Markdown) from their jinja2 templates.

`make views` regenerates the views of the central cells (fl_tap, fl_schm_inv_x1,
fl_tspc_div2_x1, fl_div23_x1) into `runs/views/`: LEF from Magic, Liberty at tt and ss from our own ngspice runs
on the extracted netlists, Verilog with specify delays read from the Liberty, one-page datasheets
([docs/cells/](docs/cells/)); `make views VIEWS_INSTALL=1` copies them over the committed files.
CI regenerates them and compares; [docs/views.md](docs/views.md) gives the methods and checks.

`make grade LAB=lab1 SUBMISSION=path/to/script.py` grades another script. The same entry point
is `python -m flindra grade lab1 [SCRIPT]` inside the venv. CI (`.ci/run`) installs what it
uses, runs `make test` and prints [UNMET.md](UNMET.md).

Sign-off steps of a cell's reference layout, each a module and a make target, the same checks as
the grader's (drc: the lab block; lvs: the slice alone and the column, against the hand CDLs
exactly as committed, the NWell ties' ntap1 lines included), each exiting 1 on a miss and 2 on
an error: `make column|drc|lvs|pex|sim CELL=fl_schm_inv_x1` (or `CELL=fl_tspc_div2_x1`,
`CELL=fl_div23_x1`; run folders under `runs/`).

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
  item of the template. Where a reason sets a measured figure against its limit, it names the
  side on which the figure must lie and prints both with enough decimals to differ
  (`flindra.config.versus`: "Q low only 0.1204 V (must be at most 0.1200 V) ...").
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
  against spec.yaml (the kit LVS matches ports by name). A slice of two or more rows ties its own
  NWell islands (labs 3 and 4); the template does not set a tie's size, so in a grade the hand
  CDL's ntap1 lines are sized as the graded slice draws its ties: **a tie's size is taken from
  the layout and not checked** in a grade (that each island holds a tie between VDD and its body
  net is). The sign-off step `make lvs CELL=...` compares the hand CDLs as committed, tie sizes
  included (tests/test_26_hand_cdl_ties.py).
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

Damaged copies that LVS alone must fail (`tests/damage/<lab>/`, `tests/test_41_damage.py`), for
every lab of spec.yaml (a lab without them fails the test): its cell's hand CDL with one MOS W
just past the kit LVS's relative 1e-6, and with two ports swapped on the `.subckt` line. In each
copy the sign-off step `python -m flindra lvs CELL` exits 1 and the lab's reference, graded
there, loses LVS while DRC, BEHAVIOUR and TEMPLATE keep their marks; a W inside the tolerance
still matches.

The checks of lab 3 (`fl_tspc_div2_x1`, a slice of two rows, docs/template.md "Taller slices")
are lab 1's, with the lab column and block of a two-row slice, and this BEHAVIOUR (the step of
the lab's kind, `flindra/grade.py` `BEHAVIOUR_KINDS`; the rest is shared): the pin labels, the
slice extracted at tt and ss, then at each corner the divider bench (`flindra/divider.py`,
`benches/div2_tran.spice.j2`): CLK from a pulse source with spec.yaml's edge, Q loaded with
spec.yaml's load. "Divides correctly" at a frequency: after the settling periods, over the
measured periods, Q crosses VDD/2 once per CLK period, reaches both rails within the margin in
every half period, and Q sampled at a fixed phase of each period equals what the cell's Verilog
model (`cells/fl_tspc_div2_x1/fl_tspc_div2_x1.v`) gives in Icarus for the same stimulus, started
with Q low or high. fmax: the highest such frequency, by bisection on log f with a fixed count of
steps. Full marks when at every corner fmax is at or above the pass mark
(`labs.lab3.limits.fmax_pass_ratio` times the kit cell's fmax, `kit_fmax_ghz`) and the slice
divides at `labs.lab3.bench.f_low_hz`. The task sheet is [labs/lab3/sheet.md](labs/lab3/sheet.md);
the faults in `labs/lab3/faults/` (`tests/test_42_lab3.py`): the QB-to-D feedback cut, stage 3's
clock on QB, a long wire and drain islands on Y (BEHAVIOUR only), the RST pass-through off its
track.

The checks of lab 4 (`fl_div23_x1`, a TSPC 2/3 prescaler of four rows and two NWell islands,
docs/template.md "Taller slices") are lab 3's with the prescaler bench (`flindra/prescaler.py`,
`benches/div23_tran.spice.j2`): MC low divides by 2, MC high by 3 (`cells.fl_div23_x1.modulus`);
"divides correctly" as lab 3's, per modulus (Q crosses VDD/2 twice in every 2 or 3 periods),
against the Verilog model (`cells/fl_div23_x1/fl_div23_x1.v`) in Icarus from each of its four
start states. BEHAVIOUR at each corner: fmax in each modulus (an upward sweep, then a bisection:
a 2/3 divider can fail in a band below a frequency where it divides again) at or above its pass
mark (`labs.lab4.limits`), a division at `labs.lab4.bench.f_low_hz` in each modulus, and the two
MC change runs (low to high, high to low) following the model. The task sheet is
[labs/lab4/sheet.md](labs/lab4/sheet.md); the faults in `labs/lab4/faults/`
(`tests/test_84_lab4.py`): MC and CLK labels swapped, the MC gate cut, drain islands and Metal1
plates on the output Q (BEHAVIOUR only: the divide-by-2 at ss falls under its pass mark), the
CLK pass-through off its track.

## Layout of the repository

- `spec.yaml`: corners, template, pin orders, lab limits; `rules/sg13g2.yaml`: the kit rules the
  generators read, each naming its kit rule.
- `cells/<cell>/`: hand CDL and klayout.db generator script per cell.
- `flindra/`: the package (`config`, `layout`, `column`, `drc`, `lvs`, `cdl`, `pins`, `pex`,
  `sim` (hysteresis), `divider` (the divide-by-2 bench and lab-3 verdict), `prescaler` (the 2/3
  bench and lab-4 verdict), `kitref` and `compare` (the kit cell beside ours), `kitfunc` and
  `compare_prescaler` (the 2/3 function from kit cells beside ours), `crosscheck` (second
  methods), `template`, `grade`, `sheets`).
- `views/`: the Liberty files, the site LEF, the jinja2 templates of the Liberty, Verilog and
  datasheet views, the OpenSTA bench; `cells/<cell>/` holds each cell's LEF and Verilog;
  `docs/cells/` the datasheets. Modules: `views` (the `make views` driver), `lef`, `liberty`,
  `charz`, `charz_seq` and `charz_div23` (characterisers), `libcheck` (independent checks of a Liberty),
  `verilog`, `sta`, `datasheet`, `abut` (abutment array, XOR against the kit's cells).
- `benches/`: jinja2 SPICE bench templates; `magic/`: the extraction Tcl.
- `block/`: the routed block's netlist, SDC and OpenROAD script (`flindra/block.py`).
- `labs/lab1/`, `labs/lab3/`, `labs/lab4/`: the task sheet (`sheet.md.j2`, rendered `sheet.md`)
  and `faults/`, deliberate faulty submissions (patches) and the checks each must lose;
  `labs/lab3/compare.yaml` and `labs/lab4/compare.yaml` the comparisons with the kit's cells
  (`make compare`, `make compare-lab4`).
- `tests/`: ordered bottom-up: rules and spec, sign-off tools, cells, columns, labs.

## Measured

Each figure names the run that made it.

- **CI on a 2-core machine: 74 minutes, over the brief's 60 (not met; UNMET.md). It cannot be
  brought under 60 minutes without running fewer of the brief's checks or measuring at a
  coarser resolution than spec.yaml sets, and neither is done.**
  `git clone . /tmp/ci3 && cd /tmp/ci3 && HOME=$(mktemp -d) CI=true taskset -c 6,7
  /usr/bin/time -v bash .ci/run` at commit 0b4517f, on the 8-core machine of this project's kind
  confined to 2 cores (a sitecustomize on PYTHONPATH made Python's os.cpu_count() give the 2
  allowed cores; a pytest plugin outside the repository wrote each test's CPU time), nothing
  else running: 4423 s wall (4381 s pytest), 8237 s user and 255 s system time (192 % of a
  core); 2200 passed, 11 xfailed, 1 failed: tests/damage/views/lib_delay_halved.patch no
  longer applied to the regenerated Liberty (mended in the next commit; the views check it
  plants a fault in is the same). Before: 4905 s at cd1d26d, 6686 s at 3bc1cc7 (the issue's
  run), the same set-up.
  - Why 60 minutes is out of reach: one run needs about 8,500 CPU-seconds, and 2 cores give
    7,200 in an hour even if never idle. By test, in that run: the views regeneration 3914 s
    (in `make views` at f4392a7, by the time between each deck and its log: fl_div23_x1's 64
    MC setup searches about 1740 s, 14 runs of about 2 s each, a bisection to 0.49 ps; its
    table rows and transition searches about 860 s; its leakage about 370 s), tests/test_64 1025 s (every Liberty
    entry type against runs of its own benches; 20 leakage holds of 2 ms are 400 s of it),
    tests/test_84 784 s (the lab-4 faults graded in full), tests/test_41 636 s (the damaged
    copies graded in full), tests/test_85 520 s (the lab-4 limits measured again), tests/test_87
    440 s (the second method), the lab-1 and lab-3 grades and the kit-tool tests the rest. Each
    is a check the brief asks for, on the product's real files, at spec.yaml's settings. What
    would cut it further changes what is checked: for example 10 bisection steps for the MC
    setup and hold (2 ps steps, at which one regenerated ss entry fell outside the 0.5 ps the
    committed Liberty is held to, spec.yaml views.liberty.div23), fewer measured periods in the
    lab-4 bench than the lab-4 issue's 24, a leakage hold shorter than the 2 ms its settling
    needs, fewer faults or damaged copies graded.
  - What cut it (this and the session before):
    - identical ngspice decks run once a session (flindra/sim.py, FLINDRA_SIM_CACHE, cd1d26d);
    - ngspice's own step control where a fixed step cost most, each with its figures shown
      unchanged (spec.yaml gives the studies): fl_schm_inv_x1's table rows and the inv_1 proof
      (benches/arc_tran.spice.j2, a 1 ps step throughout: about 30 s a row, now about 2 s), and
      the runs of the fmax searches of labs 3 and 4 (a period / 200 throughout, now at most a
      period / 100 with trtol 1: the same fmax to the bit in every search of both references,
      about 1.7 CPU-s a lab-4 run against 4.4 s);
    - the views run started at the session's first test, in a process of its own beside the
      tests before it (tests/conftest.py `views_started`): 192 % of a core against 182 %.
  - Tried and not kept: the same step control in the leakage benches (1 us largest step) and in
    the divider benches' other runs: the figures that rest on slowly leaking dynamic nodes moved
    (`make views` at ec2825c: fl_tspc_div2_x1's lowest dividing frequency at tt from 10 kHz to
    100 kHz, fl_div23_x1's by 3 at ss from 3 MHz to 1 MHz, its stopped-clock power at ss by
    8.9 %), so those runs keep their steps; a period / 50 in the fmax searches (one bisection
    step lower at ss with MC low); trtol 0.3 and 1 in the MC setup runs (11 % and 30 % faster
    on one search at tt, which at trtol 1 ended 0.98 ps off).
- `git clone . /tmp/c && cd /tmp/c && HOME=$(mktemp -d) bash .ci/run` at commit 02b6c22, on the
  8-core machine of this project's kind: green, 2040 passed and 11 xfailed (the UNMET.md rows
  named in each), 2672 s wall (2633 s of them pytest, the rest the venv from PyPI); the views are
  regenerated once in it (tests/conftest.py `views_run`, 8 workers), the lab-4 reference and
  its four faults are graded (tests/test_84, four grades at a time) and its limits measured again
  (tests/test_85); the tests' own pools of ngspice runs (tests/test_43, 62, 64, 85, 87) have one
  worker a core, at most 8 (tests/conftest.py `sim_workers`). At ca932c1, those pools of 3 and
  4 workers: 2025 passed, 11 xfailed, 3446 s. At fbfd25c, before the views of fl_div23_x1: 1775
  passed, 11 xfailed, 2030 s. At e76ff3f, before lab 4: 1373 passed, 11 xfailed, 778 s. The
  lab-1 faults and the lab-3 faults are each graded four at a time (half the cores); most other
  kit steps run one after another.
- `make views VIEWS_INSTALL=1` at commit 47984df: 110 s wall on 8 cores (characterisation of
  both corners 102 s, ngspice runs spread over 8 workers, one thread each). With fl_div23_x1
  (tree 5409257 + uncommitted changes, with 10 bisection steps where 9972876 took in 12):
  585 s wall; its characterisation is 2185 s (tt) and 1904 s (ss) of job time per corner, 1243 s and 1167 s
  of them the 64 MC setup / hold searches. At commit 3f752b4 (12 bisection steps, three
  stopped-clock states with MC high): 956 s wall, characterisation 940 s; fl_div23_x1 3635 s
  (tt) and 3004 s (ss) of job time, 2065 s and 1836 s of them the setup / hold searches: per
  run about 1.4 x the time of the run before (15 runs a search against 13, the probe
  counted); why was not measured.
- `make block` at commit dbadd68, on the 8-core machine of this project's kind: 33 s wall; open
  pins: none (every signal pin of every instance wired); rails: every slice on rows of its own
  rails; worst setup / hold slack 0.7647 / 0.0425 ns at tt and 0.6191 / 0.0659 ns at ss (1 GHz
  clock, no route parasitics), the same to 4 decimals from OpenSTA and from the second method
  (flindra/tables_sta.py); the kit DRC 0 markers in 862 rules (no density); the kit LVS
  "netlists match" (docs/block.md).
- `make grade` at commit 5b6ae62 (tree with the re-measured files uncommitted): 25 s wall (DRC,
  LVS and BEHAVIOUR side by side), 100/100; the lab-1 reference (extracted slice, ramp method):

  | corner | VTH (V) | VTL (V) | hysteresis (V) | hysteresis / VDD |
  |---|---|---|---|---|
  | tt (mos_tt, 1.20 V, 25 C, RC nominal) | 0.782 | 0.437 | 0.344 | 0.287 |
  | ss (mos_ss, 1.08 V, 125 C, RC hrhc) | 0.704 | 0.404 | 0.300 | 0.278 |

  against the limits of spec.yaml `labs.lab1.limits` (hysteresis at least 0.20 VDD, VTL at
  least 0.25 VDD, VTH at most 0.75 VDD, centre within 0.06 VDD of VDD/2).

- `make grade LAB=lab3` at commit 5b6ae62 (tree with the re-measured files uncommitted): 37 s
  wall, 100/100; the lab-3 reference's BEHAVIOUR line: tt fmax 7.23 GHz (2.72 x the kit cell's
  2.65 GHz, pass mark 6.63 GHz), ss fmax 4.36 GHz (2.77 x 1.58 GHz, pass mark 4.11 GHz), divides
  at 1 MHz at both corners.

### Lab 3: fl_tspc_div2_x1 beside sg13g2_dfrbp_1

`make compare` at commit 5b6ae62 (tree with the re-measured files uncommitted; 820 s wall;
figures in [labs/lab3/compare.yaml](labs/lab3/compare.yaml)): both cells extracted by the same
Magic flow at each corner's RC pair, on the same divider bench (`labs.lab3.bench`: CLK edge
30 ps, Q load 6.2 fF), the kit cell wired as a divide-by-2 (Q_N to D, RESET_B to VDD; it enters
no library of ours).

| figure | fl_tspc_div2_x1 | sg13g2_dfrbp_1 | ratio |
|---|---|---|---|
| fmax, tt (mos_tt, 1.20 V, 25 C, RC nominal) | 7.229 GHz | 2.653 GHz | 2.725 |
| fmax, ss (mos_ss, 1.08 V, 125 C, RC hrhc) | 4.362 GHz | 1.576 GHz | 2.768 |
| energy per CLK cycle drawn from VDD, 1 GHz, tt | 24.598 fJ | 68.124 fJ | 0.361 |
| CLK input capacitance, edge charge / slow ramp, tt | 6.463 / 5.910 fF | 4.248 / 4.249 fF | |
| CLK input capacitance, edge charge / slow ramp, ss | 6.372 / 6.093 fF | 4.097 / 4.098 fF | |
| static power with CLK held (greatest of 4 cases), tt | 12630 nW, state not held | 0.611 nW | |
| static power with CLK held (greatest of 4 cases), ss | 5154 nW, state not held | 3.144 nW | |
| area (placement boundary) | 32.66 um2 (4.32 x 7.56) | 52.62 um2 (13.92 x 3.78) | 0.621 |

- The project's target, 2 x the kit cell's fmax at every corner (`labs.lab3.limits.target_ratio`),
  is met at both corners. The lab's pass mark (`fmax_pass_ratio`: 2.50 tt, 2.61 ss) is the hand
  CDL's fmax with a wiring allowance of 2.4 fF on each internal net, over the kit's fmax: the CDL
  divides up to 6.643 GHz at tt (2.5038 x 2.653 GHz) and 4.116 GHz at ss (2.6116 x 1.576 GHz)
  (`python -m flindra.divider schematic cells/fl_tspc_div2_x1/fl_tspc_div2_x1.cdl
  fl_tspc_div2_x1 OUT --node-cap-ff 2.4`, then `python -m flindra.divider fmax OUT
  fl_tspc_div2_x1 CORNER DIR`, at commit 5b6ae62, tree with the re-measured files uncommitted).
- The TSPC is a dynamic circuit: with CLK held it keeps no state (in two of the four cases at
  each corner Q was not where it was set after the 2 ms hold), and with CLK held high its supply
  current rises to microwatts, also in the case where Q held (which node drifts was not looked
  at). The row is the measurement, not a leakage figure: the cell is meant to be clocked; see
  UNMET.md. The hold is 2 ms (spec.yaml `labs.lab3.leakage.hold_us`, was 1 ms): at tt 25 C the
  case CLK low / Q set high still moved by 7.5 % between the last two 100 us windows of a 1 ms
  hold, and `make compare` stopped with an error.
- The kit cell's four cases against its own Liberty leakage (tests/test_44_compare_figures.py,
  10 % per state): at ss within 1.4 %; at tt (25 C, the kit's typ_1p20V_25C corner itself) 6.4
  to 11.1 % below it (ratios 0.889 to 0.936), so the test fails at tt for the state CLK high,
  Q low (0.536 nW against 0.603 nW). At 27 C (commit a4abc26) the same cases lay 0.948 to
  1.002 x the 25 C Liberty. See UNMET.md.
- Second methods: fmax again at 0.95 x and 1.10 x with ngspice's own `.measure` deciding the
  division, energy by a second integration (flindra/crosscheck.py,
  tests/test_43_lab3_compare.py: 22 passed, 173 s, at commit 5b6ae62, tree with the re-measured
  files uncommitted).

### Lab 4: fl_div23_x1 beside the 2/3 function from kit cells

`make compare-lab4` at tree 41fd7a3 + the uncommitted changes of the next commit (Q's access
stub; 653 s wall on 8 cores shared with two other runs; figures in
[labs/lab4/compare.yaml](labs/lab4/compare.yaml)): our slice and the same function from kit cells
(flindra/kitfunc.py: two `sg13g2_dfrbp_1` and an `sg13g2_a21oi_1`, D1 = not (Q1 or (Q2_N and MC)),
D2 = Q1_N, Q = Q2_N, RESET_B tied high; each kit cell extracted by the same Magic flow, no wiring
between them modelled), on the lab-4 bench (`labs.lab4.bench`: CLK edge 30 ps, Q load 6.2 fF;
fmax by an upward sweep of 5 % steps and 5 bisection steps). div2 = MC low, div3 = MC high.

| figure | fl_div23_x1 | kit function | ratio |
|---|---|---|---|
| fmax divide by 2, tt (mos_tt, 1.20 V, 25 C, RC nominal) | 6.251 GHz | 2.196 GHz | 2.847 |
| fmax divide by 3, tt | 5.441 GHz | 2.160 GHz | 2.519 |
| fmax divide by 2, ss (mos_ss, 1.08 V, 125 C, RC hrhc) | 3.677 GHz | 1.318 GHz | 2.790 |
| fmax divide by 3, ss | 3.428 GHz | 1.294 GHz | 2.649 |
| energy per CLK cycle drawn from VDD, 1 GHz, tt, divide by 2 / by 3 | 44.076 / 34.731 fJ | 139.638 / 111.154 fJ | 0.316 / 0.312 |
| area (placement boundaries) | 65.32 um2 (4.32 x 15.12) | 114.31 um2 (cells only) | 0.571 |

- The project's target, 2 x the kit function's fmax at every corner and modulus
  (`labs.lab4.limits.target_ratio`), is met. The lab's pass marks (`fmax_pass_ratio`) are the
  hand CDL's fmax with lab 3's wiring allowance of 2.4 fF on each of its 15 internal nets over
  the kit function's fmax (spec.yaml gives the figures and runs; tests/test_85_lab4_limits.py
  measures them again).
- `python -m flindra grade lab4` on tree a9d5a6e + uncommitted changes (the lab-4 code and spec
  that commit bcbb70c then took in): 100/100, 282 s wall.
- Views of fl_div23_x1 ([docs/cells/fl_div23_x1.md](docs/cells/fl_div23_x1.md),
  `make views VIEWS_INSTALL=1` at commit 3f752b4): MC setup 83.0 / 50.8 ps (MC rising /
  falling), hold -82.0 / -50.3 ps at tt; CLK capacitance 13.4 fF, MC 2.6 fF; min_period
  0.1835 ns tt (1 / fmax by 3), 0.2917 ns ss. Beside it the kit
  function's MC setup from the kit Liberty (a21oi_1 A2->Y plus the dfrbp_1 D setup): 177.6 ps.
- At ss, dividing by 3, the reference slips into Q periods of 2 after 36 periods at 1 MHz (a
  96-period run; the lab's 24-period check passes it): UNMET.md, "Lab-4 figures not met".
- Below the lowest frequency the margin is thin at ss: the hand CDL (2.4 fF per internal net)
  divides by 3 at 1 MHz, the lab's lowest frequency, and not at 300 kHz (the sizing study,
  spec.yaml `cells.fl_div23_x1`); the extracted slice divides at 1 MHz in both moduli at both
  corners over the lab bench's 24 measured periods (the grade above), not by 3 at ss over 96
  (the item above).
