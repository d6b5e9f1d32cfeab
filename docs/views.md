# Views of the central cells

`make views` (flindra/views.py) regenerates every view of the central cells of spec.yaml
`views.cells` (fl_tap, fl_schm_inv_x1, fl_tspc_div2_x1, fl_div23_x1) into `runs/views/`;
`make views VIEWS_INSTALL=1` also copies them over the committed files. CI regenerates them once
per test session (tests/conftest.py: `views_started` runs `python -m flindra.views` in a process
of its own from the session's first test on, beside the other tests; `views_run` waits for it)
and compares (tests/test_70_views.py): LEF as
text, Liberty figure by figure within 1 % or 0.5 ps, Verilog and datasheets word by word with
their numbers within 1 % or one unit of the last printed digit.

| view | committed file | made by |
|---|---|---|
| LEF | `cells/<cell>/<cell>.lef` | Magic's `lef write` on the reference GDS (flindra/lef.py, magic/lef.tcl) |
| site | `views/flindra_site.lef` | a small hand file, compared with spec.yaml `template` |
| Liberty | `views/flindra_typ_1p20V_25C.lib`, `views/flindra_slow_1p08V_125C.lib` | our ngspice runs on the Magic-extracted netlist of each corner's RC pair (flindra/charz.py, flindra/charz_seq.py, flindra/charz_div23.py), written by flindra/liberty.py from views/liberty.lib.j2 |
| Verilog | `cells/<cell>/<cell>.v` | views/verilog/*.v.j2, specify delays read from the typ Liberty (flindra/verilog.py) |
| datasheet | `docs/cells/<cell>.md` + plots | views/datasheet.md.j2 (flindra/datasheet.py) |

## Corners

spec.yaml `corners` sit at the kit's Liberty corners so that the two libraries read side by side:
tt = mos_tt 1.20 V 25 C with nominal RC (the kit's `typ_1p20V_25C`), ss = mos_ss 1.08 V 125 C
with high R and high C (the kit's `slow_1p08V_125C`). tests/test_02_spec.py compares each corner
with the header of the kit file it names.

## LEF

One macro per cell: CLASS CORE, SITE FlindraSlice, SIZE from the prBoundary, SYMMETRY X, the
signal pins with their Metal1 shapes and the direction of the cell's function, VDD (USE POWER)
and VSS (USE GROUND) on their rails, everything else (the Metal2 pass-throughs too) as OBS.
fl_tspc_div2_x1's two VSS rails are two PORTs of one PIN (fl_div23_x1's three VSS and two VDD
rails likewise); nothing in the macro joins them (a
column or a placer's rails do). Magic writes no date or path, so two runs give the same bytes.
`lef.check_lef_against_gds` holds every pin shape to the Metal1 drawing of its own net in the
GDS, the supplies to their rails and SIZE to the boundary. OpenROAD reads the kit's technology
LEF, the site and the three macros (tests/test_60_lef.py); it warns once per macro that Magic's
`NOWIREEXTENSIONATPIN` is obsolete in LEF 5.7, the only warning allowed.

## Liberty

Names, units and thresholds as the kit's: 1 ns, 1 pF, 1 pW (leakage), 1 uA, 1 kohm, 1 V; delays
50 % to 50 %, transitions 20-80 %; a table's input transition is the 20-80 % time of a linear
ramp (0-100 % = transition / 0.6).

- **fl_schm_inv_x1** (flindra/charz.py, benches/arc_tran.spice.j2): the arc A -> Y,
  negative_unate, on the kit's TIMING_DELAY_7x7ds1 and POWER_7x7ds1. One ngspice run per input
  transition holds seven copies of the cell, one per load, each with its own sources;
  ngspice's own step control with a 50 ps largest step, reltol 1e-4 and trtol 0.005 (until
  commit 9b19049 a 1 ps step throughout; on three rows of fl_schm_inv_x1, against 0.25 ps and
  reltol 1e-5, no delay moved by more than 0.04 %, no transition by more than 0.20 %: spec.yaml
  views.liberty.bench). The file says that the arc's input
  thresholds are 50 % while the cell switches at its own VTH and VTL. Pin capacitance: the
  charge of the input ramp / VDD at the table's first point. Leakage per input state (the DC
  operating point, 1 Pohm node shunts; VDD's power plus the input's, as the kit counts it), the
  cell value their mean, as the kit's.
- **fl_tspc_div2_x1** (flindra/charz_seq.py, benches/seq_tran.spice.j2): `ff (IQ, IQN)`
  clocked on CLK, next state IQN; the rising_edge CLK -> Q arc (non_unate, as the kit writes a
  flip-flop's), characterised at a 20 ns CLK period (the cell is dynamic: its figures depend on
  the period). The TSPC stops dividing with slow CLK edges (at tt near 1.5 ns with a 20 ns
  period, 1.2 ns at 1 us), so its tables are our own (`TIMING_DELAY_7x7_fl_clk`, ...: the kit's
  index spacing ending at 0.9 ns, the CLK max_transition). min_pulse_width: bisection (0.49 ps
  steps) of the narrowest high and low CLK pulse that still divides, the greatest of three runs:
  every pulse that narrow with a 0.5 ns other phase, and a lone narrow pulse meeting Q low, Q
  high. min_period: the greater of 1 / fmax (the lab-3 bench) and the two pulses' sum.
  internal_power: the VDD energy of the whole CLK period in which Q rises (falls), less C_load x
  VDD^2 on a rise; CLK has none of its own. The lowest frequency tried that divides (the lab-3
  bench with 1 Pohm node shunts: 1 Tohm, the other benches' value, discharges a dynamic node
  within milliseconds and made the cell fail at 10 kHz after 24 periods) and the stopped-clock
  static power (no state is held) are in the file's comments and the datasheet.
- **fl_div23_x1** (flindra/charz_div23.py): two ff groups, `ff (IQ1, IQN1)` next state
  `!(IQ1 | (Q & MC))` and `ff (IQ2, IQN2)` next state `IQN1`, Q = `IQN2` (the cell's Verilog
  model: S1, S2; the first next state names the pin Q for IQN2, because OpenSTA warns when a
  next state names the variable of an ff group declared after it). flindra/charz_seq.py's benches and searches run on copies of the extracted
  netlist with MC tied low (Q toggles on every edge, the divide-by-2 cell's bench as it is) and
  tied high (divides by 3; the lab-4 judge against the Verilog model): the CLK -> Q tables hold
  the greater of the two moduli at each point, min_pulse_width the greatest of the six runs,
  min_period the greatest of 1 / fmax by 2, by 3 (flindra.prescaler.fmax, the lab-4 bench) and
  the pulse sum. internal_power from the MC-low runs (each period holds one Q edge); dividing by
  3, one period in three has no Q edge and its energy is in no entry (the figure is in a
  comment; UNMET.md). MC `setup_rising` and `hold_rising` tables (`CONSTRAINT_4x4_fl_clk`: MC
  transition x CLK transition, the mpw index): a run clocks the cell at a 5 ns period, finds the
  rising edge that samples MC (the edge on which Q falls, after Q rose at the edge before) and
  changes MC once, tau before that edge (setup) or after it (hold); the level the edge took is
  read from Q's next periods against the model. Setup is the least tau at which the new level
  is taken, hold the least at which the old one still is (bisection of 12 steps over +-1 ns,
  0.49 ps; spec.yaml views.liberty.div23.constraint). A pass/fail criterion at the sampling
  instant, not a CLK->Q push-out: setup + hold is about one step wide.
  MC capacitance: the charge of MC's ramp / VDD. CLK capacitance: the lab-3 edge method with MC
  tied low and high, the greater. Leakage with CLK stopped, MC tied low and high: the greatest
  case per CLK level (MC high: the clock stopped after three counts one apart, one per state of
  the cycle by 3). The lowest frequency tried that divides, per modulus, in the comments.
- **fl_tap**: area only; `dont_touch`, `dont_use`, no pins.
- **Internal power**: an output event's energy from VDD, less C_load x VDD^2 on a rising output
  (spec.yaml `views.liberty.internal_power`). The kit splits the same energy otherwise between
  rise and fall (see the proof below); the energy of a full cycle is the same.

## The method on someone else's cell: the inv_1 proof

The characteriser runs on the kit's sg13g2_inv_1 from its SPICE netlist at tt, and each point is
compared with the kit's own Liberty as a ratio ours / kit, within the bands of spec.yaml
`views.proof` (their reasoning is there). `charz.proof` (2 workers) at commit 47984df;
tests/test_62_proof.py runs it again in CI:

| table | ours / kit | band | misses |
|---|---|---|---|
| cell_rise | 0.907 .. 1.014 | 0.85 .. 1.10 | 0 of 49 |
| cell_fall | 0.879 .. 1.045 | 0.85 .. 1.10 | 0 of 49 |
| rise_transition | 0.865 .. 1.060 | 0.85 .. 1.10 | 0 of 49 |
| fall_transition | 0.793 .. 1.091 | 0.85 .. 1.10 | 10 of 49 (UNMET.md) |
| pin capacitance | 1.022 .. 1.027 | 0.95 .. 1.05 | 0 |
| leakage | 0.934 .. 0.964 | 0.90 .. 1.10 | 0 |
| internal power | rise 1.29 .. 3.35, fall -0.94 .. 0.80 | none | not judged (UNMET.md) |

The ten fall_transition misses lie where the output edge is about as slow as the input edge;
each stays in the test as an xfail case naming its UNMET.md row.

## Independent checks of the Liberty

flindra/libcheck.py re-simulates one point of each entry type with benches of its own
(benches/chk_*.spice.j2) and ngspice's own `.measure` statements, sharing no code with the
characterisers (spec.yaml `views.crosscheck`):

- delay and transition within 5 % or 2 ps, whichever is larger, at the grid point where rise and
  fall differ most; there the rise - fall difference must also keep its sign and size within
  half of it, which catches a swapped rise/fall also in a cell whose rise and fall lie within 5 %
  of each other (fl_schm_inv_x1);
- the input edge the `timing_sense` names must move the output the other way (unateness);
- internal power (a clocked cell's over the whole clock period, as its characteriser defines
  it), pin capacitance and leakage (VDD's and the inputs' power) within 25 % (a factor of 2
  fails);
- min_pulse_width and min_period: the cell must not divide at 0.95 x the written value and must
  divide at 1.05 x (a min written for a max fails). fl_div23_x1: the cell is run with MC tied
  low (Q toggles) and tied high (by 3, judged against the cycle of its ff groups' next states):
  at 1.05 x every run must divide, at 0.95 x one must fail;
- fl_div23_x1's MC `setup_rising` and `hold_rising`, rise and fall, at the tables' first point:
  a run of its own (benches/chk_constraint.spice.j2, 4 ns clock) finds the edge that samples
  MC, and MC changing at the written value + margin must give the passing outcome (setup: the
  edge takes the new level; hold: it keeps the old) and at - margin must not; margin max(10 %,
  5 ps) (spec.yaml `views.crosscheck.constraint`, reasoning there). A value written at 2 x or
  0.5 x, rise and fall or setup and hold swapped, fail. MC's capacitance: the charge of its
  ramp / VDD with CLK low (benches/chk_pincap.spice.j2). Leakage of a clocked cell: each
  `when` against the greatest of the states it holds in (the characterisers' definition).

A damaged copy of our typ Liberty with one cell_rise halved (tests/damage/views/
lib_delay_halved.patch) fails it.

## Verilog

One model per cell; the specify delays are read from the typ Liberty at the datasheet's nominal
point (spec.yaml `views.nominal`: 18.6 ps input transition, 6.2 fF load) by interpolation as
STA does. `(A => Y)` for the Schmitt inverter, `(posedge CLK => (Q : ~Q))` for the divider;
fl_tap is an empty module. Icarus compiles each with `-gspecify`; a testbench shows the divider
model toggling Q the specify delay after each rising CLK edge (tests/test_65_verilog.py). The
lab-3 model compare runs the same file without `-gspecify`. fl_div23_x1: `(posedge CLK => (Q +:
S1))` and `$setuphold` of MC rising and falling from the MC tables at the nominal transitions;
Icarus (13.0) does not run timing checks, so under `__ICARUS__` the model makes the same check
in behavioural code, and a violation sets the state to x (the file says so, and what it does
with the negative hold limits: UNMET.md). Its bench shows it dividing by 2 and by 3 with the
specify delay, an MC change inside the window flagged and one outside not; the lab-4 model
compare (Icarus, no `-gspecify`) runs the same file.

## OpenSTA

views/sta/: a kit sg13g2_dfrbp_1 launching through fl_schm_inv_x1 into a second one,
fl_tspc_div2_x1 on a clock, and a third sg13g2_dfrbp_1 launching into fl_div23_x1's MC (the
prescaler on the same clock), with an SDC from spec.yaml `views.sta` (clock period, input
transition, load, derates). `sta` reads the kit's typ Liberty and ours; each arc of the reported
paths is recomputed from the Liberty tables at the reported slew and load, derate applied, and
must agree within 1 ps; the min period of both dividers' CLK is their Liberty min_period. On
the MC path, max (setup) and min (hold), the report's library setup / hold time must equal
fl_div23_x1's MC `setup_rising` / `hold_rising` table of the reported MC edge (rise_constraint
for MC rising, fall_constraint for falling) at the reported MC slew and the clock's slew, within
1 ps, and the required time and slack must follow from it (tests/test_66_sta.py). OpenSTA
3.1.0 applies the SDC's early / late derate to the cell arcs but not to the setup / hold time
(read from its report on the committed typ Liberty: setup 0.0855 ns with MC rising, hold
-0.0506 ns with MC falling, the plain table values; flindra/sta.py's docstring has the run). OpenSTA warned (`next_state
references unknown port IQN2`) while fl_div23_x1's first ff group named the second's variable;
its next state now names the pin Q (= IQN2), and the test that no warning comes stands.

## Abutment and the kit's cells

- flindra/abut.py builds an array of the central cells (spec.yaml `views.central`: fl_tap and
  fl_schm_inv_x1 of one row, fl_tspc_div2_x1 of two, fl_div23_x1 of four) as a placer puts them
  on the FlindraSlice site: rows alternately R0 and MX, a cell of n rows on n site rows whose
  orientations are its own rows' (a cell of two or four rows, VSS at both ends, starts on an R0
  row, placed R0 or MX). It holds every ordered pair side by side in each row orientation a
  placer can give them and every pair one above the other across a rail of one net; the kit DRC
  (main and extra rules, density off) must report zero markers, and the placements read back
  from its GDS must sit on rows of their own orientations (tests/test_67_abut.py). `python -m
  flindra.abut array RUN_DIR` at commit 3f752b4: 37 x 10 slices, 0 markers in 862 rules (the
  same at 5409257 with the changes of 9972876 uncommitted). A copy with one fl_div23_x1 placed
  one row up (made in the test, every site still filled once) fails the placement check and
  the kit DRC (that test's `_row_off_copy` of the array above, run with flindra.drc.run at
  commit 3f752b4: 21 markers, NW.a 8, NW.d 9, pSD.b 2, pSD.d 2).
- No cell equals a kit cell: a KLayout XOR of Activ, GatPoly and Metal1 between each central cell
  (spec.yaml `views.central`, fl_div23_x1 included) and every kit cell of its size (4.32 x 3.78:
  sg13g2_and4_2, dlygate4sd3_1, einvn_2, nor3_2, or4_2), in R0, MX, MY and R180, finds a
  difference in each pair; no kit cell is 4.32 x 7.56 or 4.32 x 15.12, so each row of
  fl_tspc_div2_x1 and fl_div23_x1 is compared with the 4.32 x 3.78 kit cells
  (tests/test_68_xor.py).

## Damaged copies

Each a patch whose first lines say it is a deliberate test bug and name the check that must
catch it: a LEF pin moved off its Metal1 shape (LEF against GDS, tests/test_60_lef.py); a
Liberty delay halved (the independent arc check, tests/test_64_libcheck.py); a contact spacing
cut below Cnt.b (DRC), the only contact of a node removed (LVS), fl_tspc_div2_x1 with its X wire
cut (LVS and BEHAVIOUR) (tests/test_69_damaged_cells.py).
