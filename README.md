# readout-padring

I/O pad cells for IHP SG13G2 made for the periphery of a detector read-out
ASIC in a high-radiation beam area. Every cell abuts the kit's `sg13g2_io`
cells in one ring, shares their rails, and keeps the kit's pin names. The
output driver is split into two copies of the pre-driver, each driving one
gate stripe of every driver finger, and every pad-connected transistor sits
in a double guard ring.

The cells are generated in Python on PDKMaster with c4m-pdk-ihpsg13g2, with
the small logic from c4m-flexcell and `klayout.db` for the layers PDKMaster
does not define (the cell boundary and the DigiBnd and DigiSub markers).

## 1 Commands

The library is built and tested with two commands.

| command | does |
|---|---|
| `make` | sets up `.venv` on `/usr/bin/python3.11` with the pinned packages of `requirements.txt`, then builds every cell into `build/` (GDS, CDL, LEF) |
| `make test` | sets up and builds as above, runs the pytest tests, then the whole sign-off, `signoff run signoff/padring.toml`, then the tests of `tests/figures`, which compare the sign-off's bench figures with second simulations and plant faults in copies of its extracted netlist |

`make upset-range CORNER=ss` runs the upset study's single-node strikes up
to 10 pC at one corner, outside CI (section 6).

`make views` copies the rebuilt CDL and LEF over the committed ones in
`cells/` and `lef/` after a change of the generator. `.ci/run` installs what
it needs, calls `make test` and prints `signoff/pending`.

## 2 Tools

The project needs these tools on the machine, besides the Python packages it
installs itself.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC in the kit's deck, LVS and extraction with Magic and netgen, LEF, committed views, specification rows and planted faults |
| ngspice 45 | sizing, schematic and review benches and, through `signoff`, every bench of the extracted cells, all through one runner (`padring/spice/runner.py`) |
| KLayout, Magic, netgen | called by `signoff`; the kit's KLayout deck also runs in `tests/checks/test_ringprobe.py` |
| OpenROAD | the ring example of section 4 and its test |
| the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | frame (the kit's I/O LEF), models, rule values, comparisons |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A run
that ends `SIGNOFF OPEN` has failed only on items of `signoff/pending`, the
list of what is not built or not met yet, and is not signed off.

## 3 Cells

The table below gives the cells built so far.

| cell | size (um) | contents |
|---|---|---|
| `rhio_filler_1`, `_2`, `_5`, `_10` | N x 180 | rails on Metal3 to TopMetal2 and every NWell and pSD band that crosses the edges of the kit's fillers, read from the kit's GDS at build time (`padring/kit/measured.py`): the iovdd NWell band with ntap strips and the iovss pSD bands with ptap strips on the ring side, one strip in the middle of each Metal1 tie strip of the kit's fillers, and under the core rails two NWell bands with an ntap strip each and one pSD band; each NWell band is on the supply that the kit's cells tie it to (iovdd for the ring-side band and the lower core-side band, vdd for the upper one), and the 5 and 10 um fillers tie every strip to a Metal3 rail of that supply |
| `rhio_inout_16ma` | 80 x 180 | the whole circuit of the bidirectional cell: split output driver (8 NMOS and 8 PMOS fingers, each in its double guard ring, pad-side drains drawn as the kit draws them), pre-driver of copies A and B (level shifters, power-down control, override gates, buffers), receiver (rppd, a gate-grounded NMOS clamp to iovss and a p+ diode to iovdd, Schmitt trigger, down-shift inverter), core-side decode and `p2c` buffer on the vss island, the kit's edge bands (the core-side ones as tied stubs inside the keep-out); `c2p`, `c2p_en` and `p2c` on Metal2 with a Metal3 shape at the top edge, as the kit's cells have them |

The layout of `rhio_inout_16ma` is placed in bands from the pad upward,
as the table below gives them (y in um).

| y | contents |
|---|---|
| 0 to 3 | pad strip, Metal2 to TopMetal2 |
| 4 to 20 | NMOS driver at the right; Schmitt trigger, clamp diodes and rppd above it (24 to 52) |
| 61 to 65 | Metal3 bus joining the PMOS drains to the pad |
| 66 to 84 | PMOS driver at the left, its four gate lines on Metal2 at its right |
| 95 to 130 | pre-driver gate matrix of both copies: PMOS band, routing channel, NMOS band |
| 117 to 129 | down-shift inverter on vdd, right of the matrix |
| 131 to 140 | power-down pull-ups and MOS capacitors |
| 150 to 164 | core-side decode and `p2c` buffer (c4m-flexcell) on the DigiBnd/DigiSub island |

The ring-side gates are plain thick-oxide devices with the sizes of the
c4m-flexcell thick-oxide gates, drawn in one gate matrix so that every
ring-side net routes in one channel (`padring/layout/matrix.py`). The device
sizes come from `sizing/rhio_inout_16ma.toml`.
`tests/bench/test_sizing_benches.py` compares every device of the committed
CDL (type, W, L and terminals), copy by copy, with the schematic benches
`benches/predriver_schematic.sp` and `benches/receiver_schematic.sp`, both
ways. `tests/bench/test_schematic.py` runs both benches at tt and ss
(`python -m padring.bench.schematic` runs them alone), with the limits of
the specification's rows where a row exists (truth table, delay, power-down
current, trip points) and the design limits of `padring/bench/schematic.py`
elsewhere. At tt the schematic may take only 79 % of each delay row, leaving
the rest for the layout's wiring. `tests/bench/test_finger.py` runs the
finger deck `benches/sizing_finger.sp` at the drawn `[driver]` widths at ss
and requires each finger to carry its share of the IOL and IOH rows at VOL
0.4 V and VOH vddio - 0.4 V.

The generator measures the Activ of every PU and PD device and gate cell of
both pre-driver copies on the finished layout and stops when a diffusion of
copy A lies closer to one of copy B on the same function than the
pair-spacing row (10 um, `padring/checks/spacing.py`). On the build of commit
`fdc9b40` the nearest pairs are 20.85 um (PU) and 21.68 um (PD) in the gate
matrix, and 55.01 um (PU) and 10.21 um (PD) among the core-side gates, and
`tests/checks/test_spacing.py` holds these figures.

Apart from the edge bands and the ties of the core-side stubs described
below, the generator places every device inside a keep-out of 2.42 um from
the left and right edges (the kit's NWell overhang of 0.62 um plus NW.b1).
Measured with KLayout on the build of commit `3df166e`, every other
diffusion and Metal1 shape keeps at least 2.52 um from those edges and
GatPoly 4.0 um, while the wells around the devices reach closer: the
pre-driver matrix NWell to x 2.32 um (y 94.8 to 108 um, where the kit's
cells draw no NWell at the edge) and the PMOS driver's outer pSD to 2.34 um.
The kit's deck in the ring probe decides every seam. The substrate island
fills the height of the kit's core-side bands, so the cell continues them
only into that keep-out, as stubs that end one NWell space short of the
island. Each NWell stub carries a tie on its supply, taken to a Metal3 rail
inside the keep-out (the iovdd stub on a Metal2 strap down to y 118 um), so
that a kit band or a narrow filler's band beside the cell is tied at its
edge. The rails of each metal are separate pieces, as in the kit's fillers,
and the ring above joins them (`joined` in `signoff/padring.toml`).

The fillers' pSD band under the core rails carries no ptap. Magic joins
every ptap on the common substrate into one net, so a vss tap there would
join vss to iovss in extraction.

`tests/kit/test_edges.py` holds the edges of every filler and of the
bidirectional cell to the bands of the kit's fillers.
`tests/checks/test_ringprobe.py` abuts every cell between kit I/O cells of
other kinds, each filler between `sg13g2_IOPadIOVss` and `sg13g2_Filler200`
and between two `sg13g2_Filler200`, and the library cells to each other
(`padring/checks/ringprobe.py`). It runs the kit's KLayout deck on the row
with density and the extra rules left out, because density needs a filled
chip, and it requires NW.b1 errors from fillers built with the planted fault
`tests/faults/filler_core_bands.patch` (core-side bands left out). The deck
runs table by table (`run_drc.py --table`), because with `--mp` the kit's
runner deletes each table's report after merging them, and logs a crashed
table without failing. The probe fails when a table's report is missing,
when a table's log holds a Python traceback or "generated an exception", and
when a table's exit code disagrees with its report. A copy of the deck with
`tests/faults/drc_table_crash.patch` (the Metal1 table raises) must fail it
on a row that holds an M1.b error. No count bounds a KLayout run, so a hung
table would stop the probe without a verdict. It also traces the row's
supply nets through metal, vias, contacts and NWell ties
(`padring/checks/nets.py`) and counts every pair of supplies on one net as a
violation. Fillers built with `tests/faults/core_bands_on_vdd.patch` (the
lower core-side band put on vdd) must show iovdd and vdd on one net. The
sign-off's abutment check covers row cells only, and the ring block of
build-order step 6 will cover a whole ring.

The LEF of every cell obstructs Metal1, Metal2, Via1 and Via2 over the
whole cell and Metal3 to TopMetal2 from the bottom edge up to the highest
rail of that metal, all minus the pins and never past the boundary, as the
kit's pad cells and fillers do. `tests/checks/test_lefcompare.py` compares each
LEF with the kit's cell of the same kind (`sg13g2_IOPadInOut16mA`, or the
kit filler of the same width) and fails on a different class, size, site,
pin, pin direction, use, layer or shape, on a layer left more open than the
kit's, and on a layer obstructed where the kit's cell is open from its top
edge. The fillers' TopMetal2 is obstructed from the bottom edge, where the
kit's fillers leave the first 8.5 um open.

The sign-off's `original` check compares only cells with devices and only
against the kit's standard cells. `padring/checks/original.py` compares
every built cell with every cell of the kit's I/O library on Activ, GatPoly
and Metal1 under all eight orientations, aligned by each corner of the box
around those layers and, where both cells have one, of the cell boundary. It
reports the nearest kit cell and the fraction of the three layers' area that
differs from it (XOR area over union area), and a cell under 0.15 fails as a
near copy. Run on the kit's I/O GDS itself, the check finds the kit's pad
variants 0.015 to 0.06 apart and unrelated kit cells 0.34 or more. The
fraction weighs shapes by area, so a copy that drops one large plate (27 %
of `sg13g2_IOPadIn`) would pass. `tests/checks/test_product.py` runs the
check on every built cell.

The benches of `rhio_inout_16ma` (truth with the `p2c` read-back,
power-down, drive, swing, toggle, delay, pad capacitance, receiver and
leakage) run inside the sign-off on the netlist that `signoff extract`
writes, at tt and ss, each as a `[[bench]]` command
(`python -m padring.bench NAME`). The decks are in `benches/`, the code
that drives ngspice and reads its output in `padring/spice/` and
`padring/bench/`. `doc/datasheet.rst` gives the figures beside the kit's
cell and the conditions of each bench. The gate lines and the outputs of
the four level shifters carry net labels on their metal, so that the
extracted netlist names them. The truth bench probes the gate lines, and
the power-down bench starts the level shifters in a set state through
initial conditions on their outputs. The sign-off's faults check plants
`tests/faults/oe_dout_swap.patch` (OE and Dout swapped) and requires the
truth row to fail. `tests/figures/test_netlist_faults.py` plants five
faults of the Schmitt trigger and the power-down control, each described in
a `tests/faults/netlist_*.txt` file, in copies of the extracted netlist and
requires each to fail its row, the hysteresis, loopback or settled
power-down figure past its limit, or the receiver bench stopped without a
figure. A net without a label is found there from the labelled nets around
it, never by Magic's name for it.

The receiver clamps `rx_in` to iovss with a gate-grounded thick-oxide
NMOS, not with the kit's `dantenna`, because that model's transit time and
soft reverse breakdown together collapse ngspice's time step on the fast
edges that a driven pad puts on `rx_in` (`doc/design_review.rst`, finding
G1).

## 4 Use in an OpenROAD pad ring

The cells are placed with OpenROAD's pad commands as the platform's
`pad.tcl` of OpenROAD-flow-scripts places the kit's cells, with three
differences.

1. The kit's `sg13g2_io.lef` must be read before the library's LEFs,
   because they name the kit's site `sg13g2_ioSite`. Read the other way
   round, OpenROAD warns ODB-0186 and carries on.
2. `place_io_fill` can take the library's fillers (`rhio_filler_10`,
   `rhio_filler_5`, `rhio_filler_2`, `rhio_filler_1`) beside the kit's
   cells.
3. `place_bondpad` matches its pattern against instance names through
   `get_cells`, so the platform's `sg13g2_IOPad*` finds nothing when the
   instances are named otherwise, and never finds `rhio_inout_16ma`. The
   pads are selected by master instead and passed by name:
   `get_cells -filter "ref_name =~ sg13g2_IOPad* || ref_name =~ rhio_inout_*" *`.

`examples/ring/ring.tcl` is a small example. It places a south side of
`sg13g2_IOPadIOVdd`, `rhio_inout_16ma`, `sg13g2_IOPadInOut16mA`, a second
`rhio_inout_16ma` and `sg13g2_IOPadIOVss` with the library's fillers in the
gaps, the kit's corners and fillers on the other sides, then runs
`connect_by_abutment` and `place_bondpad`, and prints how many cells each
supply net joins and the bond pads of every pad. It is run from the
project's root with `openroad -exit -no_init examples/ring/ring.tcl`, and
`tests/test_ring_example.py` runs it in `make test` and requires every
supply net to join all 70 cells of the ring and every `rhio_inout_16ma` to
get one bond pad.

## 5 Layout

The generator is the package `padring/`, in the folders of the table below.
A cell's generator and its inputs are found from `padring/build.py`, whose
table `CELLS` names each family's sizing file, LEF class, specification
builder and generator.

| folder | contents |
|---|---|
| `padring/kit/` | the kit's inputs: frame reader of the kit's I/O LEF (`frame.py`), rule table (`rules.py`), bands, tie strips and overhang measured from the kit's GDS (`measured.py`), and the one table of GDS layer numbers (`layers.py`) |
| `padring/layout/` | drawing helpers: canvas (`canvas.py`), MOS row, gate matrix, routing channel, guard ring, and the pad frame's rails, pad strip and keep-out (`padframe.py`) |
| `padring/cells/` | one module per cell family with its specification object (`filler.py`, `inout.py`), the blocks they share (`driver.py`, `predriver.py`, `receiver.py`, `core.py`) and the sizing reader |
| `padring/views/` | GDS and CDL (`export.py`) and LEF (`lef.py`) writers, and the diffusion map of each studied cell, traced in its GDS (`diffusion.py`) |
| `padring/spice/` | the one ngspice runner with its failure policy |
| `padring/bench/` | the benches of the cells and their measurements, the schematic benches, the finger sizing bench and the review decks' runner |
| `padring/upset/` | the upset study: node list and net matching (`netlist.py`), criteria (`judge.py`), strikes, searches and pairs (`study.py`), and its benches (`benches.py`) |
| `padring/checks/` | the project's own checks: marking, originality, pair spacing, LEF comparison, ring probe and its net trace |
| `padring/spec.py` | reader of the locked specification's rows |

Each generator takes one frozen specification object (`FillerSpec`,
`InoutSpec`), built from its sizing file, the frame, the rule table and
the kit's measured bands and tie strips. The generator draws every rule
value from the rule table by name, every rail height from the frame and
every guard-ring size from the sizing file. Values that PDKMaster also
applies to the devices it places (Gat.c at the device end caps, the
contact rules) come from PDKMaster's technology there, and
`tests/kit/test_rules.py` holds the table equal to it. The other numbers
in `padring/layout/` and `padring/cells/` are floorplan and margin
choices, named at the head of each module, and a margin over a rule is
written as the rule plus a named slack. The fillers place one ring-side
tap strip, 1 um high, in the middle of each Metal1 tie strip of the kit's
fillers, and the bidirectional cell's edge ties span those strips, all
read from the kit's GDS at build time. The floorplan of `rhio_inout_16ma`
holds 8 fingers a side, and other finger counts stop the build.
`python -m padring.build` takes `--rules`, `--sizing` and `--lef` to build
from changed copies of the inputs, and `--cell` to build one cell.

`tests/cells/test_inputs.py` rebuilds `rhio_inout_16ma` with NW.c moved
from 0.31 to 0.40 um in a copy of the rule table, with the guard ring
width moved from 1.0 to 1.2 um in a copy of the sizing file, and with the
lower iovdd rail moved from 66.0 to 66.5 um in a copy of the kit's LEF. It
requires the NWell of both ntap guard rings to reach 0.40 um past them,
all four guard rings to come out 1.2 um wide, and the PMOS driver's rings
to rise by 0.5 um. The 1.2 um case is a listed miss: the wider PMOS
driver brings its iovdd strap onto the `rx_st` corridor, which the receiver
draws at a fixed x, and the build stops when its diffusion trace finds the
two nets joined (review, finding U8). With the planted fault
`tests/faults/literal_ring_well.patch` (0.31 typed back for NW.c) the
first check must fail. Rail moves that bring the power-down strip within
NW.f1 of the gate matrix must stop the build. `tests/kit/test_edges.py`
measures the bands and the Metal1 tie strips at the edges of the kit's
fillers. It requires every cell's edge to continue each band, to carry
Metal1 in each ring-side tie strip, and to meet every kit strip without a
partial overlap or a gap under M1.b.
`tests/kit/test_layers.py` holds the layer table to the kit's layer
properties.

The other folders hold the inputs, views and records.

- `rules/sg13g2_rules.csv` holds the kit rule values the generator uses and
  the hardening rules HR.1 to HR.3. `tests/kit/test_rules.py` holds every
  kit value to the kit's DRC values and, where PDKMaster has it, to
  PDKMaster's technology.
- `sizing/` holds one sizing file per cell family.
- `cells/` and `lef/` hold the committed CDL and LEF views, which the
  sign-off's `rebuilt` check holds equal to the rebuilt ones.
- Every deck runs through the runner of `padring/spice/`, one thread and
  one folder a run, with the kit's compiled models and model folders from
  `$PDK_ROOT` (a missing `PDK_ROOT` fails). It refuses a deck whose
  transient or sweep has no `stop after` count before it, and it fails a
  run on any ngspice error, on a warning that voids a result (a failed gmin
  or source stepping that no later method completes, a time step too
  small, a singular matrix), on a stopped analysis, on output that is not
  text and on a log that never reaches the end of its control section.
- Benches and checks take a limit from its row of the locked
  specification, never as a literal.
- `benches/` holds the ngspice decks.
- `examples/ring/` holds the OpenROAD ring example.
- `signoff/` holds the sign-off configuration, the locked specification and
  the pending list.
- `tests/` mirrors the package folders (`tests/kit/`, `tests/layout/`,
  `tests/cells/`, `tests/views/`, `tests/spice/`, `tests/bench/`,
  `tests/upset/`, `tests/checks/`). `tests/figures/` compares the sign-off's bench figures
  with second simulations and hand calculations, `tests/cases/` holds the
  inputs written here and `tests/faults/` the planted faults.
- `doc/design_review.rst` holds the review table and `doc/datasheet.rst`
  the measured figures.

## 6 Upset study

The upset study (`padring/upset/`) strikes every node of the extracted
`rhio_inout_16ma` that holds a junction and reports its critical charge
under each criterion of the architecture's section 5. It is the sign-off
bench `inout_16ma_upset`, run at tt and ss on the netlist that
`signoff extract` writes. The same bench runs on the kit's
`sg13g2_IOPadInOut16mA`, flattened from the kit's SPICE netlist, as
`kit_upset`, which is reported and never gates.

The node list comes from the extracted netlist. Magic names the labelled
nets (the pins, the gate lines and the level-shifter outputs), and the
others take their schematic names by matching their devices to the
committed CDL, net by net, from the labelled ones outward
(`padring/upset/netlist.py`). A net that does not match exactly one
schematic net fails the study. The copy (A, B, or shared) and the function
(PU, PD, power-down control, receiver, pad) follow from the schematic name.
A net with n-diffusion is struck with a negative pulse and one with
p-diffusion with a positive pulse, and a net with both is struck each way.
The supplies and the nets that hold no diffusion (`c2p`, `c2p_en`) are
listed and not struck. For the landed cell this gives 52 struck nodes and
94 node polarities.

Each strike is a double-exponential current (20 ps rise and 200 ps fall
time constants) between the node and the substrate or well of its
diffusion. A diode there stands for the struck junction in forward bias.
It is a bench element, because the extracted devices' own drain junctions
pass about 1 uA at 1 V forward and let an ideal source drive the node to
11 to 13 V. The cell is struck 0.2 ns after its operating point in six
states, each into 2 pF, as the table below lists.

| state | c2p_en, c2p | pad | criteria |
|---|---|---|---|
| `drive_high`, `drive_low` | 1, 1 or 0 | driven | mid-swing (0.2 ns past vddio / 2), level (0.2 ns past 2.0 V or 0.8 V), `p2c` (0.1 ns past vdd / 2) |
| `hold_high`, `hold_low` | 0 | held by one 2 mA finger of the sizing's `[driver]` | level, `p2c` |
| `toggle_rise`, `toggle_fall` | 1, edge 1 ns after the strike | driven | edge (the new level reached more than 2 ns later than without the strike), `p2c` (every pad edge followed within 1.5 ns, and no other) |

Every node is struck at 2 pC in every state. Where it upsets, the least
charge is searched in log charge from 0.1 pC until its bounds lie within
10 %, and the upper bound is reported, so a figure never overstates. A
node that holds counts as 2 pC. At ss, pairs are struck at 1 pC each:
every pair whose diffusions lie within 10 um in the GDS and every pair of
copy A and copy B on one function. A pair runs in a state only where both
single strikes at 2 pC move one watched net (the pad, `p2c` or a gate
line) the same way by at least 10 mV, and only on the criteria that
neither node upsets alone at 1 pC. The build traces the source and drain
diffusion of every net in the GDS with KLayout and writes it to
`build/upset/rhio_inout_16ma.json` (`padring/views/diffusion.py`), from
which the pair distances are measured.

Every run is bounded by ngspice's own counts, `stop after` 20 times its
stop time over the 10 ps step and `itl4=10`. The solver options
`gmin=1e-7 rshunt=1e12` were chosen on the kit's cell, whose unstruck
edges and driver-gate strikes otherwise stop on time-step errors in its
`dantenna` diodes. The kit's MOS models take no gmin, so in the drawn cell
these options act only on the receiver's `dpantenna` and the strike's own
diode. A run that fails fails the study, and its node and state are
printed. The study stops before it passes 4,000 runs of one cell and
corner.

`make upset-range CORNER=ss` runs the same single-node strikes up to
10 pC for the datasheet's range, outside CI.

`tests/upset/` tests the criteria just inside and just past each time and
level, the searches, the least figures in both orders, the pair selection
at 10 um, the node list of a garbled or unknown netlist, and failed and
garbled runs, which must fail. `tests/views/test_diffusion.py` measures
one pair distance again from the GDS's Activ and GatPoly, and
`tests/figures/test_upset_hand.py` holds the critical charge of `p2c`
struck high against the charge that the buffer's sink current at vdd / 2
predicts for the criterion's 0.1 ns. The planted fault
`tests/faults/split_tied.patch` ties both driver halves to copy A's gate
lines and must fail the row `inout_16ma_qcrit`.

The table below gives the study's figures and its cost in the sign-off run
named in the datasheet (section 1.6), in which the two corners ran side by
side with the other benches and the kit's study on the 8 cores.

| figure | tt | ss |
|---|---|---|
| pad past mid-swing, driving (pC) | 2 (every node held) | 2 |
| pad out of its level (pC) | 0.193 | 0.160 |
| toggled edge 2 ns late (pC) | 2 | 2 |
| `p2c` flipped (pC) | 0.1 or less | 0.1 or less |
| nearest pair that upsets where neither node does alone (um) | not struck | 0.30 |
| runs, of them pair runs | 786, none | 2,935, 2,150 |
| failed runs | 0 | 0 |
| mean time of a run, wall time | 5.0 s, 505 s | 2.9 s, 1,089 s |

Alone on the 8 cores, the same study took 179 s at tt (1.75 s a run) and
822 s at ss (2.21 s a run). The kit's study at tt made 351 runs, of which 4
failed (review, finding U3), and at ss its unstruck rising edge did not
finish, so the sign-off reports the kit's row as not measured. With the
planted split fault the sign-off's fault check found 0.232 pC at tt and
0.193 pC at ss on the mid-swing row, and took 822 s.

The hand calculation of `tests/figures/test_upset_hand.py` puts the
buffer's sink current at vdd / 2 at 0.759 mA (tt) and 0.412 mA (ss), which
predicts 0.251 pC and 0.136 pC for `p2c` struck high. The study found
0.255 pC and 0.145 pC.

## 7 Run time

One whole `.ci/run` on a clean clone of commit `4da240c`, with an empty
HOME and the locked specification beside it, took 11 min 52 s on the
8-core development machine. The 1131 tests took 7 min 19 s, among them the
pre-driver and receiver schematic benches at tt and ss, the review decks,
the eleven builds of `rhio_inout_16ma` in `tests/cells/test_inputs.py`, and
four runs of the kit's KLayout deck, table by table (two on rows of
library and kit cells and two on a small Metal1 layout, one of those with
the planted crash). The venv set-up, the build and the whole sign-off, with
the nine benches of `rhio_inout_16ma` at both corners and the planted
fault, took about 2 min 30 s together, and the 59 tests of `tests/figures`
took 2 min 3 s. This is well inside the 60-minute budget.
