=========
Datasheet
=========

1 rhio_inout_16ma
=================

``rhio_inout_16ma`` is a bidirectional three-state pad cell of 80 um by
180 um for the IHP SG13G2 ring, pin for pin in place of the kit's
``sg13g2_IOPadInOut16mA``. Its output driver is split into two halves, each
driven by its own copy of the pre-driver, and its receiver is a Schmitt
trigger on the ring supply behind an rppd secondary resistor.

1.1 Pins
--------

The cell has the pins below, named as the kit names them.

.. list-table:: Pins
   :header-rows: 1
   :widths: 12 14 60

   * - pin
     - direction
     - function
   * - ``c2p``
     - input
     - data from the core (Dout), on the ``vdd`` domain
   * - ``c2p_en``
     - input
     - output enable (OE), asserted high, on the ``vdd`` domain
   * - ``p2c``
     - output
     - pad level to the core (Din), on the ``vdd`` domain
   * - ``pad``
     - inout
     - bond pad, on the ``iovdd`` domain
   * - ``vdd``, ``vss``
     - supply
     - core supply and ground
   * - ``iovdd``, ``iovss``
     - supply
     - ring supply and ground

1.2 Function
------------

The pre-driver decodes OE and Dout into PU, the gate of the PMOS driver
(active low), and PD, the gate of the NMOS driver (active high), as the
table below gives. Both copies drive their own half of each driver with the
same levels.

.. list-table:: Truth table
   :header-rows: 1
   :widths: 10 10 10 10 10

   * - OE
     - Dout
     - PU
     - PD
     - pad
   * - 0
     - 0
     - 1
     - 0
     - Z
   * - 0
     - 1
     - 1
     - 0
     - Z
   * - 1
     - 0
     - 1
     - 1
     - 0
   * - 1
     - 1
     - 0
     - 0
     - 1

``p2c`` follows the pad through the Schmitt trigger in every state, so
with OE high it reads back Dout. While ``vdd`` is absent and ``iovdd`` is
up, the power-down control of each copy holds PU high and PD low, so the pad
stays at high impedance whatever state the level shifters take.

1.3 Figures
-----------

The figures below were measured by the benches of ``padring/bench`` on the
netlist that ``signoff extract`` writes (capacitance only, no wire
resistance) in the sign-off run of ``.ci/run`` on a clean clone of commit
``4da240c``. That run gave every figure of the runs on ``dfd01ed`` and
``9e644e1`` again to the digits shown, after the generator repair between
them had moved the fillers' tap strips and shortened the bidirectional
cell's ring-side edge stubs from 1.62 to 1.48 um. The corners are tt (1.20 V, 3.30 V, 25 C) and ss (1.08 V,
3.00 V, 125 C). At ss the kit's devices take its slow MOS models and its
worst-case resistor and capacitor models, but the extracted wiring
capacitance is one nominal extraction, used unchanged at both corners. The
kit's column gives ``sg13g2_IOPadInOut16mA`` from the kit's Liberty files
for the same corners (``sg13g2_io_typ_1p2V_3p3V_25C`` and
``sg13g2_io_slow_1p08V_3p0V_125C``) at the same point, where the Liberty
gives that figure. The kit's supply currents are its largest
``leakage_power`` over the states it lists, divided by the supply voltage. A
figure in bold misses its limit and stands in ``signoff/pending``.

.. list-table:: Measured figures
   :header-rows: 1
   :widths: 34 12 11 11 11 11

   * - figure
     - limit
     - tt
     - ss
     - kit tt
     - kit ss
   * - truth table, wrong rows
     - 0
     - 0
     - 0
     -
     -
   * - ``p2c`` against Dout with OE high, wrong rows
     - 0
     - 0
     - 0
     -
     -
   * - IOL at VOL = 0.4 V (mA)
     - at least 16
     - 25.91
     - 16.51
     -
     -
   * - IOH at VOH = vddio - 0.4 V (mA)
     - at least 16
     - 26.51
     - 16.48
     -
     -
   * - pad low level at 50 MHz into 10 pF, of vddio
     - at most 0.1
     - 0.000
     - 0.000
     -
     -
   * - pad high level at 50 MHz into 10 pF, of vddio
     - at least 0.9
     - 1.000
     - 1.000
     -
     -
   * - highest toggle rate into 10 pF (MHz)
     - at least 50
     - 275.1
     - 169.2
     -
     -
   * - c2p to pad, pad rising, 0.1 ns slew, 2 pF (ns)
     - 2.14 (tt), 3.64 (ss)
     - **2.251**
     - **3.662**
     - 1.714
     - 2.915
   * - c2p to pad, pad falling, 0.1 ns slew, 2 pF (ns)
     - 1.89 (tt), 3.61 (ss)
     - 1.657
     - 2.678
     - 1.515
     - 2.885
   * - pad capacitance, driver off (pF)
     - at most 0.6
     - **0.610**
     - **0.633**
     - 0.265
     - 0.272
   * - largest pad current, ``vdd`` at 0 V, 10 us ``iovdd`` ramp (uA)
     - at most 1
     - **2.89**
     - **1.24**
     -
     -
   * - settled pad current, ``vdd`` at 0 V, either level-shifter state (uA)
     - at most 1
     - 0.00006
     - 0.00633
     -
     -
   * - pad level at which ``p2c`` rises, OE low (V)
     - at most 2.0
     - 1.722
     - 1.647
     -
     -
   * - pad level at which ``p2c`` falls, OE low (V)
     - at least 0.8
     - 1.165
     - 1.094
     -
     -
   * - hysteresis, OE low (V)
     - at least 0.3
     - 0.557
     - 0.552
     -
     -
   * - largest DC ``vdd`` current, any OE, Dout and pad state (uA)
     - at most 1
     - 0.0010
     - 0.0064
     - 0.0017
     - 0.0104
   * - largest DC ``iovdd`` current, any OE, Dout and pad state (uA)
     - at most 10
     - 1.100
     - 0.605
     - 0.00016
     - 0.0017

1.4 Conditions of the benches
-----------------------------

Each figure is defined by its bench, as listed below.

.. list-table:: Benches
   :header-rows: 1
   :widths: 16 70

   * - bench
     - conditions
   * - truth
     - OE and Dout step through all four rows twice, each time after
       another row, held 150 ns each. The pad carries 2 pF and 10 kOhm to
       vddio / 2. PU and PD of both copies and the pad are read at the end
       of each visit, a level within 10 % of a rail counting as 0 or 1 and a
       pad within 10 % of vddio / 2 as Z. A row is wrong if any visit or any
       copy differs from the table. In the same run ``p2c`` is read at the
       end of every visit with OE high, on the ``vdd`` domain, and a row is
       wrong for the loopback figure if any visit differs from Dout.
   * - drive
     - Operating point with the pad held at 0.4 V (Dout low) and at
       vddio - 0.4 V (Dout high), OE high.
   * - swing
     - ``c2p`` toggles at 50 MHz (the toggle limit) into 10 pF. Over the
       last three of five cycles, the low level is the highest pad voltage
       at the end of a low half and the high level the lowest at the end of
       a high half.
   * - toggle
     - The highest ``c2p`` rate, by ten steps of log bisection between
       10 MHz and 1 GHz, at which the pad into 10 pF rises through 90 % of
       vddio exactly once and falls through 10 % exactly once in each of the
       last three of five cycles. A cycle runs for one period from its
       ``c2p`` rise.
   * - delay
     - One rising and one falling ``c2p`` ramp of 0.125 ns (0.1 ns from
       10 % to 90 %), OE high, 2 pF, from ``c2p`` at vdd / 2 to the pad at
       vddio / 2.
   * - padcap
     - OE low. The pad is ramped from 0 V to vddio in 10 ns and back, and
       the charge into it over each ramp and 15 ns after it, divided by
       vddio, gives the capacitance. The larger of the two is reported.
   * - powerdown
     - ``vdd`` at 0 V, ``c2p`` and ``c2p_en`` at 0 V, ``iovdd`` ramped from
       0 V to vddio in 10 us. One pad is held at 0 V and another follows
       ``iovdd``. The largest current into either pad from the start of the
       ramp is reported, together with the settled currents 2 us after it.
       The settled case is run twice more for 2 us with ``iovdd`` at vddio
       from the start, once with the outputs of all four level shifters of
       both copies set by initial conditions to the state that asks for PU
       low and PD high, and once to the other state. The settled figure is
       the largest pad current at the end of the ramp and of these runs.
   * - receiver
     - OE low. The pad is swept from 0 V to vddio in 2 us and back, and the
       pad level is read where ``p2c`` passes vdd / 2. ``p2c`` must switch
       exactly once each way. The hysteresis is the rising less the falling trip point.
   * - leakage
     - Operating points of six states, each with its own supplies: OE high
       with Dout low and high and the pad unloaded, and OE low with the pad
       held at 0 V and at vddio and Dout low and high. The largest ``vdd``
       and ``iovdd`` currents over the states are reported.

1.5 Notes
---------

The PU path of the pre-driver is about 0.6 ns slower than its PD path at
both corners, which leaves the rising delay 5 % over its limit at tt and
0.6 % over at ss.

The toggle rate is set by the pre-driver, not by the drive. Single edges
into 10 pF would allow 436.5 MHz at tt and 269.2 MHz at ss
(``tests/figures/test_second_runs.py`` in the same run), but at higher
rates the pre-driver shortens each pulse, so the pad stops reaching 90 % of
vddio sharply above the measured rate.

The ``iovdd`` current is set by the power-down control. Its two pull-ups
(0.3 um by 18 um, gate on ``vdd``) stay on while ``vdd`` is up and work
against the sense NMOS of their copy. The schematic bench
(``python -m padring.schematic_bench`` on commit ``3999c7c``) gives each
copy's control 0.550 uA at tt and 0.299 uA at ss with ``vdd`` up
(``static_on_a`` and ``static_on_b``). The two together, 1.100 uA and
0.598 uA, come within 1.1 % of the largest ``iovdd`` figures above, so the
rest of the cell draws next to nothing from ``iovdd``. The kit's cell draws
at most 0.16 nA there.

On the bench's 10 us ramp the power-down peak is a spike of one to two
nanoseconds while ``iovdd`` passes about 0.84 V. The currents settle under
0.01 uA, so no driver conducts once ``iovdd`` is up, but the spike exceeds
the 1 uA limit, and its height depends on the time step (the sign-off run
uses 1 ns steps). A faster ``iovdd`` ramp gives a larger peak, because the
PD gate lines rise with ``iovdd`` before the power-down control holds them
low. On a 100 ns ramp the NMOS driver conducts briefly into a pad held at
``iovdd``.

The wire resistance is not in the figures, because Magic's resistance
extraction of this cell fails (``parasitics = "rc"`` makes Magic exit on a
signal 11). The drain straps of the driver add a few millivolts at 16 mA
(review D4), which the IOL and IOH figures do not include.

1.6 Single-event upsets
-----------------------

The upset study (README, section 6) struck every node of the extracted cell
that holds a junction, in six states into 2 pF, in the sign-off run in the development tree on the files of the commit that added the study. A figure is the least charge that upsets under its criterion over
every node, polarity and state, found by a search in log charge to within
10 %, and 2 pC means that every node held 2 pC. The pair figure is the
nearest distance between the diffusions of a node pair that upsets when
struck at 1 pC each where neither node does alone, at ss only. The kit's
cell could not be run through the study (review, findings U2 and U3), so
its columns are empty.

.. list-table:: Least critical charge
   :header-rows: 1
   :widths: 40 10 10 10 10 10

   * - criterion
     - limit
     - tt
     - ss
     - kit tt
     - kit ss
   * - pad past mid-swing, driving (pC)
     - 1.0
     - 2.0
     - 2.0
     -
     -
   * - pad out of its 3.3 V CMOS level, driving or held by 2 mA (pC)
     - 1.0
     - **0.193**
     - **0.160**
     -
     -
   * - toggled edge more than 2 ns late (pC)
     - 1.0
     - 2.0
     - 2.0
     -
     -
   * - ``p2c`` flipped for 0.1 ns (pC)
     - 1.0
     - **0.1**
     - **0.1**
     -
     -
   * - nearest upsetting pair (um)
     - 10
     -
     - **0.30**
     -
     -

The table below gives the nodes that miss 1 pC, each with its lowest
charge over the states and criteria at each corner. A figure of 0.1 pC is
the search's lowest charge, so such a node upsets at 0.1 pC or less.

.. list-table:: Nodes that miss 1 pC
   :header-rows: 1
   :widths: 22 39 39

   * - node
     - tt: least charge (pC), polarity, state, criterion
     - ss: least charge (pC), polarity, state, criterion
   * - ``rx_dn``
     - 0.1 or less, -, ``drive_high``, ``p2c``
     - 0.1 or less, +, ``drive_low``, ``p2c``
   * - ``p2c`` buffer's inner node
     - 0.1 or less, +, ``drive_high``, ``p2c``
     - 0.1 or less, +, ``drive_high``, ``p2c``
   * - ``p2c``
     - 0.121, -, ``drive_high``, ``p2c``
     - 0.1 or less, -, ``drive_high``, ``p2c``
   * - ``pu_m_a``, ``pu_m_b``
     - 0.211, -, ``hold_low``, level
     - 0.160, -, ``hold_low``, level
   * - ``pd_lsb_b``
     - 0.193, -, ``hold_high``, level
     - 0.160, -, ``hold_high``, level
   * - ``pd_lsb_a``
     - 0.211, -, ``hold_high``, level
     - 0.175, -, ``hold_high``, level
   * - ``nx_a``, ``nx_b``
     - 0.211, -, ``hold_low``, level
     - 0.193, -, ``hold_low``, level
   * - ``rx_st``
     - 0.255, +, ``drive_high``, ``p2c``
     - 0.193, +, ``drive_high``, ``p2c``
   * - ``pd_m_b``
     - 0.371, +, ``hold_high``, level
     - 0.280, +, ``hold_high``, level
   * - ``pd_m_a``
     - 0.371, +, ``hold_high``, level
     - 0.307, +, ``hold_high``, level
   * - ``pd_c_b``
     - 0.592, +, ``hold_high``, level
     - 0.371, +, ``hold_high``, level
   * - ``pd_c_a``
     - 0.592, +, ``hold_high``, level
     - 0.407, +, ``hold_high``, level
   * - ``pd_1_a``, ``pd_1_b``
     - 0.539, -, ``hold_high``, level
     - 0.407, -, ``hold_high``, level
   * - ``pu_lsb_a``, ``pu_lsb_b``
     - 0.714, +, ``hold_low``, level
     - 0.447, +, ``hold_low``, level
   * - ``pu_1_a``, ``pu_1_b``
     - 0.861, +, ``hold_low``, level
     - 0.714, +, ``hold_low``, level

The misses fall in two groups. With OE low the PD path of one copy turns
half the NMOS driver on against the 2 mA finger that holds the pad high,
and the PU path turns half the PMOS driver on against a pad held low. The
receiver's nodes on ``vdd`` (``rx_dn``, the ``p2c`` buffer and ``p2c``) and
its Schmitt trigger output flip ``p2c``. Both are the subject of the
hardening.
