# The Flindra slice template

A Flindra cell is a *slice*: a rectangle of fixed height and width that stacks with other
slices into a vertical *column*. The values live in `spec.yaml` (`template:`); every rule
named here is a value of `rules/sg13g2.yaml` and is cited by its name in the kit's layout rules
("SG13G2 Layout Rules", the section number the kit's DRC deck prints with it).

## Site

```
SITE FlindraSlice
  CLASS CORE ;
  SYMMETRY X ;
  SIZE 4.32 BY 3.78 ;
END FlindraSlice
```

`SYMMETRY X`: a slice may be placed R0 or mirrored about its horizontal centre line (MX); that
is how a column alternates.

The site is `views/flindra_site.lef`. Each cell's LEF, `cells/<cell>/<cell>.lef`, is written by
Magic's `lef write` from the cell's GDS (`flindra/lef.py`): one macro of this site, SIZE the
prBoundary. Its pins are the pins of `spec.yaml cells.<cell>.pins` without the bodies VPB and VNB,
each with all the Metal1 of the net its label stands on: the signal pins INPUT or OUTPUT, VDD
(USE POWER) and VSS (USE GROUND) with their rails. Everything else is OBS: the rest of the
Metal1 and the Metal2 pass-throughs. The pass-throughs are OBS, not pins, because no device of
the slice connects to them: they carry the column's CLK, D and RST past the slice and join their
neighbours' by abutment, and as OBS a router keeps its own Metal2 off them. A two-row slice
(`fl_tspc_div2_x1`) has one pin VSS with a PORT for each of its two VSS rails; nothing in the
macro joins the two ports: they join outside the slice (a column's VSS spine, below).

A router reaches a pin with a Via1 from Metal2. The library's slices put every signal pin where
one fits: on a Metal2 track of the x grid that is not a pass-through (x = 0.24, 1.20, 1.68,
2.64, 3.12, 3.60 um; `layout.access_tracks`), a Via1's Metal1 touching the pin and keeping M1.b
from the Metal1 of other nets. The LEF check holds it (`lef.via_site`); the routed block
(docs/block.md) wires every pin. A pin under a pass-through track has no such place (the Via1's
Metal2 pad cannot keep M2.b from the track). The lab grades do not check it.

## The frame (R0, origin at the bottom-left corner)

| item | value | why |
| --- | --- | --- |
| height | 3.78 um | the kit's row height (its core site is 0.48 by 3.78), so a slice also sits in the kit's rows |
| width | 4.32 um (9 x 0.48) | a multiple of the Metal2 pitch 0.48; the widest slice, `fl_schm_inv_x1`, needs 4.315 um (below) |
| rails | Metal1, 0.44 um wide, centred on the edges: VSS at y = 0, VDD at y = 3.78 (MX swaps them) | as the kit's cells; half of each rail lies outside the slice and is shared with the neighbour |
| NWell | x 0..4.32, y 1.70..3.78 | one rectangle, up to the VDD edge, so the NWells of two slices that share a VDD rail merge |
| pSD | x 0..4.32, y 1.70..3.60 (logic slices) | over the PMOS half; the top as in the kit's cells |
| pass-throughs | Metal2, 0.20 um wide (M2.a), y 0..3.78, centre lines x CLK 0.72, D 2.16, RST 4.08 | on the 0.48 grid offset by half a pitch (0.24 + k x 0.48), M2.b apart, so a column carries three vertical signals through every slice |
| boundary | prBoundary 0..4.32 x 0..3.78 | |

Rules of the frame:

- A slice draws with Activ, GatPoly, Cont and Metal1 only, plus the frame's NWell, pSD and
  Metal2 pass-throughs: no other Metal2 and no Via1, so nothing in a slice can touch a
  pass-through.
- Everything lies in x 0..4.32; only the rails reach beyond the bottom and top edges
  (to -0.22 and 4.00). Every coordinate is an integer number of 0.001 um database units and a
  multiple of the kit's 5 nm grid.
- Pins: a Metal1 text label (Metal1 text purpose) on Metal1 drawing for each signal and supply
  pin of `spec.yaml cells.<cell>.pins`, each pin on a net of its own; the bodies VPB (NWell) and
  VNB (substrate) have no label.
- Supply labels stand on their own rails: every VSS label inside the VSS rail's box (R0: x
  0..4.32, y -0.22..0.22) and every VDD label inside the VDD rail's box (y 3.56..4.00). A supply
  label elsewhere, even on a wire joined to its rail, does not fit: a placer and the column
  find the supplies on the rails.
- Side margins (below): Activ, GatPoly, Cont and Metal1 (other than the rails) keep half of
  their space rule from the left and right edges.

### Why these NWell and pSD edges

The edges are the same in every logic slice, so they are fixed by the slice with the tallest
devices, `fl_schm_inv_x1` (NMOS 0.64 um, PMOS 1.28 um, one finger each):

- NMOS Activ: 0.38..1.02 um (its lowest contact's Metal1 M1.b above the VSS rail).
- PMOS Activ: its top is held down by pSD.i (pSD encloses a PFET gate by 0.30 um,
  section 5.10): top = psd_top - 0.30 = 3.30, bottom = 3.30 - 1.28 = 2.02.
- NWell bottom: NW.c (NWell encloses P+ Activ by 0.31, section 5.1) gives at most
  2.02 - 0.31 = 1.71; NW.d (NWell 0.31 from N+ Activ) gives at least 1.02 + 0.31 = 1.33.
  1.70 is the nearest to the kit's own 1.75 that fits, so a slice next to a kit cell leaves a
  0.05 um step in the NWell edge, not a gap.
- pSD bottom: pSD.i gives at most 2.02 - 0.30 = 1.72; pSD.j (pSD 0.30 from an NFET gate)
  gives at least 1.32. It equals the NWell edge, 1.70.
- pSD top 3.60: the kit's value. A kit cell has an N+ tie strip under its VDD rail from 3.63;
  a pSD edge at 3.60 keeps pSD.d1 (0.03) from it when a slice abuts a kit cell. It also leaves
  2 x 0.18 = 0.36 um (over pSD.b, 0.31) between the pSD of two slices sharing a VDD rail.

### Why 4.32 um

`fl_schm_inv_x1` places, left to right, the Mp0 island, the shared Mn/Mn1/Mp1/Mp island and the
Mn0 island (the cell's script draws the floor plan). Its Activ spans 3.90 um; the leftmost
island is P+ Activ and must stay NW.c = 0.31 um inside the NWell's edge at x = 0; the rightmost
is N+ Activ and keeps half of Act.b (0.105 um) from the right edge, so that a neighbour in a row
keeps Act.b. 0.31 + 3.90 + 0.105 = 4.315 um, the next multiple of 0.48 is 4.32 um. The script
derives all of this from rule values and refuses to draw if the slice is too narrow.

## Taller slices

A cell that does not fit one slice is a *taller slice*: k rows of the slice height (spec.yaml
`cells.<cell>.rows`), the same width, one placement boundary of 4.32 x (k x 3.78) um. Row 0 is
drawn as a one-row slice in R0; row 1 is mirrored above it (MX), row 2 as row 0, and so on, so
the rails alternate VSS, VDD, VSS, ... up the slice and neighbouring rows share a rail. Each row
has the frame's NWell and pSD edges in its own orientation; the Metal2 pass-throughs run over the
full height at their tracks; every row edge carries a 0.44 um Metal1 rail, and only the bottom
and top rails reach half outside the slice. `flindra/layout.py` draws a row in its own frame
(`Slice.row(j)`), and the template check holds the edges row by row.

`fl_tspc_div2_x1` is two rows (VSS, VDD, VSS). In one row of 4.32 um its nets cross: with
Metal1 as the only wiring layer inside a slice (no Metal2, no Via1), the drain lines of QB and Y
each span the row's wiring channel and each must reach the other's side; no one-row floor plan
was found in the time given to it (not a proof that none exists). Two rows give three poly
lines that cross under the middle rail (QB, CLK, X) and a channel per row.

How two rows change the NWell islands:

- The NWells of rows 0 and 1 meet across the middle VDD rail: one island (y 1.70..5.86 um),
  inside the slice and touching neither of its edges. No tap slice of a column can reach it,
  so **the slice ties it itself**: an N+ tie under the middle rail, one contact row high,
  between the two rows' pSD (their edges at 3.60 and 3.96 um leave pSD.d1 = 0.03 um on each
  side of the tie's Activ at 3.63..3.93 um), NW.e inside the NWell's side edge, contacted to
  the rail, with the kit's TEXT label "well" (ntap1 for the kit LVS, `RNTAP VDD VPB ntap1 ...` in
  the hand CDL). The template check holds it (item "NWell tie"); the column refuses an untied
  island inside a slice as the slice's fault (a miss). The kit LVS compares a tie's A and P
  within a relative 1e-6. The hand CDL's ntap1 line states the reference's drawn tie (the
  generator's `--tie-params`), and the sign-off LVS of the library (`python -m flindra lvs
  CELL`, `make lvs`) compares the hand CDL exactly as committed: a tie drawn at another size
  loses it. The template does not set a tie's size (its length follows the poly lines that
  cross the rail), so a **grade** sizes the hand CDL's ntap1 line as the student's slice draws
  its tie (`lvs.cdl_with_drawn_ties`, one line per N+ region in the labelled NWell) before each
  LVS run: in a grade the tie's size is taken from the layout and not checked; that the tie is
  there, between VDD and the island, is. A slice without a tie keeps the hand CDL's line and
  loses LVS in both.
- Its outer edges are VSS rails: the slice sits where a column's edge is VSS, in R0 or MX
  (both give VSS, VDD, VSS). The tap slices of the column tie the substrate and the islands of
  their own rows; the lab column is fl_tap MX, the slice R0, the slice MX, fl_tap R0 (the slice
  in both orientations, meeting itself across a VSS rail).
- The slice's two VSS rails are one net in a column (the column's VSS spine joins them). Where
  a check sees the slice alone (the pin-label check, the LVS of the slice with its labels, the
  Magic extraction), `layout.supply_spines` adds the same spine beside it first.
- The tap policy is unchanged: every NWell island of a column holds a tie; a slice that holds
  its own island's tie counts for it (`column.untapped_islands` reads where each slice's "well"
  labels lie, row by row). LU.a and LU.b hold as before: inside the island the farthest P+
  Activ is under 3 um from the tie, and the tap slices' P+ ties are within one slice height
  plus two rows of every N+ Activ of the column (7.56 + 3.78 um, under 20 um).

A slice of four rows (`fl_div23_x1`: VSS, VDD, VSS, VDD, VSS) holds **two** such islands, one
around each VDD rail, neither touching the slice's edges; it ties each with its own N+ tie and
"well" label. Its hand CDL says which devices stand in which island: the body pin VPB is the
island of its drawn rows 0-1, the other island an inner net (VPB_1) with its own `RNTAP` line,
the lines bottom-up. Each line states its island's drawn tie, compared as written in
the sign-off; in a grade `lvs.drawn_ties_by_island` measures the drawn ties island by island and
`lvs.cdl_with_drawn_ties` sizes each island's line(s) from them; `column.column_cdl` gives VPB
the column's island of the slice's drawn row 0 (placed MX, its top row) and refuses a slice whose
other islands reach another slice. Magic's extraction joins each tied island to VDD (the
extracted netlist has no VPB port), as the schematic netlist of the benches does
(`divider.schematic_netlist`).

## Side by side

The SITE lets a placer put slices side by side in rows, every slice of a row in the same
orientation. Two neighbours in a row then face each other across their shared side edge, each
drawn without knowing the other. So every slice keeps half of each layer's space rule from its
left and right edges (`spec.yaml template.side_margins`: the layer and the rule-table entry of
its space rule), rounded up to the 5 nm grid, and two neighbours keep the full rule:

| layer | space rule | side margin |
| --- | --- | --- |
| Activ | Act.b 0.21 um (section 5.5) | 0.105 um |
| GatPoly | Gat.b 0.18 um (section 5.8) | 0.09 um |
| Cont | Cnt.b 0.18 um (section 5.14) | 0.09 um |
| Metal1 (less the rails) | M1.b 0.18 um (section 5.16) | 0.09 um |

Rules between layers hold then too (GatPoly to Activ, Gat.d 0.07: 0.09 + 0.105; Cont on Activ to
GatPoly, Cnt.f 0.11: 0.09 + 0.09). The rails, the NWell and the pSD run to the side edges by the
template and join their neighbours'. What the margins do not cover (a wide Metal1 line near an
edge wants M1.e, 0.22 um, from its neighbour) is left to the DRC of the lab block (below), which
puts the slice beside other slices in R0 and MX rows. The template check holds the margins
(`flindra/template.py`, items "<layer> side margins").

## Columns

`flindra/column.py` stacks slices bottom-up at the slice height. Orientations must alternate
(R0, MX, R0, ... or MX, R0, ...): then every pair of neighbours shares a rail of the same net
(VDD against VDD, VSS against VSS), and `column.py` refuses any other order (R0 over R0 would
put a VDD rail on a VSS rail).

- The NWells of two neighbours merge only across a shared VDD rail. Across a VSS rail they stay
  2 x 1.70 = 3.40 um apart (over NW.b1, 1.8 um, section 5.1). So an NWell *island* is two slices
  (one at a column end may be a single slice).
- The substrate is one body under the whole column (the kit's LVS joins all PWell of a layout
  into one substrate net).
- The rails of one net are separate Metal1 stripes. The column adds two Metal1 *power spines*
  beside the slices, VSS on the left and VDD on the right, each as wide as a rail and M1.e
  (0.22 um, wide-metal space, section 5.16) clear of the slice edges, with a stub to each of its
  rails. They make VDD and VSS one net each, as the column's CDL has them.
- The flat copy for LVS keeps the kit's device labels ("well", "sub!") and replaces the slices'
  own labels by column labels: VDD and VSS on every rail, CLK/D/RST on the pass-throughs, and
  each slice's signal pins as NAME_i (i = slice position, 0 at the bottom).

### Blocks: slices side by side

`column.build_block` places columns side by side, column k at x = k x 4.32 um. Every row has one
orientation across all its columns and the rows alternate as in a column, so a row's rails run
unbroken across the block and join slice to slice. The NWell of a row runs across all its
slices too, so a block's NWell island is a pair of rows sharing a VDD rail, across all columns
(or one row at an end), and the tap policy becomes: every island holds at least one tap slice, in
any column. The power spines stand outside the block (VSS left of column 0, VDD right of the last
column, each M1.e clear).

The grader's DRC runs on the lab block (`lab_block_cells`): columns C1, C1, C2 with C1 = T R0,
S MX, S R0, T MX (the lab column) and C2 = S R0, T MX, T R0, S MX, so the rows are T|T|S (R0),
S|S|T (MX), S|S|T (R0), T|T|S (MX): the slice stands beside itself, left and right of a tap, and
a tap beside a tap, each in R0 and in MX, and the outer columns keep the lone-column edges. LVS
runs on the single lab column and on the slice alone; a block has no flat copy or CDL.

For a slice of two rows the lab block is four columns C1, C1, CT, C1 with C1 = T MX, S R0, S MX,
T R0 (its lab column) and CT six tap slices (MX, R0, ...): rows T|T|T|T, then four rows of
S|S|T|S, then T|T|T|T, so the slice stands beside itself, left and right of a tap slice and at
both outer edges, placed R0 and MX, and its inner NWell islands meet the taps of column 2.

## Tap policy and N

The slices are tapless: their NWell (PMOS body, VPB) and substrate (NMOS body, VNB) are tied
only by a tap slice, `fl_tap`, which has an N+ tie in the NWell under VDD (the kit's LVS device
`ntap1`, VDD to the NWell island) and a P+ tie in the substrate over VSS (`ptap1`, VSS to the
substrate).

**Policy: every NWell island of a column holds one tap slice. With alternating orientations an
island is the two slices that share a VDD rail, so N = 2: one tap slice in every pair of
slices that share a VDD rail.** `spec.yaml template.tap_every` is this N. `column.py` refuses a
column with an untied island; the kit's DRC flags it too (LU.a), and the LVS of a column shows
one `ntap1` per island (and the `ptap1`s, which the kit's LVS merges into one device when they
are in parallel).

Why N is 2 and not more:

- The islands: an NWell island without a tie is a floating PMOS body, whatever the latch-up
  distance. Islands are two slices, so there must be a tap in every two slices, in the right
  place: in each pair sharing a VDD rail (T S S T and S T T S are fine, S S T T is not).
- Latch-up (section 7.2): LU.a asks every P+ Activ in an NWell to be within 20 um of an NWell
  tie, measured inside the NWell; LU.b every N+ Activ in the substrate within 20 um of a
  substrate tie. 20 um is 5.3 slice heights, so latch-up alone would allow a tap slice in every
  5 slices of a continuous well. Inside a two-slice island with its tap, the farthest P+ Activ is
  2.0 um from the N+ tie, and with one tap in every island the farthest N+ Activ of any slice
  is less than 6.7 um from a P+ tie (a slice at the far end of its island from the tap): both
  far inside 20 um. So the islands bind N, and LU.a/LU.b bound it
  only if a future template let the NWell run on across slices.

## The tap slice

`fl_tap` uses the frame without the pSD over the NWell half (its N+ tie lies there). The N+ tie
is one contact row high (Cnt.a + 2 Cnt.c = 0.30 um) and NW.e (0.24 um) inside the NWell's
edges; the P+ tie mirrors it 0.24 um above the VSS edge, with its own pSD (pSD.c1). The kit's
LVS recognises them by the NWell holding a TEXT label "well" (`ntap1`) and by a Substrate
marker over the P+ tie holding a TEXT label "sub!" (`ptap1`).

The CDL form the kit's LVS reads (its reader turns an `R` element whose model contains "tap" and
which has two nets into a tap device with terminals TIE, WELL and parameters A, P):

```
RNTAP VDD VPB ntap1 A=1.152p P=8.28u
RPTAP VSS VNB ptap1 A=1.152p P=8.28u
```

TIE first, then WELL. A is the tie's Activ area in m2 (`p` = um2), P its perimeter in m
(`u` = um); they are compared with a relative tolerance of 1e-6, so they must be exact
(`python cells/fl_tap/fl_tap.py --tie-params` prints them). Values in um without the scale
(A=1.152) do not match.

## What each LVS run sees

- The column's flat copy carries column labels, not the slices' own: it sees the slices abutted,
  the rails joined and each island tied, but not where a slice put its pin labels. The slice's
  labels are judged by a second run, the kit LVS of the slice alone (`flindra/lvs.py`
  `slice_for_lvs`): the slice flattened under a wrapper cell, every label as drawn, against a
  wrapper subckt whose ports are the cell's pins without the bodies and whose instance of the
  hand CDL puts VPB and VNB on internal nets (a slice has no taps, so its bodies carry no
  label). The kit deck compares in strict port mode: each port's net must carry a label of the
  port's name, so a supply label moved onto an inner net, two pin labels on one net or the A and
  Y labels exchanged lose LVS, and the reason names the port.

## What the kit's LVS does not see

- The pass-throughs. In a column they connect no device, so their nets are floating and the
  kit's LVS purges them on both sides: a pass-through moved 0.48 um off its track in one slice
  (so it no longer joins its neighbours), cut, or joined to another still gives "Netlists match"
  and a clean DRC. `column.passthrough_problems()` checks them geometrically (one Metal2 piece
  per track over the whole column), and so does the template check of a slice.
- The tap policy. The column's CDL is made from the same slice list as the layout, so an
  untied island is untied on both sides and LVS matches; the policy is enforced by `column.py`
  and by the DRC (LU.a).
