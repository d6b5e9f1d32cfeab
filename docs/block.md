# The routed block

`make block` (`python -m flindra.block RUN_DIR`) builds the block of the field's check: the
central cells placed on the FlindraSlice site and routed by OpenROAD, OpenSTA reading our
Liberty on the routed netlist, our cells' GDS merged into the routed layout, and the kit's DRC
and LVS on the result. `tests/test_71_block.py` runs it in CI. The values are spec.yaml
`block`; the sources are `block/fl_block.v` (netlist), `block/fl_block.sdc` and
`block/place_route.tcl` (the OpenROAD script); `flindra/block.py` runs the steps.

## Steps

1. **Floorplan.** A core of 7 sites by 8 rows (`block.core`); rows alternate R0 and MX from the
   bottom, so a row pair shares a VDD rail and one NWell across the whole row. Tracks: Metal2
   and Metal4 on the template's x grid, offset half a pitch, so the pass-through tracks of every
   slice lie on routing tracks (the router sees them as the LEFs' Metal2 obstructions).
2. **Placement.** The slices of an even number of rows (`fl_tspc_div2_x1`, two rows;
   `fl_div23_x1`, four) are placed by the script (`block.fixed`) on rows whose bottom rail is
   VSS. OpenROAD's detailed placement does not know a slice's rail pattern: in a first run it
   put `fl_tspc_div2_x1` on an MX row, whose bottom rail is VDD, and the slice's VSS rails then
   lay on the block's VDD (the kit LVS of that run did not match). `tapcell` puts `fl_tap`
   slices every 15 um of each row; global and detailed placement place `fl_schm_inv_x1`; every
   site left empty is filled with `fl_tap` (`fl_fill` is not drawn, UNMET.md), which keeps each
   row's NWell and substrate tied.
3. **Power.** Metal1 rails on every row edge (followpins), extended to a Metal3/Metal2 ring
   around the core and joined to it by Via1 at the row ends. No stripe crosses the slices:
   their pass-through tracks would meet it.
4. **Routing.** Signals on Metal2 to Metal4; the router's own DRC count must end at 0.
5. **Rails.** Each slice stands on a row whose bottom rail is its own (`block.rail_problems`).
6. **STA.** OpenSTA reads our Liberty of each corner (tt, ss), the routed netlist and the SDC
   (a 1 GHz clock on `clk_in`, `block.sdc`); the worst setup and hold slack must be at least 0.
   A warning of OpenSTA (a port the SDC names that the netlist lacks, say), a count of clocks
   other than one, or a worst slack at OpenSTA's infinity (nothing timed) is an error.
   **A second method holds the figures**: `flindra/tables_sta.py` reads the same Liberty files
   with liberty-parser and walks their tables over the same routed netlist and SDC in Python,
   as the block's OpenSTA run has them (an ideal clock with slew 0, input ports at their delay
   with slew 0, no load on the output ports, each net loaded by its input pins' rise / fall
   capacitance, no parasitics, no derates; arrivals and slews per edge, the latest and greatest
   for setup, the earliest and least for hold; tables looked up bilinearly, linear past their
   index ends). Each corner's worst setup and hold slack of the two methods must agree within
   `block.sta_agree_ns` (1e-4 ns; on the committed block they differ by under 1e-6 ns), or the
   step cannot decide (an error). A timing type, SDC line or clock wiring the second method
   does not know is an error too, never a pass. `tests/test_72_block_sta.py` holds it: the two
   damages of the STA step of the case c-block-sta-figures (every corner reading the tt
   Liberty; setup and hold read from each other's command) fail; the second method gives the
   case's figures on the Liberty of commit 3bc1cc7 (`tests/fixtures/block_sta/`); OpenSTA and
   the second method agree on netlists wired four other ways, each with its instances in both
   orders.
7. **Merge.** KLayout's DEF reader with the kit's layer map puts our cells' GDS (from their
   generators) in for the LEF macros.
8. **DRC.** The kit's `run_drc.py`, main and extra rules, no density (`flindra/drc.py`): zero
   markers. Where KLayout crashes with a signal and writes no report, the same run is made once
   more (seen once on this block, not on a second run of the same file; a second crash is an
   error).
9. **LVS.** The kit's `run_lvs.py` on a flat copy of the merged block, the cells' own text
   labels dropped (the kit's device labels kept), the block's pin names on its pins and VDD /
   VSS on one tap slice's rails; against a netlist built from `block/fl_block.v` and the hand
   CDLs as committed, flattened so that every slice's NWell islands are the block's: a taller
   slice's inner island (`VPB_1` of `fl_div23_x1`) joins the row pair's NWell across the row.
   The fl_tap slices come from the DEF (the flow inserted them); they have no signal pins.
10. **Every pin wired.** The netlist wires every signal pin of every instance (the prescaler's
    `Q` drives the Schmitt inverter's `A`, the case c-block-open-pins); a pin left open fails
    the block (`block.open_pin_problems`).

## Pin access

Up to commit 41fd7a3 two pins were out of the router's reach and the block left them open: `A`
of `fl_schm_inv_x1` and `Q` of `fl_div23_x1` lay under the D pass-through track (x 2.06..2.26
um) of their slices, where a Via1's Metal2 pad cannot keep M2.b from the track, and OpenROAD
stopped with "No access point" for each. Each pin now reaches a free Metal2 track: the Schmitt
inverter's A contact and pad sit on the track at x 1.20 um (a poly bar under the Y line joins
them to the gates), and the prescaler's Q line has a Metal1 stub to the track at x 2.64 um.
`lef.via_site` looks for such a place on every signal pin of a LEF (the cut on a track the slice
leaves free, the Via1's Metal1 touching the pin and M1.b from the Metal1 of other nets), and the
LEF check fails a pin without one (`tests/test_60_lef.py`, with the LEFs of 3bc1cc7 as planted
inputs). A lab grade does not check pin access (the labs' template items do not name it): a
student's slice may place its pins anywhere on Metal1.

## What the block does not do

- The taller slices are placed by the script, not by the flow's placer (step 2).
- Density is not run (the capstone's full run, UNMET.md); no SPEF is read by the STA (no
  parasitics of the routes).

## Planted cases

`tests/damage/block/`: the Q pin of `fl_tspc_div2_x1`'s LEF moved off its shape (the block
then fails LVS, and DRC with an M1.d marker where the router's via lands); the two-row slice
fixed on an MX row (the rail check and LVS fail); the Schmitt inverter's A put back under the D
pass-through (the router stops). Two other wirings of every pin (the TSPC's Q into the Schmitt
input; the input `mc` through the Schmitt inverter into MC) are placed and routed as well.
Garbled inputs (a DEF cut short, no openroad, a Liberty cut short, a route log without its
count) are errors.
