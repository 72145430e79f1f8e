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
| `make test` | sets up and builds as above, runs the pytest tests, then the whole sign-off, `signoff run signoff/padring.toml`, then the tests of `tests/figures`, which compare the sign-off's bench figures with second simulations |

`make views` copies the rebuilt CDL and LEF over the committed ones in
`cells/` and `lef/` after a change of the generator. `.ci/run` installs what
it needs, calls `make test` and prints `signoff/pending`.

## 2 Tools

The project needs these tools on the machine, besides the Python packages it
installs itself.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC in the kit's deck, LVS and extraction with Magic and netgen, LEF, committed views, specification rows and planted faults |
| ngspice 45 | sizing benches and, through `signoff`, every simulation |
| KLayout, Magic, netgen | called by `signoff` |
| the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | frame (the kit's I/O LEF), models, rule values, comparisons |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A run
that ends `SIGNOFF OPEN` has failed only on items of `signoff/pending`, the
list of what is not built or not met yet, and is not signed off.

## 3 Cells

The table below gives the cells built so far.

| cell | size (um) | contents |
|---|---|---|
| `rhio_filler_1`, `_2`, `_5`, `_10` | N x 180 | rails on Metal3 to TopMetal2, an NWell band on iovdd (y 5.38 to 61.62 um) with ntap strips and a pSD band on iovss (y 64.82 to 140.35 um) with ptap strips, both running through the edges as the kit's cells draw them; the 5 and 10 um fillers tie the strips to their Metal3 rails |
| `rhio_inout_16ma` | 80 x 180 | the whole circuit of the bidirectional cell: split output driver (8 NMOS and 8 PMOS fingers, each in its double guard ring, pad-side drains drawn as the kit draws them), pre-driver of copies A and B (level shifters, power-down control, override gates, buffers), receiver (rppd, a gate-grounded NMOS clamp to iovss and a p+ diode to iovdd, Schmitt trigger, down-shift inverter), core-side decode and `p2c` buffer on the vss island, the kit's edge bands |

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
ring-side net routes in one channel (`padring/matrix.py`). The device
sizes come from `sizing/rhio_inout_16ma.toml`, and
`tests/test_sizing_benches.py` holds them equal to the schematic benches
`benches/predriver_schematic.sp` and `benches/receiver_schematic.sp`
(`python -m padring.schematic_bench` runs both at tt and ss).

Apart from the edge bands, every well, diffusion, poly, Metal1 and Metal2
shape keeps 2.42 um from the left and right edges (the kit's NWell overhang
of 0.62 um plus NW.b1). The rails of each metal are separate pieces, as in
the kit's fillers, and the ring above joins them (`joined` in
`signoff/padring.toml`).

`tests/test_ringprobe.py` abuts every cell between kit I/O cells of other
kinds and to each other (`padring/ringprobe.py`) and runs the kit's KLayout
deck on the row with density and the extra rules left out, because density
needs a filled chip. The sign-off's abutment check covers row cells only,
and the ring block of build-order step 6 will cover a real ring.

The sign-off's `original` check compares only cells with devices and only
against the kit's standard cells. `padring/original.py` compares every built
cell with every cell of the kit's I/O library, and `tests/test_product.py`
runs it.

The benches of `rhio_inout_16ma` (truth, power-down, drive, swing, toggle,
delay, pad capacitance and receiver) run inside the sign-off on the netlist
that `signoff extract` writes, at tt and ss, each as a `[[bench]]` command
(`python -m padring.bench NAME`). The decks are in `benches/`, the code
that drives ngspice and reads its output in `padring/spice/` and
`padring/bench/`. `doc/datasheet.rst` gives the figures beside the kit's
cell. The sign-off's faults check plants `tests/faults/oe_dout_swap.patch`
(OE and Dout swapped) and requires the truth row to fail.

The receiver clamps `rx_in` to iovss with a gate-grounded thick-oxide
NMOS, not with the kit's `dantenna`, because that model's transit time and
soft reverse breakdown together collapse ngspice's time step on the fast
edges that a driven pad puts on `rx_in` (`doc/design_review.rst`, finding
G1).

## 4 Layout

- `padring/` holds the generator: frame reader, rule table, sizing reader,
  drawing canvas, cell generators, views and the project's own checks.
- `rules/sg13g2_rules.csv` holds the kit rule values the generator uses and
  the hardening rules HR.1 to HR.3.
- `sizing/` holds one sizing file per cell.
- `cells/` and `lef/` hold the committed CDL and LEF views, which the
  sign-off's `rebuilt` check holds equal to the rebuilt ones.
- `padring/spice/` holds the ngspice runner with its failure policy, and
  `padring/bench/` the benches of the cells and their measurements.
- `benches/` holds the ngspice decks.
- `signoff/` holds the sign-off configuration, the locked specification and
  the pending list.
- `tests/figures/` compares the sign-off's bench figures with second
  simulations and hand calculations, and `tests/faults/` holds the planted
  faults.
- `doc/design_review.rst` holds the review table and `doc/datasheet.rst`
  the measured figures.

## 5 Run time

One whole `.ci/run` on a clean clone, with an empty HOME and the locked
specification beside it, took 4 min 40 s on the 8-core development machine
(venv set-up, build, 780 tests in 2 min, of which the ring probe's two runs
of the kit's deck take about 90 s, the whole sign-off in about 2 min with
the benches of `rhio_inout_16ma` at both corners and the planted fault, and
the 12 tests of `tests/figures` in 35 s), well inside the 60-minute budget.
