=============
Design review
=============

This is the project's record of every review finding on the design of
readout-padring, with the fix or the reason for none and the test or run
that covers it.


1 First review
==============

The first review of the architecture ("Design review of the architecture,
first round") raised eleven findings (section 1) and stated one limitation
(section 3). Every figure in this table comes from that review's own run for
the finding, and the severity is the one it gave. The build order referred
to is section 9 of "readout-padring architecture".

The table below gives each finding with its fix and its cover.

.. list-table:: First review
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - A DigiSub box alone does not separate ``vss`` from ``iovss`` in
       Magic's extraction. Two ptap1 patches 28 um apart extract as one net
       unless the inner one lies under DigiBnd (GDS 16/0), and LVS of the
       bidirectional cell then reports ``vss`` shorted to ``iovss``.
     - high
     - The core-side island carries DigiBnd and DigiSub together and holds
       no thick-oxide device. The ring block's core is marked the same way
       (architecture, sections 4.2 and 6.3).
     - ``signoff extract`` and lvs of ``rhio_inout_16ma``, and
       ``tests/checks/test_marking.py``, which fails when either marking layer is
       missing from a cell with thin-oxide devices.
   * - R2
     - A shorted RC resistor stops the clamp instead of making it conduct.
       On the kit's supply cell at tt the 1 ms ramp to 3.3 V draws 21.6 nA
       intact and 20.4 nA shorted. A 10 ns edge to 5 V gives 0.64 A intact
       and 2.9 mA shorted, with the gate at 0.26 V.
     - high
     - The resistor short is mapped to each supply cell's ESD row, and a
       second planted fault, the MOS capacitor shorted, to the ramp rows
       (architecture, sections 3.2 and 6.5). The specification expects a
       resistor short to make the clamp conduct on the ramp. That does not
       hold for this clamp, because the short ties the trigger node to the
       rail and keeps the clamp off on every edge.
     - Not built yet. Build-order step 3 adds the supply cells, the clamp
       bench and both planted faults of each supply cell.
   * - R3
     - A PMOS sized for a 50 % duty cycle misses IOH. At ss, with NMOS
       fingers of 12.4 um for 2 mA each, a Wp/Wn of 3.35 gives 14.1 mA for
       8 fingers against the 16 mA row, where 3.79 is needed. Every IOH row
       of the ladder misses by 9 to 19 %.
     - high
     - Each PMOS finger is sized to source 2 mA at VOH = vddio - 0.4 V at
       ss, and the duty cycle becomes a measured figure (architecture,
       section 3.1).
     - The drive bench on the extracted cell (``inout_16ma_drive``): IOH
       26.51 mA at tt and 16.48 mA at ss, IOL 25.91 mA and 16.51 mA, in the
       sign-off run named in the datasheet. ``tests/figures/test_second_runs.py``
       holds both against a DC run of the driver devices alone (within 3 %).
   * - R4
     - With ``vdd`` at 0 V and ``iovdd`` ramping in 1 us or 100 us, the
       level shifters of both copies settle with PU at 0 V at tt and at ss.
       The PMOS driver then sources 75 mA into a pad held low at tt.
     - high
     - Each copy has a power-down control on ``iovdd`` that senses ``vdd``
       and holds PU high and PD low until ``vdd`` is present. The two
       controls share no node (architecture, section 3.1).
     - The schematic bench ``benches/predriver_schematic.sp`` for the
       circuit, run at tt and ss by ``tests/bench/test_schematic.py``
       (test_deck_meets_its_limits: PU at ``iovdd`` and PD at 0 V with
       ``vdd`` at 0 V). The control of each copy is drawn in
       ``rhio_inout_16ma`` and matches its CDL in lvs, and
       ``tests/bench/test_sizing_benches.py`` holds the drawn devices of each copy
       equal to the bench's, both ways. The power-down bench on the extracted cell
       (``inout_16ma_powerdown``, 10 us ramp): the pad currents settle under
       0.01 uA at tt and ss, so no driver conducts with ``vdd`` absent once
       ``iovdd`` is up, but a spike of 2.89 uA (tt) and 1.24 uA (ss) while
       ``iovdd`` passes 0.84 V misses the 1 uA row, which stays pending
       (findings G3 and G7).
   * - R5
     - The upset study overruns its budget and stalls. Striking every
       cross-copy pair in both polarities needs 1,568 to 2,048 runs per
       corner besides 170 to 185 single-node runs. On the kit's netlist a
       strike of 0.1 to 1 pC on the driver gate collapses the time step
       near 1.05 ns.
     - high
     - Nodes without diffusion are not struck. Pairs are struck only within
       one gate-line function and in the polarity that turns their halves
       on. Each node runs at 1 pC and 10 pC and is bisected only where it
       upsets. A run that does not finish fails the study, and the solver
       options are proved on the kit's cell (architecture, section 5).
     - The upset study in the sign-off (``inout_16ma_upset`` and
       ``kit_upset``, run named in the datasheet) prints its run count per
       cell and corner: 786 runs at tt and 2,935 at ss for
       ``rhio_inout_16ma``, each under the 4,000 of the study's limit, which
       stops the study before it is passed. Nodes are struck once at 2 pC
       and searched only where they upset, and pairs are struck at ss only.
       On the kit's cell the driver-gate strikes from 0.1 to 2 pC finish at
       tt with the study's options, but 4 of its 351 runs at tt and its
       unstruck rising edge at ss do not (findings U2 and U3).
   * - R6
     - The delay bound was taken at one point of the kit's table and
       outside its rating. The kit's c2p to pad delay at 4 pF spans 1.71 to
       2.11 ns at tt and 3.20 to 3.64 ns at ss, and the kit's cell is rated
       for at most 2.19 pF at ss.
     - medium
     - One delay row per edge and corner at a c2p slew of 0.1 ns and 2 pF,
       each 1.25 times the kit's value at that point (architecture,
       section 8).
     - The delay bench on the extracted cell (``inout_16ma_delay``): fall
       1.660 ns (tt) and 2.683 ns (ss) meet their rows, rise 2.251 ns and
       3.662 ns miss them and stay pending (finding G4). The comparison of
       one point with the cell's own Liberty table comes with the Liberty
       views, not built yet.
   * - R7
     - The receiver is never checked, since the sign-off command never
       drives the pad. The kit's receiver arrangement trips at 0.56 V at ss
       and 0.59 V at tt, so ``p2c`` switches about 1.2 ns before a 3.5 ns
       pad edge reaches mid-swing.
     - medium
     - A thick-oxide Schmitt trigger on ``iovdd`` with trip points between
       0.8 V and 2.0 V, and a receiver bench with OE low (architecture,
       sections 3.1 and 6.4).
     - The receiver bench on the extracted cell (``inout_16ma_receiver``,
       a 2 us pad sweep each way): ``p2c`` rises at 1.722 V (tt) and 1.647 V
       (ss) and falls at 1.165 V and 1.094 V, once each way.
       ``tests/figures/test_second_runs.py`` holds them within 30 mV of DC
       transfer curves of the same netlist. The pad to ``p2c`` delay against
       the Liberty table comes with the Liberty views, not built yet.
   * - R8
     - The clamp's time constant is bounded from below only. At tt a clamp
       of 26 us draws 19.6 nA on a 1 ms ramp and passes, but draws 0.22 mA
       on a 100 us ramp. At the kit's own 0.86 us a 1 us hot-plug ramp
       draws 95 mA.
     - medium
     - A 10 us ramp row for each supply cell, and an ESD row that measures
       the current 300 ns after the edge, bound the time constant from both
       sides. The 1 us hot-plug current is reported (architecture,
       sections 3.2 and 8).
     - Not built yet. The fast-ramp and ESD rows of the clamp bench,
       build-order step 3.
   * - R9
     - The ring block's DRC depends on trusting the library's cells. The
       kit's 70 um bond pad at the flow's offset gives Pad.fR markers on
       Metal2 to TopMetal2 at y 3 to 7 um, and a 7 um keep-out does not fit
       under the ``iovss`` rail, which starts at 7 um.
     - medium
     - Each macro of the block names the library's report, and the block
       runs only after the library's run passes drc and lvs on the same GDS
       (architecture, section 6.3).
     - Not built yet. The ring block's sign-off run, build-order step 6.
   * - R10
     - The clamp needs more width than planned. An ``sg13_hv_nmos`` at
       L 0.6 um carries 0.607 mA/um at 5 V at ss, so 0.5 A needs 824 um,
       where the kit's 757 um gives 0.46 A. The kit's 135 kOhm and 6.3 pF
       give 0.86 us, under the 1 us lower bound.
     - low
     - A clamp NMOS of at least 1,000 um and an rppd of about 160 kOhm
       (architecture, sections 3.2 and 8).
     - Not built yet. The ESD row of the clamp bench at ss, build-order
       step 3.
   * - R11
     - The pad capacitance bound was loose. The driver's junctions add
       about 0.15 pF at ss, against a bound of 1.5 pF and the kit's
       0.265 pF.
     - low
     - The bound is 0.6 pF for the bidirectional cell and 0.5 pF for the
       digital input (architecture, section 8).
     - The pad capacitance bench on the extracted cell
       (``inout_16ma_padcap``): 0.610 pF (tt) and 0.633 pF (ss), over the
       0.6 pF row, which stays pending (finding G5).
       ``tests/figures/test_padcap_hand.py`` holds the figure against a sum
       of the junction and wire capacitances of the extracted netlist.
   * - L1
     - With OE low the cell does not hold the pad, and a strike that turns
       on one driver half pulls a weakly held bus for about the length of
       the pulse.
     - stated limitation, not rated
     - None, because the split protects only the driving states. The least
       charge that moves a pad held through 1 kOhm past mid-swing is
       reported without a target (architecture, section 5). Case 2 of
       the second review gives a figure for this state.
     - The ``hold_high`` and ``hold_low`` states of the upset study, with
       the pad held by one 2 mA finger: the least charge that moves the
       pad out of its level is 0.193 pC at tt (``pd_lsb_b`` struck low, pad
       held high) and 0.160 pC at ss (``pd_lsb_b`` so, and ``pu_m_a`` and
       ``pu_m_b`` struck low with the pad held low), in the run named in the
       datasheet. The row ``inout_16ma_qcrit_level`` stays pending until
       the hardening.


2 Second review
===============

2.1 Method
----------

A second review of the plan raised six cases. Cases 1 to 5 were each run
as the smallest block that shows them, on the kit's models at the corners of
the architecture (section 1.1), one ngspice thread per run. A strike that
flips a gate line is represented by holding that line at its flipped level,
so cases 1 and 5 give the level towards which the pad is driven, not how
long a strike holds it there. Case 2 adds strikes on the PD path, and case 3
is a strike on one inverter. Each strike is a double-exponential current of
1 pC (rise time constant 20 ps, fall 200 ps). Case 4 was run on the kit's own
cell, which has no power-down control and so shows the state that the level
shifters take by themselves. Case 6 was reasoned and not simulated. No case
was run on a netlist of a cell of this library.

The blocks use the device sizes below, all at L 0.45 um. Case 4 uses the
kit's cell as drawn.

.. list-table:: Blocks of the second-review runs
   :header-rows: 1
   :widths: 34 22 14 14

   * - block
     - device
     - total width
     - gate stripes
   * - half NMOS driver (one copy's stripes)
     - ``sg13_hv_nmos``
     - 49.6 um
     - 8
   * - full NMOS driver
     - ``sg13_hv_nmos``
     - 99.2 um
     - 16
   * - half PMOS driver (one copy's stripes)
     - ``sg13_hv_pmos``
     - 188 um
     - 8
   * - full PMOS driver
     - ``sg13_hv_pmos``
     - 376 um
     - 16
   * - 2 mA pull-up of another chip (one ladder finger)
     - ``sg13_hv_pmos``
     - 47 um
     - 2
   * - minimum thick-oxide inverter (``inv_x1`` of ``stdcell3v3lib`` in
       c4m-pdk-ihpsg13g2)
     - NMOS and PMOS
     - 1.12 um and 1.19 um
     - 1

The decks are in ``benches/review``, one per case and corner run, and
``python -m padring.bench.review`` runs them. ``tests/bench/test_review.py`` runs
every deck and holds each figure quoted below that the deck measures to
within 10 %. The mid-swing levels and the 1.0 pC strike charge are inputs of
the decks, not measured.

2.2 Verdicts
------------

The table below gives each case with its figures, its verdict and the rule
that follows from it.

.. list-table:: Second review
   :header-rows: 1
   :widths: 4 36 10 32 18

   * - case
     - failing case and figures
     - verdict
     - rule or fix
     - bench
   * - 1
     - One particle that flips PU_A and PD_A together leaves half the PMOS
       driver against half the NMOS driver in either pad state. Into 2 pF
       the pad settles at 1.87 V from both states at ss, against a
       mid-swing of 1.50 V, and a pad driven low passes mid-swing 0.34 ns
       after the two lines flip. At tt it settles at 2.24 V against
       1.65 V and passes mid-swing after 0.08 ns. A pad driven low
       therefore upsets at both corners whenever the two lines stay flipped
       for longer than these times and the 0.2 ns of the upset criterion.
       The planned pair study strikes
       only pairs in different copies on the same gate-line function, so it
       cannot find this pair. Resizing cannot help, because a pad held at
       mid-swing is not a valid level either.
     - still open
     - The pair study must strike every pair of gate-line nodes, PU_A with
       PD_A and PU_B with PD_B included, in the polarities that set two
       halves against each other, and every pair that upsets must meet the
       same 10 um spacing. The floorplan must place the PU_A, PD_A, PU_B
       and PD_B paths in four separate regions at least 10 um apart before
       layout. Whether 10 um is enough was not simulated. In
       ``rhio_inout_16ma`` the core-side gates now stand in four groups
       (PU_A, PD_A, PD_B, PU_B from left to right). Measured on the drawn
       Activ, PD_A and PD_B are 10.21 um apart (their tie cells) and every
       other pair of groups at least 12.81 um. Until the spacing check
       measured the diffusions, the PD groups stood 9.21 um apart, because
       the groups had been placed by their origins alone. In the drawn gate matrix the PU and PD paths
       of one copy are 7.55 um apart in the NMOS band and 2.64 um in the
       PMOS band, and PD_A lies 3.36 um from PU_B in the NMOS band, so the
       case stays open for the ring side (same-function paths are at least
       20.9 um apart, see D1).
     - ``case1_copy_pair_ss.sp``, ``case1_copy_pair_tt.sp``, and the pair
       runs of the upset study at ss (run named in the datasheet), which
       strike every pair within 10 um, PU with PD of one copy included. 69
       pair runs upset where neither node does alone, the nearest 0.30 um
       apart, and PU pairs of copies A and B 31.24 um apart lift a pad
       driven low past mid-swing.
   * - 2
     - With ``c2p_en`` low the pad is held high by a 2 mA thick-oxide
       pull-up on another chip, which sources 1.99 mA at a 0.4 V drop and
       5.6 mA into a shorted pad at ss. With PD_A held high, half the NMOS
       driver (7.96 mA at 0.4 V) pulls the pad down to 0.26 V at ss, a
       false 0 on the bus and at ``p2c``. Struck with 1 pC into 2 pF, with
       the last two PD stages at the sizes of the pre-driver schematic
       (2/4 um, then 10/10 um), PD_A itself holds. It rises to 1.11 V and
       the pad dips to 2.95 V. A strike on the input of the last stage
       turns the half on, pulls the pad to 0.32 V and holds it below
       mid-swing for 1.05 ns. The architecture (section 5) runs this state
       only through 1 kOhm and without a target.
     - still open (the first review's stated limitation L1, now with
       figures)
     - The split cannot protect the off state. The OE-low runs of the
       upset study must hold the pad each way with one ladder finger as the
       weakest external driver, besides the 1 kOhm hold, and report the
       least charge that moves the pad past the receiver's trip point and
       for how long. Hardening the off state needs every node of the PU
       and PD paths to hold 1 pC, as the gate line does, which changes the
       pre-driver and is not part of this issue.
     - ``case2_disabled_ss.sp``, and the ``hold_high`` state of the upset
       study (run named in the datasheet): PD path nodes of one copy
       (``pd_lsb``, ``pd_m``, ``pd_1``, ``pd_c``) move the pad out of its
       high level at 0.16 to 0.41 pC at ss.
   * - 3
     - A 1 pC strike (peak 3.87 mA) on the output of a minimum thick-oxide
       inverter on ``iovdd`` at ss flips the node for 0.93 ns when it is
       high and for 0.66 ns when it is low. In the first of these the
       output of the next stage, an ``inv_x1`` on ``vdd``, flips for
       0.89 ns, so ``p2c`` would carry a false pulse. The struck node
       overshoots to -6.3 V and 8.6 V because its small drain junctions
       barely clamp it, so the times are estimates. At 30 times that width
       the node holds, at 1.78 V on the high side and 0.26 V on the low side
       against a mid-supply of 1.5 V. The least width that holds was not searched.
       The case assumed an inverter on the 1.08 V supply. The receiver is
       now a Schmitt trigger on ``iovdd``, whose output in the receiver
       schematic is driven through two 4 um PMOS or two 2 um NMOS in
       series, within a factor of two of ``inv_x1`` and far from 30 times
       it (reasoned). The Schmitt trigger and the stages on ``vdd`` after
       it, which are easier to flip, were not simulated.
     - not built yet
     - A false ``p2c`` transition counts as an upset. With OE low and the
       pad held low and high, every receiver node of ``rhio_inout_16ma``
       and ``rhio_in`` must keep ``p2c`` steady after a 1 pC strike. The
       receiver stages are sized or duplicated until they do, and the
       specification gains a critical-charge row on ``p2c`` for both cells.
     - ``case3_receiver_ss.sp``, and the ``p2c`` criterion of the upset
       study (run named in the datasheet): the down-shift inverter output
       ``rx_dn``, the ``p2c`` buffer's inner node and ``p2c`` itself flip
       ``p2c`` at 0.1 pC or less at tt and ss, and the Schmitt trigger output
       ``rx_st`` at 0.19 to 0.31 pC. ``rhio_in`` is not built yet.
   * - 4
     - With ``iovdd`` up and ``vdd`` at 0 V the level shifters get no
       valid input. On the kit's 16 mA cell (its gate decoder and drivers)
       at ss, with ``iovdd`` ramped to 3.0 V in 1 us, both gate lines
       settle near 0 V, so PU = PD = 0. The PMOS driver is on and sources
       9.4 mA into a pad held at 0 V. This is the state the first review
       found for this plan's shifters (R4).
     - fixed, at schematic level
     - Each copy has its own power-down control that senses ``vdd`` with
       thick-oxide devices on ``iovdd`` and forces PU high and PD low while
       ``vdd`` is absent, with no node shared between copies (architecture,
       section 3.1). The power-down bench holds the pad at 0 V and at
       vddio, so its pad-current row also catches both drivers conducting
       at once. With ``vdd`` first, ``iovdd`` is at 0 V and the drivers
       have no supply to drive from (reasoned, not simulated).
     - ``case4_kit_powerup_ss.sp`` (the kit's cell, without a control).
       For the control, ``benches/predriver_schematic.sp`` at tt and ss in
       ``tests/bench/test_schematic.py``, and the power-down bench on the
       extracted cell (``inout_16ma_powerdown``) in the sign-off.
   * - 5
     - A strike that turns on half the PMOS driver lifts a pad driven low
       to 0.60 V at ss and 0.69 V at tt. The opposite strike leaves a pad
       driven high at 2.55 V at ss and 2.87 V at tt. The receiver is now a
       Schmitt trigger whose falling trip point is at least 0.8 V and whose
       rising trip point, above the falling one, is at most 2.0 V, so
       neither level can change ``p2c``. The margin is smallest at tt for a
       pad driven low (0.11 V).
     - wrong
     - The receiver's trip-point rows (falling at least 0.8 V, rising at
       most 2.0 V, at both corners) keep the case from holding. Note that
       a receiver with a lower threshold on the same line, such as the
       kit's at 0.56 V at ss (R7), would read a false 1, so the datasheet
       must give these single-strike pad levels.
     - ``case5_pad_low_ss.sp``, ``case5_pad_low_tt.sp``, the
       receiver bench on the extracted cell (``inout_16ma_receiver``) in the
       sign-off, and the upset study's driving states: no single node
       moves a driven pad past mid-swing or out of its level at 2 pC at
       tt or ss (run named in the datasheet).
   * - 6
     - A pad discharge must reach a rail before a rail clamp can carry it.
       The case holds for the cells of the second release. ``rhio_in`` has
       only the rppd resistor and the secondary diodes behind it, and
       0.5 A through even 200 Ohm is 100 V. ``rhio_out_2ma`` would put the
       whole discharge on the drains of one NMOS and one PMOS finger.
       In ``rhio_inout_16ma`` the only primary path is the drain junctions
       of the drivers, the n+ drains of 8 NMOS fingers to the ``iovss``
       substrate and the p+ drains of 8 PMOS fingers to the ``iovdd``
       well, each forward in one polarity, with a rail clamp needed for the
       other. No row tests that path. The rail clamps themselves are not
       built yet. Reasoned, not simulated.
     - not built yet for ``rhio_in``, the out cells and the rail clamps,
       still open for ``rhio_inout_16ma``
     - Every signal cell carries a primary diode pair at the pad, ahead of
       the rppd resistor, an n+ diode from ``iovss`` to the pad and a p+
       diode from the pad to ``iovdd``. Each is at least as large as the
       kit's (two 27.78 um by 1.26 um diodes, as in every signal cell of
       the kit's I/O netlist) and is counted in the pad capacitance row.
       Each signal cell gains an ESD row that drives 0.5 A from the pad
       into each rail and bounds the pad voltage, the bound to be set with
       the clamp bench of build-order step 3.
     - None yet. The clamp bench, build-order step 3, and the second
       release, build-order step 7, not built yet.


3 Findings while building
=========================

The table below gives the findings made while the first release was being
built. B1 was found while the receiver was designed. C1 to C7 come from a
review of the changes of this issue (the edge keep-out, the rail pieces, the
PMOS row, the receiver's down-shift stage and the pre-driver sizes), made on
the kit's models, GDS and documents with only the issue and the changes to
hand. D1 to D4 come from a second such review, of the drawn cell (the
pre-driver gate matrix, the receiver's place, the drain geometry and the
edge bands), made on its GDS, its CDL and Magic's extraction.

.. list-table:: Findings while building
   :header-rows: 1
   :widths: 5 35 30 30

   * - id
     - finding
     - fix
     - covered by
   * - B1
     - The receiver's Schmitt trigger output swings to ``iovdd``, so a
       thin-oxide inverter on the core supply cannot take it directly,
       because its gate oxide is rated for the 1.2 V core supply only.
     - A thick-oxide inverter on ``vdd`` is placed between them. The kit's
       own receiver also uses a thick-oxide inverter on the core supply.
     - The receiver schematic bench ``benches/receiver_schematic.sp`` at tt
       and ss in ``tests/bench/test_schematic.py`` (dn_over_up and
       dn_over_down, within 50 mV of ``vdd``), and the receiver bench on the
       extracted cell (``inout_16ma_receiver``) in the sign-off.
   * - C1
     - The kit's cells carry an NWell band on ``iovdd`` from y 5.38 to
       61.62 um with ntap and Metal1 strips (y 6 to 61 um) running to both
       edges, and a ptap band on ``iovss`` from y 65 to 140 um. Only the
       kit's ``iovdd`` pad ties the NWell band to its rail. The cells of
       this library keep 2.42 um clear of both edges, so they cut the bands,
       and a run of kit cells between two library cells without a kit
       ``iovdd`` pad keeps a floating NWell. Measured on the kit's I/O GDS
       with KLayout by a design review of the changes of this issue.
     - Every cell and filler continues the kit's edge profile (the NWell
       and ntap band on ``iovdd``, the ptap band on ``iovss``) to its
       boundary, where the kit's overhang merges with it, and its tap metal
       runs to the boundary to join the kit's wide tap metal. The 5 and
       10 um fillers tie both bands to their Metal3 rails, and
       ``rhio_inout_16ma`` ties its NWell columns to the NMOS driver's outer
       ring.
     - ``tests/checks/test_ringprobe.py``, which abuts every cell between kit I/O
       cells and to each other and runs the kit's deck on the row. Its
       first run after the bands were drawn found six M1.f faults where
       the tap metal stopped 0.3 um short of the kit's wide tap metal,
       mended since. The 1 and 2 um fillers leave their bands to the
       neighbours, as the kit's narrow fillers do.
   * - C2
     - In the schematic of the pre-driver, the power-down override
       releases at ``vdd`` 0.67 V (tt) and 0.65 V (ss), while the level
       shifters can be written only above 0.84 V and 0.82 V. A shifter that
       powered up in the wrong state then drives the pad and draws 17.5 to
       27.7 mA of crowbar current on a 1 ms ``vdd`` ramp. Simulated on the
       kit's models by the same review.
     - The control now releases only once the shifters can be written. The
       level-shifter NMOS grew to 20 um and its PMOS shrank to 0.5 um, so
       the shifters flip down to ``vdd`` 0.75 V (tt) and 0.73 V (ss), and
       the control's threshold rose to 0.90 V and 0.81 V. These are the
       drawn sizes.
     - ``tests/bench/test_schematic.py`` (test_deck_meets_its_limits): the
       truth table holds at all four rows 50 mV above the threshold at tt
       and ss (truth_rows_trip). No bench ramps ``vdd`` on the extracted
       cell yet.
   * - C3
     - The power-down sense draws 1.68 uA (tt) and 0.93 uA (ss) from
       ``iovdd`` in each copy with ``vdd`` up, against the aim of 1 uA.
       Simulated by the same review.
     - The pull-up is 0.3 um by 18 um with its gate on ``vdd`` instead of
       ``iovss``, and the sense NMOS is 0.4 um by 3 um. Each control draws
       0.55 uA at tt and 0.30 uA at ss with ``vdd`` up. These are the drawn
       sizes.
     - ``tests/bench/test_schematic.py`` at tt and ss (static_on, limit
       1 uA).
   * - C4
     - Each NMOS drain strap of ``rhio_inout_16ma`` is Metal2 0.5 um wide
       and carries 2 mA at IOL 16 mA, twice the kit's Metal2
       electromigration limit of 2 mA/um. Reckoned from the kit's process
       specification by the same review.
     - The pad-side drains are now 1.18 um wide (see C5), and each NMOS
       drain carries a Metal2 strap 1.2 um wide (2.4 mA at 2 mA/um) and
       each PMOS drain one 1.2 um wide (see D4).
     - The widths are set in ``padring/cells/inout.py``. No check measures the
       current density.
   * - C5
     - The pad-side drains have one contact column 0.11 um from each gate
       (0.38 um of diffusion), where the kit's 16 mA driver uses 1.18 um
       drains with 0.51 um from contact to gate. The kit's rules set no
       value, so this departs from the kit's practice and leaves the ESD
       robustness of the drain unknown. Measured on the kit's GDS by the
       same review.
     - The pad-side drains are drawn as the kit draws them, 1.18 um wide
       with their contact column 0.51 um from each gate. The PMOS driver
       then moved to the left of the cell and the NMOS driver to the
       lower right, and the PMOS drains reach the pad through a Metal3 bus
       in the gap between the iovss and iovdd rails.
     - Not covered by a check. The ESD rows of build-order step 3 will
       bench the pad path.
   * - C6
     - At ss the PMOS driver gives VOH 2.613 V at 16 mA, and the 24 drain
       straps drop 11.5 to 13.4 mV, which leaves the pad at 2.600 V against
       the 2.600 V of the IOH row. Simulated and reckoned by the same
       review.
     - The drive bench on the extracted netlist decides. If it misses,
       the PMOS finger grows by about 3 % or the straps widen.
     - The IOH row of the drive bench on the extracted cell
       (``inout_16ma_drive``): 16.48 mA at ss in the sign-off run named in
       the datasheet.
   * - C7
     - Above Metal3 the kit swaps the core rails (``vdd`` low and ``vss``
       high on Metal4 to TopMetal1) and carries TopMetal2 rails for
       ``iovss`` and ``iovdd``. A cell that copied Metal3's order upward
       would short ``vdd`` to ``vss`` on abutment. Measured by the same
       review.
     - The frame reader takes every rail from the kit's LEF layer by layer,
       the Metal4 notch and the TopMetal2 rails included, so the case does
       not arise. Since the generator repair (section 8) every rail height
       the bidirectional cell places against (drivers, drain bus, gate
       matrix, power-down strip, vss tap and core row) is also read from
       the frame, not typed.
     - The lef and drc checks of ``signoff run``, ``tests/kit/test_frame.py``,
       and ``tests/cells/test_inputs.py``, which lowers the iovdd rail in a
       copy of the kit's LEF and requires the PMOS driver to follow.
   * - D1
     - The pre-driver matrix mirrored copy B, so the PD paths of the two
       copies faced each other. The final PD NMOS of A and B were 4.81 um
       apart and the pd1 NMOS 7.83 um, against the 10 um pair spacing. One
       strike on both pd_1 nodes turns on all 16 NMOS stripes: the pad
       dipped to 2.22 V with 1 pC on each (extracted netlist, tt, 2 pF).
     - Both copies are placed PU path first, so each PD path faces the
       other copy's PU path. The same-function paths of A and B are now at
       least 20.9 um apart in the NMOS band and 37.8 um in the PMOS band.
       The generator measures every Activ shape of the PU and PD devices
       and gate cells of both copies, in the matrix and the core, and fails
       when a same-function pair comes closer than the pair-spacing row
       (``padring/checks/spacing.py``). The nearest pairs are 20.85 um (PU) and
       21.68 um (PD) in the matrix, and 55.01 um (PU) and 10.21 um (PD) in
       the core.
     - ``tests/checks/test_spacing.py``, which also builds with
       ``tests/faults/core_pd_groups_close.patch`` (the PD groups at
       9.21 um) and requires the build to stop. The pair-spacing row of the
       upset study, build-order step 5, is not built yet.
   * - D2
     - The CDL wrote ``rppd`` with two terminals, where the kit's model
       takes three, so any simulation of the CDL stopped.
     - The CDL gives ``rppd`` its body, the common substrate. lvs passes
       with it.
     - ``tests/checks/test_product.py`` (test_cdl_gives_rppd_its_body).
   * - D3
     - The pre-driver schematic bench loaded each copy with 188.8 um of
       PMOS and 49.6 um of NMOS gate, where the drawn driver gives 192.48 um
       and 51.44 um, 2.0 % and 3.6 % less load.
     - The bench's driver half now has the drawn widths. Its delays moved
       from 1.277 to 1.269 ns rising and stayed 1.098 ns falling at tt
       (``python -m padring.schematic_bench``).
     - ``tests/bench/test_sizing_benches.py`` (test_driver_half_is_the_benched_one,
       which compares every driver device of each copy in the CDL with the
       bench's driver half).
   * - D4
     - At ss and 16 mA the extracted devices give VOL 0.385 V and
       vddio - VOH 0.387 V, and about 0.6 Ohm of PMOS strap and via adds
       9 to 10 mV (reckoned), which leaves about 4 mV of the 0.4 V budget.
     - The PMOS drain straps widen from 1.0 to 1.2 um. The drive bench on
       the extracted netlist with its wiring decides.
     - The IOH row of the drive bench on the extracted cell
       (``inout_16ma_drive``): 16.48 mA at ss, VOH at vddio - 0.4 V, in the
       sign-off run named in the datasheet.


4 Findings of the bench step
============================

The table below gives the findings made while the benches of build-order
step 2 were built and run on the extracted ``rhio_inout_16ma``. G1 led to a
change of the receiver, which a review of the change (one reviewer with only
the bench issue and the changed design, working on the kit's models) then
examined. Its findings are F1 to F5. Figures of G3 to G6 come from the
sign-off run named in the datasheet.

.. list-table:: Findings of the bench step
   :header-rows: 1
   :widths: 5 35 8 28 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - G1
     - The kit's ``dantenna`` on ``rx_in`` stops every transient in which a
       driven pad edge moves ``rx_in`` quickly: "Timestep too small" at the
       diode in the truth bench at ss and in the toggle, delay, pad
       capacitance and receiver benches, or femtosecond steps until the
       step bound fails the run. A lone ``dantenna`` behind 400 Ohm with a
       3.3 V to 0 V step in 0.2 ns stalls at 25, 70, 100 and 125 C, and
       none of chgtol, reltol, abstol, vntol, gmin, rshunt, method=gear,
       maxord, trtol, itl4 or klu carried it through (runs made while the
       benches were built, not kept in the project). The review found the
       cause in the ``darea`` and ``dperim`` cards: a transit time of
       0.7 us with a soft reverse breakdown (nbv 48.9 and 112.1). A copy
       with tt = 0 runs. The card's own remark says it is made for the
       reverse direction.
     - high
     - The clamp of ``rx_in`` to iovss is now a gate-grounded
       ``sg13_hv_nmos`` (two fingers of 2 um at L 0.45 um, gate, source
       and body on iovss). The kit's models stay as they are. The
       ``dpantenna`` to iovdd stays, since its card (tt 1 ps) never stalled
       in the review's runs.
     - Every bench of the sign-off runs at tt and ss without solver
       options. lvs and drc of the changed cell.
   * - F1
     - The change text first blamed the transit time alone. The stall needs
       the soft breakdown as well (nbv = 1 also runs), and the kit's own
       ``sg13g2_SecondaryProtection`` stalls in the same way.
     - low
     - G1 gives the cause as found. Any bench that must simulate a
       ``dantenna`` (the kit's cell in the upset study) meets the stall.
     - The review's decks, not kept in the project.
   * - F2
     - Positive pad excursions are not clamped in the model, before or
       after the change. The ``dpantenna`` card has a series resistance of
       about 54 kOhm at 3.2 um2, so with the pad 1 V above vddio ``rx_in``
       follows to within 3 mV. The NMOS has no snapback model.
     - low
     - None here. No clamp voltage is quoted for positive excursions, and
       the primary pad diodes of the hardening issue take that stress.
     - The ESD bench of build-order step 4, not built yet.
   * - F3
     - The ``rppd`` secondary resistor (w 2 um, l 2.5 um) measures 358 Ohm
       at tt and 394 Ohm at ss, not the 496 Ohm that PDKMaster writes on
       its layout label. The kit's own secondary resistor measures 584 Ohm
       and 640 Ohm.
     - low
     - None yet. The datasheet quotes no resistor value. A longer resistor
       would slow the receiver and is left to the hardening of the
       receiver.
     - Not covered by a check.
   * - F4
     - The CDL writes the clamp as two devices without drain areas, which
       gives 1.36 um2 of drain on ``rx_in`` in a CDL simulation against
       0.76 um2 in the layout. The receiver schematic bench still said that
       the dantenna forced DC sweeps.
     - low
     - The benches simulate the extracted netlist, which carries the drawn
       areas, so no figure uses the CDL's. The bench's comment now says why
       its sweeps are DC.
     - lvs compares W and L only.
   * - F5
     - A netlist extracted before the change still held the ``dantenna``.
     - low
     - The sign-off extracts the cell afresh in every run.
     - ``signoff run``.
   * - G2
     - Magic's resistance extraction of ``rhio_inout_16ma`` exits on a
       signal 11 (``parasitics = "rc"``), so the benches see wire
       capacitance but no wire resistance. IOH at ss is 16.48 mA against
       16 mA, and the drain straps add about 9 to 10 mV at 16 mA (D4,
       reckoned).
     - medium
     - None yet. The cell is signed off with ``parasitics = "c"``, and the
       datasheet says that the figures leave out wire resistance.
     - Not covered. ``signoff extract`` with ``parasitics = "rc"`` fails.
   * - G3
     - With ``vdd`` at 0 V and ``iovdd`` ramping in 10 us, the pad current
       spikes for one to two nanoseconds while ``iovdd`` passes about
       0.84 V: 2.89 uA at tt and 1.24 uA at ss, against 1 uA. The settled
       currents are under 0.01 uA, so no driver conducts once ``iovdd`` is
       up. With Gear's method the spike at tt was 1.56 uA with 10 ns steps
       and 2.82 uA with 1 ns steps (runs made while the bench was built, on
       the cell before the ring trial of section 5, the second one the bench
       as signed off then), so its height is not yet resolved.
     - medium
     - None yet. The row stays pending with its figures. The node that
       switches at 0.84 V was not probed.
     - ``inout_16ma_powerdown`` (1 ns steps, Gear's method).
   * - G4
     - The rising delay misses its rows: 2.251 ns at tt against 2.14 ns and
       3.662 ns at ss against 3.64 ns. The falling delay holds (1.660 ns and
       2.683 ns). The PU path is about 0.6 ns slower than the PD path.
     - medium
     - The hardening makes the level shifters and buffers faster until
       every delay row holds with the C-elements (review of the hardening
       change, E1). The rows stay pending.
     - ``inout_16ma_delay``.
   * - G5
     - The pad capacitance is 0.610 pF at tt and 0.633 pF at ss against
       0.6 pF. Of the 0.610 pF at tt, 344 fF is wiring (199 fF in one
       capacitor to iovss and 108 fF in one to iovdd, the pad wiring over
       the supply buses), 140 fF the PMOS drain junctions, 41 fF the NMOS
       drain junctions, 40 fF gate overlap and 45 fF behind the rppd. The
       first review's estimate of 0.15 pF for the driver (R11) left out the
       wiring.
     - medium
     - None yet. The primary diodes of the hardening issue will add to it,
       so the pad wiring over the supply buses is the part to shrink. The
       row stays pending.
     - ``inout_16ma_padcap``, and ``tests/figures/test_padcap_hand.py``,
       which sums these parts from the extracted netlist and the kit's
       model cards and holds the figure to within 10 %.
   * - G6
     - The toggle rate (275.1 MHz at tt, 169.2 MHz at ss) is set by the
       pre-driver, not by the drive. Single edges of the whole cell into
       10 pF allow 438 MHz at tt and 270 MHz at ss. Above
       the measured rate the pad's high level drops from 3.03 V to 1.56 V
       within 20 MHz, as the pre-driver shortens each pulse.
     - low
     - None needed, since the row asks for 50 MHz.
     - ``inout_16ma_toggle``, and ``tests/figures/test_second_runs.py``,
       which requires the figure to lie between half of and the rate
       reckoned from single edges.
   * - G7
     - With ``vdd`` at 0 V, faster ``iovdd`` ramps give larger peaks, and a
       100 ns ramp turns the NMOS driver briefly on into a pad held at
       ``iovdd``.
     - low
     - None. 10 us is the fastest supported ramp.
     - Not covered.


5 Findings of the ring trial
============================

The cells were tried as a ring builder would use them, beside the kit's cells
in an OpenROAD pad ring and in the kit's KLayout deck. That trial found K1
to K4 on the build before this step, and K5 to K7 came up during the
repair. A review of the repair (one reviewer with only the repair issue and
the changed design, working on the built cells, the kit's deck, Magic and
OpenROAD) found K8 to K10. It also ran the kit's deck on 42 further seams
(the fillers beside every other kind of kit pad cell and kit filler, and
beside ``rhio_inout_16ma``), a ring side with both corners placed by
OpenROAD, and a routed connection to each of ``c2p``, ``c2p_en`` and ``p2c``
through OpenROAD's global and detailed router. None of these showed a
fault. A second review, of the fix of K8 and K9, found K11 to K13. It ran
the kit's deck with ``rhio_inout_16ma`` beside each of the 21 kinds of kit
pad cell and filler, and once with the extra rules, extracted the cell
alone and a flattened row in Magic, and measured the stubs' spacing to the
island and the straps' spacing to the kit's Metal2 at the seam, with no
fault found.

.. list-table:: Findings of the ring trial
   :header-rows: 1
   :widths: 5 35 8 28 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - K1
     - ``rhio_filler_1`` or ``rhio_filler_2`` between ``sg13g2_IOPadIOVss``
       and ``sg13g2_Filler200`` gives three NW.b1 errors in the kit's deck,
       at y 147.73 to 149.27 um and 166.23 to 167.77 um. The kit's cells
       and fillers carry two NWell bands there through both edges, and the
       fillers carried only the iovdd band, so the kit's bands stopped 0.14
       to 1.14 um apart. The four fillers of the old build give six NW.b1
       errors in the probe's filler seams.
     - high
     - Every filler draws every NWell and pSD band that crosses the edges
       of the kit's fillers, measured from the kit's GDS at build time. The
       core-side NWell bands are on vdd with an ntap strip each, tied to the
       Metal3 vdd rail in the 5 and 10 um fillers.
     - ``tests/kit/test_edges.py``, and the filler seams of
       ``tests/checks/test_ringprobe.py``, which pass on the built fillers and
       find NW.b1 on fillers built with
       ``tests/faults/filler_core_bands.patch``.
   * - K2
     - The LEF obstructions covered only what was drawn, so a router could
       run core wires over the cell between its rails (for instance Metal4
       between y 155.8 and 162.2 um), where the kit's
       ``sg13g2_IOPadInOut16mA`` obstructs Metal1 to TopMetal1 over the
       whole cell.
     - high
     - Metal1, Metal2, Via1 and Via2 are obstructed over the whole cell and
       Metal3 to TopMetal2 up to the highest rail of each, minus the pins.
     - ``tests/checks/test_lefcompare.py`` on every committed LEF, and
       ``tests/views/test_lef.py``.
   * - K3
     - ``rhio_filler_1``'s obstructions reached 0.32 to 0.5 um past its
       1 um boundary, because its top-metal rails are drawn past both edges
       to reach TM1.a and TM2.a.
     - low
     - Obstructions are cut at the boundary.
     - ``tests/checks/test_lefcompare.py`` and ``tests/views/test_lef.py`` (a shape
       0.005 um past the boundary).
   * - K4
     - ``c2p``, ``c2p_en`` and ``p2c`` had Metal2 pins only, where the
       kit's cells add a 0.5 x 0.29 um Metal3 shape at the top edge and
       Metal3 is the platform's horizontal pin layer.
     - medium
     - The Metal3 shapes of the kit's LEF are drawn as pins, joined to the
       Metal2 pins by one Via2 each.
     - lvs and lef of the sign-off, ``tests/checks/test_lefcompare.py`` (pin
       layers and shapes), and ``tests/test_ring_example.py``.
   * - K5
     - ``rhio_inout_16ma`` does not continue the kit's two core-side NWell
       bands nor the core-side pSD band, so the kit's core-side guard bands
       stop at its edges. Its substrate island spans y 149.07 to 163.84 um
       over the height of the first NWell band and the pSD band.
     - medium
     - The cell continues all three bands into its keep-out, as stubs
       that end one NWell space (0.62 um) short of the island. Each NWell
       stub carries a tie on the band's supply, taken to a Metal3 rail
       inside the keep-out. The band does not run across the cell, because
       the island fills its height and the pSD band would cross the core
       row's NMOS diffusion.
     - ``test_inout_continues_every_band`` and
       ``test_inout_continues_or_clears_every_band`` in
       ``tests/kit/test_edges.py``, and the ring probe.
   * - K6
     - The fillers' pSD band under the core rails carries no ptap, where the
       kit's fillers tie it to vss, so the kit's vss substrate ties pause
       over the width of a library filler.
     - low
     - None. Magic joins every ptap on the common substrate into one net,
       so a vss ptap in a filler would join vss to iovss in extraction
       (architecture, section 4.2).
     - ``tests/kit/test_edges.py`` (the band is drawn).
   * - K7
     - The fillers' TopMetal2 is obstructed from the bottom edge, where the
       kit's fillers leave the first 8.5 um open.
     - low
     - None needed. That strip lies at the die edge, away from the core
       side where wires come in, and the kit's own pad cells obstruct it.
     - ``tests/checks/test_lefcompare.py``, which allows extra obstruction only
       where the kit's cell is not open from its top edge.
   * - K8
     - The repair first put both core-side NWell bands on vdd, by their
       height under the core rails. The kit's pad cells tie the lower band
       (y 147.73 to 149.27 um) to iovdd, through a Metal1 strip, Via1, a
       Metal2 strap at x 79.18 to 79.79 um and Via2 to the Metal3 iovdd rail
       at y 93.5 to 119 um, and only the upper band to vdd. Every 5 or 10 um
       filler then joined iovdd to vdd at a kit pad cell, directly or
       through a run of fillers: traced on Metal1 to Metal3 beside
       ``sg13g2_IOPadIOVss``, ``sg13g2_IOPadVdd`` and ``sg13g2_IOPadIn``,
       and in Magic's extraction of ``sg13g2_IOPadIOVss``,
       ``rhio_filler_5`` and ``sg13g2_Filler200``, where one node held both
       supplies. The kit's deck cannot see a short, and the ring probe ran
       only the deck.
     - high
     - The net of each NWell band is traced in every kit pad cell and
       filler, from the rail labels through metal, vias, contacts and NWell
       ties, and the cells that tie a band must agree on one supply. The
       lower band's tie in a wide filler runs on a Metal2 strap of its own
       to the Metal3 iovdd rail. The ring probe traces the row's supply
       nets the same way and counts every pair of supplies on one net.
     - ``test_built_row_keeps_four_supply_nets`` and
       ``test_net_trace_catches_the_planted_supply_short`` in
       ``tests/checks/test_ringprobe.py`` (planted fault
       ``tests/faults/core_bands_on_vdd.patch``), ``tests/checks/test_nets.py``.
   * - K9
     - A run of only 1 and 2 um fillers between two ``rhio_inout_16ma``
       left the fillers' core-side NWell bands floating. With a 2 and a
       1 um filler between two of the cells, the NWell net spanned only x 80
       to 83 um and reached no Metal3 shape. ``place_io_fill`` fills a 3 um
       gap with exactly that pair.
     - low
     - The bidirectional cell ties its core-side stubs to their supplies
       at both edges (K5), so the fillers' bands are tied through the
       Metal1 strips at the seams.
     - ``test_narrow_fillers_between_library_pads_are_tied`` in
       ``tests/checks/test_ringprobe.py``.
   * - K10
     - ``rhio_filler_1`` draws its TopMetal1 rails 0.32 um past its
       boundary in the GDS, although its LEF now stops at the boundary.
     - low
     - None needed. TM1.a asks for 1.64 um of TopMetal1, more than the
       cell is wide, and the kit's 1 um ``sg13g2_Filler200`` draws its
       TopMetal1 0.34 um past both edges. The rails of the neighbours
       overlap it exactly, and the kit's deck found nothing at any seam.
     - ``tests/checks/test_ringprobe.py`` (``rhio_filler_1`` beside kit cells and
       beside ``rhio_inout_16ma``).
   * - K11
     - The net trace of the ring probe saw only NWell ties and metal, and
       read supply labels only on the rail metals' label purpose. Two rails
       joined through n+ diffusion outside a well, p+ diffusion or a poly
       wire gave no short, nor did a label on the pin purpose or on
       Metal1.
     - low
     - Diffusion cut by every gate and poly cut by every resistor body
       (PolyRes) are traced too, NWell joins only n+ diffusion, and labels
       are read on the label and pin purposes of every metal. The kit's 22
       pad cells, fillers and corner show no short under the wider trace,
       and the build before K8 still shows iovdd on vdd.
     - ``tests/checks/test_nets.py`` (diffusion, poly, a gate and a resistor body
       across the conductor, the pin purpose and Metal1 labels).
   * - K12
     - Stale text: the README and the keep-out's description said that
       every Metal1 and Metal2 shape apart from the edge bands keeps
       2.42 um from the edges, where the stubs' iovdd ties run at x 0.44 to
       1.04 um from y 118 to 148.65 um. The header of
       ``tests/faults/filler_core_bands.patch`` still called both core-side
       NWell bands vdd.
     - low
     - Both texts name the stubs' ties, and the header no longer gives the
       bands a net.
     - Reading, no test.
   * - K13
     - The ring probe never abutted two ``rhio_inout_16ma``, the seam where
       the iovdd straps of the two cells face each other 0.88 um apart.
       The reviewer's own run of that seam was clean.
     - low
     - The probe's row now holds the pair.
     - ``tests/checks/test_ringprobe.py``.


6 Review of the hardening change
================================

A review of the planned hardening ("Design review of the hardening change")
compared four variants of the pre-driver at ss and tt and chose C-elements on
the four gate lines and a duplicated receiver. One reviewer, with only the
requirements and the changed plan, then worked cases through it on the
extracted first cell and the kit's models. The figures below are that
review's, and the severity is the one it gave. The change itself is not
built yet, so no finding has a fix in the cell.

The table below gives each finding with its planned fix and its cover.

.. list-table:: Review of the hardening change
   :header-rows: 1
   :widths: 5 35 8 28 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - E1
     - The delay rows already fail on the drawn cell (rise 2.246 ns at tt
       and 3.659 ns at ss against 2.14 ns and 3.64 ns, about 1.0 to 1.7 ns
       of it wiring). A C-element switches on the later copy, 0.34 ns
       behind at ss, and adds 0.3 to 0.5 ns, so three of the four delay
       rows would fail.
     - high
     - The level shifters and buffers are to be made faster until every
       delay row holds with the merge, the skew and the wiring
       (architecture, section 3.1). Not built yet, with the hardening.
     - The delay bench on the extracted cell (``inout_16ma_delay``) in the
       sign-off. The rise rows stay pending at 2.251 ns (tt) and 3.662 ns
       (ss).
   * - E2
     - A strike of 0.2 pC on one copy's power-down sense node holds that
       copy off for 84 ns (104 ns at 1 pC). The C-elements then hold every
       gate line, and a ``c2p`` edge at 5 ns never reaches the pad. The
       four steady states of the upset study never toggle ``c2p``, so the
       study would pass the node.
     - high
     - Each control is to recover within a strike's length or have its
       override filtered (architecture, section 3.1), and the study gains
       a fifth state that toggles ``c2p`` 1 ns after the strike, with the
       edge rows (``*_qcrit_edge``, section 5). Not built yet.
     - None yet. The upset study and the hardening, build-order step 5,
       not built yet. The ``*_qcrit_edge`` rows stand in
       ``signoff/pending``.
   * - E3
     - A pad-voltage window of 5.3 V at 0.5 A is out of reach. A diode of
       the kit's size drops about 3 V at 0.5 A, which leaves the clamp
       2.28 V and needs about 3,230 um of ``sg13_hv_nmos`` at ss, 98 % of
       the cell. Magic extracts the diodes as ``dantenna`` and
       ``dpantenna``, which need about 1 kV to pass 0.5 A, so a bench would
       see only the driver drains.
     - high
     - The diodes are to be the kit's ESD devices, mapped to its ESD models
       through the project's own extraction. The rows bound the diode
       current per um of perimeter at 1.33 A by the kit's 2 kV diode
       (23 mA/um, tt) and hold the pad voltage at or under the kit's cell
       on the same bench, as a goal (architecture, sections 3.1, 3.2, 6.4
       and 8). The 5.3 V rows were withdrawn before they landed.
     - None yet. The pad diodes and the ESD bench, build-order step 3, not
       built yet. The ``*_esd_density`` rows stand in ``signoff/pending``.
   * - E4
     - The study as first planned needs 1,680 runs per corner for the
       changed cell, at 8.1 s a run: 57 minutes on 8 cores for this cell
       alone, against 30 minutes for every cell.
     - medium
     - CI strikes each node at 2 pC and bisects only where it upsets, runs
       the pairs at ss only, and leaves the 10 pC range to a run outside CI
       (architecture, section 5).
     - None yet. The upset study, build-order step 5, not built yet.


7 Findings of the bench repair
==============================

Two readings of the benches of build-order step 2 and a seeded draw of 40
faults on the extracted ``rhio_inout_16ma`` (each fault one changed device
or net, run through the eight benches at tt and judged as the sign-off
judges them) found M1 to M5. The draw's figures and seed are its own and
its decks are not kept in the project. The specification gained five rows
for them (``inout_16ma_hysteresis``, ``inout_16ma_loopback``,
``inout_16ma_powerdown_static``, ``inout_16ma_leakage_vdd`` and
``inout_16ma_leakage_iovdd``). M6 came up while the leakage bench was
built. M7 to M9 are faults of the same draw that no bench of the repair can
see, and they stand in ``signoff/pending`` under ``library:draw``.

The table below gives each finding with its fix and its cover.

.. list-table:: Findings of the bench repair
   :header-rows: 1
   :widths: 5 35 8 28 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - M1
     - The toggle bench took one minimum and one maximum over the three
       judged cycles together, so a pad that follows only one ``c2p``
       pulse in three passed (0.0 V to 3.3 V on a half-rate pad at
       275 MHz). A unit test held the pooled reading in place.
     - medium
     - Each judged cycle, one period from its ``c2p`` rise, must hold
       exactly one rise through 90 % of vddio and one fall through 10 %.
       The toggle rates are unchanged by it (275.1 MHz at tt and
       169.2 MHz at ss in the sign-off run named in the datasheet).
     - ``tests/bench/test_bench_inout.py``, where a half-rate pad whose pooled
       levels span 0 V to vddio must fail and a full swing must pass, with
       cases just past each level. ``tests/figures/test_second_runs.py``
       brackets the rate with single edges.
   * - M2
     - With the Schmitt trigger's lower NMOS gated by ``c2p_en``, the trip
       points stayed inside their rows (1.257 V and 1.071 V, hysteresis
       0.19 V instead of 0.56 V), and ``p2c`` read 0 V while the cell
       drove the pad to 3.3 V. No bench read ``p2c`` while the cell drove.
     - medium
     - The receiver bench prints ``hysteresis_v``, held to at least 0.3 V,
       and the truth bench reads ``p2c`` at the end of every visit with OE
       high (``loopback_wrong_rows``, no row may be wrong).
     - The rows ``inout_16ma_hysteresis`` and ``inout_16ma_loopback`` in
       the sign-off at tt and ss. ``tests/figures/test_second_runs.py``
       compares the hysteresis with the DC transfer curves and the loopback
       count with a transient of its own. ``tests/figures/test_netlist_faults.py``
       plants three faults of the Schmitt trigger in a copy of the extracted
       netlist at tt. In its run on a clean clone of ``dfd01ed``, the
       feedback NMOS fed from ``c2p_en`` gives a
       hysteresis of 0.208 V, the lower NMOS's source on ``c2p_en`` gives
       one wrong loopback row, and its gate on ``c2p_en`` stops the receiver
       bench without a figure. The draw's trip points of 1.257 V and
       1.071 V were not reproduced by any of the three.
   * - M3
     - With copy A's power-down inverter unable to pull its node low, the
       pad sourced 39 mA with ``vdd`` at 0 V and the pad at 0 V, settled,
       but the only power-down row was pending for the ramp spike, so the
       sign-off would have reported it as open. With copy B's PD path
       without its power-down hold the bench passed, because the unpowered
       level shifter happened to settle in the safe state.
     - high
     - The power-down bench prints the settled pad current as
       ``static_ua``, its own row, and runs the settled case twice more
       with the outputs of every level shifter of both copies set by
       initial conditions, once to the state that asks for PU low and PD
       high and once to the other. The outputs carry net labels in the
       layout so that the extracted netlist names them, and the bench fails
       unless each output starts at its set level.
     - The row ``inout_16ma_powerdown_static`` in the sign-off at tt and
       ss. ``tests/figures/test_second_runs.py`` compares the currents from
       the unsafe start with an operating point solved from the same state.
       ``tests/figures/test_netlist_faults.py`` plants both faults of the
       case in a copy of the extracted netlist at tt. In its run on a clean
       clone of ``dfd01ed`` the settled run from the unsafe start draws
       39,300 uA (copy A's inverter) and 28,300 uA (copy B's PD path)
       against the row's 1 uA.
   * - M4
     - No figure bounded the static supply currents. A fault that hangs
       copy A's level shifter on copy B's core NOR drew static ``vdd``
       current with OE and Dout high, and nothing measured it.
     - medium
     - The leakage bench (``inout_16ma_leakage``) takes operating points of
       six states, OE high with Dout low and high and the pad unloaded, and
       OE low with the pad at 0 V and at vddio and Dout low and high, and
       prints the largest ``vdd`` and ``iovdd`` currents.
     - The rows ``inout_16ma_leakage_vdd`` and ``inout_16ma_leakage_iovdd``
       in the sign-off at tt and ss. ``tests/figures/test_second_runs.py``
       compares each with the settled current of a power-up transient in
       the state that gave it.
   * - M5
     - The datasheet said that the ss figures use worst-case capacitors,
       but the extracted wiring capacitance is one nominal extraction used
       at both corners, and its table named a run two layout changes old.
     - low
     - The datasheet says that only the kit's device models change with
       the corner, and its whole table comes from the sign-off run it
       names.
     - ``doc/datasheet.rst``, section 1.3.
   * - M6
     - The largest DC ``iovdd`` current is 1.10 uA at tt and 0.60 uA at
       ss in every state (the sign-off run named in the datasheet), against
       at most 0.16 nA and 1.7 nA for the kit's cell in its Liberty
       files. The two power-down pull-ups (0.3 um by 18 um, gate on
       ``vdd``) stay on while ``vdd`` is up and work against their sense
       NMOS. The schematic bench gives each control 0.550 uA at tt and
       0.299 uA at ss (``python -m padring.schematic_bench`` on commit
       ``3999c7c``); twice that comes within 1.1 % of the figure.
     - low
     - None here, because the figure meets its 10 uA row. The power-down
       control is redrawn with the hardening (review E2), which is to
       weigh this current against the control's recovery time.
     - The row ``inout_16ma_leakage_iovdd``.
   * - M7
     - No figure times ``c2p_en`` falling to the pad released. A NOR input
       on ``oen_b`` a quarter of its width changed no figure.
     - medium
     - None yet. The Liberty characterisation adds the three-state disable
       arc.
     - None yet. ``library:draw:disable_time`` stands in
       ``signoff/pending``.
   * - M8
     - Removing the receiver's second grounded-gate clamp changed no
       figure, because no bench stresses ``rx_in``.
     - low
     - None yet. The ESD bench of build-order step 4 stresses the pad.
     - None yet. ``library:draw:receiver_clamp`` stands in
       ``signoff/pending``.
   * - M9
     - Four faults that join the two pre-driver copies changed no figure
       that is met, because both copies compute the same levels.
     - medium
     - None yet. The upset study strikes one copy and sees the join.
     - None yet. ``library:draw:copy_joins`` stands in
       ``signoff/pending``.

8 Findings of the generator repair
==================================

The repair of the generator's inputs (rule table, sizing files and frame)
and the package's folders had a review of its own. A reviewer who saw only
the issue and the changed design rebuilt the cells from changed copies of
the inputs, ran the kit's KLayout deck on rows of library and kit cells,
and compared the views with a build of the commit before the change. N1 to
N5 are the faults the issue named, N6 to N8 came up during the repair, and
N9 to N19 are the review's. Every rebuild of the repair was compared shape
by shape with the build made before its step. The committed CDL and LEF
views stayed byte-equal, and the GDS changed only where N4 and N6 say.

The table below gives each finding with its fix and its cover.

.. list-table:: Findings of the generator repair
   :header-rows: 1
   :widths: 5 35 8 28 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - N1
     - Rebuilt with Gat.c and pSD.c at 0.30 um, Cnt.f at 0.20 um, NW.e1
       at 0.90 um and HR.1 at 2.00 um in a copy of the rule table, every
       layer of ``rhio_inout_16ma`` and ``rhio_filler_10`` came out
       identical. The MOS row, the channel and the guard rings used typed
       values (stripe width, gate bus reach, pSD by 0.18 um and NWell by
       0.31 um).
     - medium
     - The canvas carries the rule table, and the layout helpers take
       every rule value from it by name. A name the table lacks stops the
       build. Values that PDKMaster also applies to the devices it places
       (Gat.c at the device end caps, the contact rules) come from its
       technology there, and the table is held equal to it.
     - ``tests/cells/test_inputs.py`` (NW.c from 0.31 to 0.40 um must move
       the NWell of both ntap guard rings by 0.09 um; the planted fault
       ``tests/faults/literal_ring_well.patch`` types 0.31 back and must
       fail it; a table without NW.c must stop the build).
       ``tests/kit/test_rules.py`` holds the table to the kit's DRC values
       and to PDKMaster.
   * - N2
     - The ``[guard]`` ring width and space of the sizing file were never
       read. The drivers used a typed 1.0 um for both.
     - medium
     - ``InoutSpec`` carries the guard ring from the sizing file, the
       drivers and their rail taps draw it, and a width under HR.1 stops
       the specification.
     - ``tests/cells/test_inputs.py`` (ring width 1.0 to 1.2 um must give
       four rings 1.2 um wide, 1.0 um apart), ``tests/cells/test_specs.py``
       (0.995 um fails, 1.0 um passes).
   * - N3
     - The bidirectional cell placed its drivers, drain bus, gate matrix,
       power-down strip, vss tap and core row at rail heights typed from
       the kit's LEF (66.0, 67.5, 58.0, 60.70 to 65.30, 95.5, 131.0,
       140.6 and 155.30 um).
     - medium
     - ``Floorplan`` takes each height from a named rail of the frame
       with a stated offset, and the core row from the Metal3 vdd rail.
     - ``tests/cells/test_inputs.py`` (the lower iovdd rail moved from
       66.0 to 66.5 um in a copy of the kit's LEF must lift the PMOS
       driver's rings by 0.5 um), ``tests/cells/test_specs.py`` (the kit's
       heights).
   * - N4
     - The fillers' tap strips stood at heights typed from the kit's GDS
       (ntaps at 19 and 47 um, ptaps at 77, 105 and 129.5 um), and no test
       held them to the kit.
     - low
     - The build measures the Metal1 tie strips at the edges of the kit's
       fillers and places one 1 um tap strip in the middle of each. The
       ptaps moved to 76.78, 102.09 and 127.395 um.
     - ``tests/kit/test_edges.py`` (the kit's strips, and every cell's
       edge Metal1 against them), ``tests/cells/test_specs.py``, and the
       filler seams of ``tests/checks/test_ringprobe.py``.
   * - N5
     - The GDS layer pair of the cell boundary was defined in four
       modules, and other layer numbers in six.
     - low
     - One layer table, ``padring/kit/layers.py``.
     - ``tests/kit/test_layers.py``, which holds every entry to the kit's
       layer properties.
   * - N6
     - The bidirectional cell's ring-side NWell and pSD stubs reached a
       typed 1.62 um into the cell at each edge.
     - low
     - The stubs reach the tie's edge plus NW.e1, the kit's own tie
       enclosure, 1.48 um. The ties span the kit's tie strips of their
       band and must keep NW.e and pSD.c1 inside it.
     - ``tests/kit/test_edges.py`` (bands continued, seams),
       ``tests/cells/test_specs.py`` (a strip 0.005 um too close to the
       band's edge fails), and the ring probe.
   * - N7
     - The fillers' core-side Metal1 tie strips (148.35 to 148.65 and
       166.85 to 167.15 um) are 0.07 um longer at each end than the kit's
       (148.42 to 148.58 and 166.92 to 167.08 um), so a check that each
       strip lies inside a kit strip fails on the built fillers.
     - low
     - None needed. The library's strip holds the kit's whole, so the two
       merge with no notch. The seam check accepts a strip that lies
       inside a kit strip or holds every kit strip it meets, and keeps
       M1.b from the others.
     - ``tests/kit/test_edges.py`` (test_seam_faults, with cases just
       under M1.b from either neighbour, and the built cells).
   * - N8
     - Nothing checked that a driver's poly gate bus, drawn Gat.c plus
       Gat.b past the diffusion, clears the inner guard ring within the
       1.8 um left for it.
     - low
     - The driver stops the build when Gat.c, Gat.b, the bus and Gat.d
       need more than that room.
     - ``tests/cells/test_specs.py`` (Gat.c at 1.15 um passes, 1.155 um
       fails).
   * - N9
     - The gate matrix takes its height from the upper iovdd rail and the
       power-down strip from the upper iovss rail. With the iovss rail
       lowered from 126.0 to 124.5 um, or the iovdd rail raised from 93.5
       to 95.0 um, in a copy of the kit's LEF, the build passed and the
       power-down NWell overlapped the matrix's ptap strip by 0.10 um
       (5.224 um2). The kit's deck found NW.f1 twice.
     - medium
     - The build stops when the power-down NWell keeps less than NW.f1
       from the matrix's ptap strip.
     - ``tests/cells/test_inputs.py`` (both rail moves must stop the
       build at -0.100 um).
   * - N10
     - With 4 (or 2) fingers a side the build passed, and the four gate
       lines fell inside the gate matrix on one Metal2 polygon with its
       iovdd strap. The kit's deck found M2.b and M2.e. The matrix's right
       limit was typed for 8 fingers.
     - medium
     - The matrix and the power-down devices end a stated 1.34 um left of
       the first gate line, so other finger counts stop the build (4
       fingers: no order of the channel's stubs; 7 fingers: copies A and
       B overlap). The floorplan of ``rhio_inout_16ma`` holds 8 fingers
       only, and the output ladder needs its own floorplan on the same
       ``InoutSpec``.
     - ``tests/cells/test_inputs.py`` (4 and 7 fingers must stop the
       build).
   * - N11
     - The first test of the rule table changed Gat.c and required the
       gate buses to move. It passed although 178 end caps that PDKMaster
       draws kept 0.18 um, so it passed on a layout that did not meet the
       new value.
     - medium
     - The test now changes NW.c, which only the generator draws, and
       the rules that PDKMaster shares are named as PDKMaster's (N1).
     - ``tests/cells/test_inputs.py``.
   * - N12
     - Rebuilt with TGO.a at 0.35 um, the gate matrix did not change. Its
       ThickGateOx, its NWell around the ntap strips and the PMOS band
       (0.70 um) and its pSD edge (0.45 um) were typed.
     - medium
     - Each is the rule (TGO.a, the larger of NW.c1 and NW.e1, pSD.i1)
       plus a named slack (0.03, 0.08 and 0.05 um), and the channel's
       height counts in the track pitch.
     - Not covered by a test of its own. The rebuild of the repair gave
       the same GDS.
   * - N13
     - With pSD.c at 0.25 um, the bidirectional cell's edge ptap ran 65.07
       to 140.10 um and overlapped the kit's strips 65.00 to 89.56 and
       115.62 to 140.17 um in part.
     - low
     - The edge ties span the kit's tie strips of their band (N6).
     - ``tests/kit/test_edges.py`` and ``tests/cells/test_specs.py``.
   * - N14
     - With NW.e1 at 0.75 um, the bidirectional cell's build stopped inside
       PDKMaster ("rows (0) and columns (2) need to be integers greater
       than zero"), where the filler gives a clear message.
     - low
     - One core tie check for fillers and stubs
       (``padring/layout/padframe.py``).
     - Not covered by a test of its own.
   * - N15
     - The channel's stub ends and the single vias took the Metal1 via
       rules for their Metal2 (V1.c1). Rebuilt with V1.c1 at 0.08 um,
       2.77 um2 of Metal2 changed.
     - low
     - Rows M2.c and M2.c1. A via's metal takes the larger enclosure of
       the two metals, and Metal2 ends take M2.c1.
     - ``tests/kit/test_rules.py``, which reads M2.c and M2.c1 from the
       kit deck's messages because its values file lacks them.
   * - N16
     - The iovdd riser at the left edge stood at typed x 2.62 to 2.92 um,
       so with NW.b1 at 2.0 um (keep-out 2.62 um) its metal came inside
       the keep-out. The matrix NWell (x 2.32 um) and the PMOS driver's
       outer pSD (2.34 um) lie inside the keep-out in the kit's frame, as
       the README says.
     - low
     - The riser stands at the keep-out plus 0.20 to 0.50 um. The wells
       inside the keep-out stay, and the ring probe decides every seam.
     - None for the keep-out. Only band crowding is tested.
   * - N17
     - The specification objects were frozen, but the frame's pin table
       and the rule values inside them could be changed, and every
       specification shared the frame's.
     - low
     - Both are read-only mappings. The specifications hold mappings, so
       they cannot be hashed, and nothing needs them to be.
     - ``tests/cells/test_specs.py``.
   * - N18
     - The seam check of ``tests/kit/test_edges.py`` compares heights
       only, so a strip of the other supply inside a kit strip passes it.
     - low
     - None. The ring probe's net trace counts every pair of supplies on
       one net across the row.
     - ``tests/checks/test_ringprobe.py``.
   * - N19
     - The numbers left in ``padring/layout/`` and ``padring/cells/`` are
       floorplan and margin choices, and only reading tells one from a
       rule value in disguise.
     - low
     - None. Each is named at the head of its module, and the rule
       behind a margin is named beside it.
     - Reading only.


9 Findings of the upset study
=============================

The upset study was built on the extracted ``rhio_inout_16ma`` and on the
kit's cell from its netlist. The findings below came up while it was built
and run. The figures are those of the sign-off run named in the datasheet,
and the runs named in each row.

.. list-table:: Findings of the upset study
   :header-rows: 1
   :widths: 5 35 8 28 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - U1
     - The extracted devices' drain junctions barely clamp a struck node.
       A ``sg13_hv_pmos`` drain of 0.114 um\ :sup:`2` passes 0.85 uA at
       1 V forward at tt. A 1 pC strike on ``pdn_s_a`` (positive, driving
       high, ss) drove the node to 13.5 V, and it still stood at 4.7 V
       29 ns later, so a strike moved charge that a real junction would
       have carried to its well.
     - high
     - Each strike runs between the node and the substrate or well of
       its diffusion, with a diode (1e-15 A, n = 1) across it that stands
       for the struck junction in forward bias.
     - ``tests/upset/test_study.py`` (test_strike_runs_across_its_junction),
       and every run of the study.
   * - U2
     - The kit's ``dantenna`` model (``darea``: transit time 0.70 us,
       breakdown emission coefficient 48.9) collapses the time step. With
       the default options the kit's cell stalled at tt even unstruck, and
       at ss its operating point failed. With ``rshunt=1e12`` alone a
       1 pC strike on ``ngate`` stopped on a time step too small in the
       gate diode. ``gmin`` of 1e-9 carried 1 pC but not 2 pC, 1e-8
       carried 2 and 10 pC but not the unstruck falling edge at tt, which
       had not finished 100,000 time points after 150 s.
     - high
     - ``gmin=1e-7 rshunt=1e12`` for every run of the study. The kit's
       MOS models take no ``gmin``. Six runs of the drawn cell (``pdn_s_a``
       struck high at 0.1, 0.3 and 1 pC while ``c2p`` rises, tt) reached
       the new pad level at 3.74 ns with ``gmin`` at 1e-7 and at 1e-12.
     - ``kit_upset`` and ``inout_16ma_upset`` in the sign-off.
   * - U3
     - The options of U2 do not carry every run of the kit's cell. At tt
       4 of 351 runs stop on a time step too small in the ``dantenna`` of
       its secondary protection (strikes on ``pgate`` and on the PU level
       shifter's ``lvld_n`` with the pad low). At ss the unstruck rising
       edge did not finish within its 20,400 time points, nor within
       400,000 in 5 minutes. ``gmin`` of 5e-7 left 1 of 354 tt runs
       failing, and 1e-6 left 6 at tt and 7 at ss, some of them on the
       rppd model's warning that a terminal voltage passes its ``vmax``.
     - medium
     - None. The kit's cell is reported only. Its bench fails and prints
       the failed runs, and the sign-off reports its stretch row
       ``kit_inout_16ma_qcrit`` as not measured.
     - ``kit_upset`` in the sign-off.
   * - U4
     - The probe's strikes that turn a PMOS half on against a pad held
       low, which ran for 15 minutes, did not stall here. With
       trapezoidal integration, a 10 ps step limit and the strike across
       its junction, every strike of ``pu_a``, ``pu_b`` and their paths
       with the pad held low finished in about 2 s at tt and ss. The
       probe's gear integration with a 5 ps limit, without the junction,
       was tried on ``pu_a`` struck low at 1 and 2 pC with the pad held
       low, at tt and ss, for 10 ns. Each run finished in about 20 s, so
       the probe's stall was not reproduced and its cause is not
       established.
     - medium
     - Every run is bounded by ngspice's own counts (``stop after`` 20
       times the stop time over the step, ``itl4=10``), so a run that
       stalls ends as a failure and fails the study.
     - ``tests/upset/test_study.py`` (a stalled run fails the study), and
       the failed-run count of every study run.
   * - U5
     - Pairs that hold a node which upsets alone say nothing of the pair.
       Counting them put the pair figure at the nearest node pair of the
       cell that holds such a node, and 247 pair runs upset at ss.
     - medium
     - A pair runs only on the criteria that neither of its nodes upsets
       alone at 1 pC in that state, and only an upset there counts. 69
       pair runs upset so at ss, the nearest 0.30 um apart (``pd_m`` and
       ``pd_1`` of one copy with OE low and the pad held high, on ``p2c``),
       and 137 pair runs were left out.
     - ``inout_16ma_upset`` at ss, and the pending row
       ``inout_16ma_pair_spacing``.
   * - U6
     - Pairs are struck at ss only, as the architecture's section 5 sets
       out, so the pair row has no figure at tt.
     - low
     - None. The row stays pending at tt with that reason.
     - The pending row ``inout_16ma_pair_spacing``.
   * - U7
     - The split fault is caught at tt by the mid-swing row: with both
       driver halves on copy A's gate lines, ``pu_m_a`` struck low at
       0.232 pC lifts a pad driven low past mid-swing, where the landed
       cell holds 2 pC, and a positive strike on ``pdn_s_a`` delays a
       rising edge by more than 2 ns at 0.1 pC.
     - none
     - The fault is a ``[[fault]]`` of the sign-off.
     - ``tests/faults/split_tied.patch`` in the sign-off's fault check.
   * - U8
     - With the guard rings 1.2 um wide (``tests/cells/test_inputs.py``),
       the PMOS driver widens by 0.8 um and moves the gate lines and its
       iovdd strap at their right by as much. The strap (Metal2, x 75.04
       to 75.64 um) then overlaps the ``rx_st`` line, which the receiver
       draws at x 75.6 um whatever the driver's width. The build of issue
       10 wrote that layout without a complaint. The diffusion trace of the
       build now finds ``rx_st`` joined to ``iovdd`` and stops it.
     - medium
     - None yet. The ``rx_st`` corridor and the down-shift inverter's
       columns are fixed x positions; placing them from the drivers'
       widths is left for a later change. The case stays in as a listed
       miss.
     - ``tests/cells/test_inputs.py``
       (test_sizing_value_reaches_the_guard_rings, an expected failure).
