=====================================================
nitid-throw: 2.45 GHz SP3T switch with LNA, datasheet
=====================================================

1. Description
==============

nitid-throw is a single-pole, three-throw antenna switch for 2.45 GHz WLAN
and Bluetooth radios, with an inductively degenerated cascode LNA, a
resistive bypass and a one-tone production self-test, in IHP SG13G2. The
TX and BT throws are stacks of three sg13_hv nMOS, cross-biased so that an
off device sees a gate-source voltage of -VDD from a single 3.3 V rail.
Each device sits in its own isolated p-well, whose body and nBuLay float
at RF behind rsil resistors. The RX throw feeds the LNA (sg13_lv input,
sg13_hv cascode) or, in bypass, a resistive attenuator to RXO. A static
decoder maps three mode pins to five modes, and a sequencer checks every
throw against a reference tone that the tester applies at the ``tref``
pin.

The block diagram shows the signal paths and the control.

::

   TX ─────[sw_throw tx]────┐                  ┌─[tap]─[pair A]───┐
                            │                  │                  ├─[cmp_sa]── cmp ──┐
   BT ─────[sw_throw bt]────┼─────── ANT ──────┘                  │                  │
                            │     (shunt L)                       │                  │
   RXO ───[match]─[lna_core]─Lg,Ls─┬─[sw_throw_rx]── ANT          │                  │
                 └──[bypass]───────┘                              │                  │
   TREF ──────────[refpads]── selected pad ──[pair B]─────────────┘                  │
                                                                                     │
   m2 m1 m0 ───────────► [decoder] ──► throw, LNA, bypass, pad and detector controls │
                            ▲ tm ts1 ts0                                             │
                       [lshift ×3] ◄── seq (SystemVerilog, 1.2 V) ◄──────────────────┘
   clk rst_n test ───────────────────► seq ──► sdo, three-bit verdict
   [bias_cgm] ──► LNA gate and cascode bias, detector bias

Every figure below states its source: the schematic with estimated wire
loads, the extracted layout (the TX and BT throw from its merged-finger
extraction, the LNA core, tap, pads, detector pair and comparator finger by
finger, in every whole-circuit testbench), or the model. Unless a table
says otherwise, the figures come from the whole sign-off run on a clean
clone of commit 4dc5107 (``.ci/run``, run folders
``build/signoff/nitid_throw/spec/BENCH/CORNER``), whose corners are listed
in section 4.

2. Pins
=======

The top cell ``nitid_throw`` has the pins below.

=============  ==========  =================  ==============================================
Pin            Direction   Level              Function
=============  ==========  =================  ==============================================
ant            RF          50 Ohm             Antenna, DC-blocked inside
tx, bt         RF          50 Ohm             PA output and Bluetooth port, DC-blocked inside
rxo            RF          50 Ohm             LNA output, or bypass output
tref           RF input    about 1.6 kOhm     Self-test reference, terminated in 50 Ohm on
                                              the load board, open or grounded in the field
vdd, vss       supply      3.0 V to 3.6 V     Main rail, shared with the baseband
vddd           supply      1.08 V to 1.32 V   Sequencer, comparator, level shifters
m2, m1, m0     input       3.3 V CMOS         Mode code
test, clk,     input       1.2 V CMOS         Self-test start, bench clock (10 MHz at most)
rst_n                                         and asynchronous reset
sdo            output      1.2 V CMOS         Serial verdict, one bit a throw, 1 for pass
=============  ==========  =================  ==============================================

3. Modes and switching time
===========================

The decoder maps the mode pins as below. "On" means the series arm on and
the shunt arm off. Codes 101 to 111 behave as standby, and while the
self-test runs the pins are ignored. The pins keep control while vddd is
absent or ramping.

==========  ============  ======  ======  ======  ======  ======
m2 m1 m0    Mode          TX      BT      RX      LNA     Bypass
==========  ============  ======  ======  ======  ======  ======
000         Standby       off     off     off     off     off
001         TX            on      off     off     off     off
010         BT            off     on      off     off     off
011         RX high gain  off     off     on      on      off
100         RX bypass     off     off     on      off     on
==========  ============  ======  ======  ======  ======  ======

The switching time is the time from a mode-pin edge until the new path's
gain stays within 0.1 dB of its gain 1.6 us after the edge (``switching``,
whole circuit, a walk BT, TX, RX bypass, BT, RX high gain, each change
bringing up one path from the mode that leaves it furthest from settled).
The table gives it for each path at every corner.

=============  ========  ========  ========  ========  =====
Path (us)      tt        ss_cold   ss_hot    ff_hot    Limit
=============  ========  ========  ========  ========  =====
TX             0.379     0.379     0.637     0.362
BT             0.367     0.364     0.627     0.348
RX high gain   0.561     0.770     0.778     0.520
RX bypass      0.203     0.203     0.313     0.203
Worst          0.561     0.770     0.778     0.520     1.0
=============  ========  ========  ========  ========  =====

The RX high-gain path is the slowest. A switch shorts the LNA's 10 kOhm
gate feed while the LNA turns on, so that the gate follows its bias
quickly, and the gain reaches its settled value only when that switch's
timer (about 0.6 us at tt, longer at the slow corners) opens it.

4. Electrical characteristics
=============================

The corners are typical (tt, 3.3 V, 27 C), slow and cold (ss, 3.0 V,
-40 C, worst-case passives), slow and hot (ss, 3.0 V, 85 C, worst-case
passives) and fast and hot (ff, 3.6 V, 85 C, best-case passives), with
vddd at 1.2 V, 1.08 V, 1.08 V and 1.32 V. The table gives the least value
over the four corners, the typical value and the greatest, with the
source of each figure, from the clean-clone run of commit 4dc5107. An
extracted RX figure takes the LNA core from its extraction and the RX
throw, bypass and bias from their schematics. The frequency is 2.45 GHz and
every port sees 50 Ohm unless a line says otherwise.

==============================  ======  ======  ======  ======  ======  ===========  ==========
Parameter                       Min     Typ     Max     Unit    Limit   Source       Testbench
==============================  ======  ======  ======  ======  ======  ===========  ==========
TX insertion loss               1.785   1.810   1.908   dB      2.0     extracted    tx_sp
TX insertion loss, 2.40 GHz     1.769   1.795   1.892   dB              extracted    tx_sp
TX insertion loss, 2.50 GHz     1.804   1.829   1.928   dB              extracted    tx_sp
TX input return loss            13.27   13.31   13.46   dB              extracted    tx_sp
TX input P1dB                   31      31      31      dBm     19      extracted    tx_p1db
TX to BT isolation              30.4            31.8    dB      22      extracted    tx_sp
RX gain, high gain              13.88   15.25   15.55   dB      10      extracted    rx_sp
RX input return loss            24.65   26.65   27.10   dB              extracted    rx_sp
RX output return loss           13.84   25.94   25.94   dB              extracted    rx_sp
RX noise figure                 3.58    4.31    5.12    dB      6.0     extracted    rx_nf
RX IIP3                         5.20    5.66    6.76    dBm     -8      model        model
Supply rejection, 10 MHz        45.66   46.01   49.74   dB      20      extracted    rx_psrr
Supply rejection, 100 MHz       35.62   36.92   38.04   dB      20      extracted    rx_psrr
Supply power, RX high gain              21.72           mW      28      extracted    rx_power
Rollett K, 0.1 GHz to 10 GHz    6.72                            1       extracted    rx_sp
Bias start-up after the ramp    0       0       0       us      10      schematic    startup
Started bias current            7.64    10.52   11.96   uA              schematic    startup
LNA gate peak in RX bypass      0.059   0.067   0.090   V       0.2     extracted    frontend
==============================  ======  ======  ======  ======  ======  ===========  ==========

Notes on the table:

- P1dB is a lower bound. The TX gain stays within 1 dB through the top
  step of 31 dBm at every corner, so the testbench reports that step.
- The TX to BT isolation is given from Magic's finger-by-finger netlist of
  the throw at tt (31.8 dB) and ss_hot (30.4 dB), from ``tx_sp`` on that
  netlist (design failures 4.13, not in the sign-off run), because the
  merged netlist that sign-off simulates reads 2.5 dB to 2.8 dB higher
  (33.11 dB to 34.26 dB over the corners). Both have no substrate loss,
  so both are optimistic.
- Rollett K is the least over 0.1 GHz to 10 GHz at -40 C, 27 C and 85 C
  of every corner, 6.72 at ff_hot and -40 C.
  It is taken with vss and vdd ideal at RF. No package is modelled, and
  inductance in the chip's common vss connection can take K below 1, so an
  assembly must be checked with its own ground.
- The start-up time is taken to 90 % of the current that the started bias
  holds at the same corner, after vdd crosses 90 % of a 100 us ramp.
- The supply power is specified at the typical corner only.
- The LNA gate peak is taken with a 10 dBm tone at ANT in RX bypass, with
  the gate clamped while the LNA is off.
- The RX gain is 1.9 dB below that of the schematic core (17.12 dB at
  tt), mostly because the kit's transistor model gives each of the 48
  single fingers of the input device its own gate overhead (design
  failures 6.4). The IIP3 rose by about 2.2 dB with it.
- The RX noise figure comes from ``.noise`` with a 290 K source. The
  comparator and sequencer are clocked only in self-test, so no clocked
  noise enters it, and the noise of clocked circuits is not given here.

The whole circuit on transistors routes every path in every mode and
blocks the others at every corner (``frontend``, 0 errors at each corner;
TX path above -2.0 dB, BT above -2.5 dB, RX high gain above 10 dB, bypass
within -12 dB to 0 dB, TX and BT to RXO at least 20 dB below ANT to RXO in
RX high gain, every other path below -15 dB). The decoder and level
shifters meet the mode table for every code, with tm at 0 and 1 and with
vddd absent or late (``truth``, 0 errors at each corner).

The figures of the RX curves, TX sweep and compression below come from the
same run (``doc/plots.py`` on its run folders).

.. image:: plots/tx_sweep.png

.. image:: plots/tx_compression.png

.. image:: plots/rx_sweep.png

.. image:: plots/rollett.png

5. Self-test
============

5.1 Protocol
------------

The tester drives the throw under test (TX, BT, or RXO for the RX throw
through its bypass) and ``tref`` with the same 10 dBm CW tone, from two
50 Ohm sources of equal available power, while ANT and the other ports see
50 Ohm. Detector A sees ANT through an rsil tap, and detector B sees
``tref`` through the pad of the selected throw. The comparator passes a
throw when A is above B. Every step stores the offset of the whole
decision path with the tone off, and decides on the next strobe with the
tone on. The sequence follows the table below, where edge n counts rising
clock edges from the start of a step.

=========================================  ==============================================================
When                                       Event
=========================================  ==============================================================
``test`` high for at least 2 clocks        The sequence starts on the third rising edge, tm rises and
                                           the detectors turn on
Step k starts at edge 16 k                 ts = 00 (TX), 01 (BT), 10 (RX through its bypass), the throws
                                           switch with the tone off
High half after edge 13                    First strobe, offset stored with the tone off
Low half of clock 13                       Tone on at port and tref, 35 ns to 50 ns before edge 14
Edge 14                                    Second strobe, the comparator decides; the tone may stop
                                           5 ns later
Edge 15                                    Verdict bit captured
After step 2                               tm falls; sdo gives TX, BT, RX on three rising edges, read
                                           on the falling edges, then 0
=========================================  ==============================================================

A tone that comes on earlier, which a bench clock below 10 MHz allows,
gives wrong verdicts, because the change that the deciding strobe reads
leaks to vcm through the comparator's 2 MOhm leaks.

A new sequence needs ``test`` low and then high again while the sequencer
is idle, and a rise of ``test`` during a sequence is ignored. A pulse that
one rising edge sees high starts a whole sequence. ``rst_n`` is
asynchronous, so the sequencer is held in reset in the field, where the
bench clock does not run. With tm low, ts1 and ts0 rest at 1.

5.2 Test conditions
-------------------

The tref arm is isolated from the port arm by at least 30 dB (a
directional coupler or an isolating splitter), and each tester port has a
return loss of at least 26 dB at the pins. The tester checks the power in
the tref arm before it trusts a verdict, because a missing reference
passes every throw. ``tref`` is high impedance on chip, so its pin carries
half the source emf less 0.15 dB of pad loading, whatever the throw does.

5.3 Thresholds
--------------

A pad was first set on the schematic so that B equals A when the throw's
insertion loss, from the available power at its port to the power in the
ANT load, is the schematic's typical loss plus 1.5 dB. Drawn, the pads were
set again on the extracted tap, pads and detectors, so that each threshold
stays inside its band at every corner. The table gives the threshold of
each pad (``pads_ac``, extracted) and the nominal loss with the 10 dBm tone
(``selftest_throws``) at every corner, and the margin between them, which
a throw's extra loss must exceed to be flagged (clean-clone run of commit
4dc5107).

============================  ========  ========  ========  ========
Figure (dB)                   tt        ss_cold   ss_hot    ff_hot
============================  ========  ========  ========  ========
TX pad threshold              3.308     3.388     3.156     3.297
BT pad threshold              3.288     3.372     3.130     3.277
RX pad threshold              11.192    11.210    11.262    11.189
TX nominal loss               1.852     1.818     1.974     1.828
BT nominal loss               1.791     1.739     2.006     1.811
RX nominal loss               9.895     9.884     10.261    9.885
TX threshold above nominal    1.46      1.57      1.18      1.47
BT threshold above nominal    1.50      1.63      1.12      1.47
RX threshold above nominal    1.30      1.33      1.00      1.30
============================  ========  ========  ========  ========

At ss_hot the nominal throws lose more while the TX and BT thresholds fall,
so the margin shrinks to 1.0 dB (RX) and 1.1 dB to 1.2 dB (TX and BT), and a throw
about 1 dB lossier than nominal can already be flagged there. The
specification still holds at every corner, since every nominal throw
passes and every throw 3 dB lossier is flagged. Holding the pads' drift
over the corners is later work.

5.4 Detector differences
------------------------

Each lossy case is a fixed resistor at the port pin, a series resistor or
a shunt leak, whose extra loss against the nominal step of the same run
lies between 3.0 dB and 3.3 dB (each testbench fails by its own rule
otherwise). The table gives the change of A - B between the storing and
the deciding strobe at every corner. A positive difference passes. The
whole-circuit ``selftest`` makes the TX shunt leak and the BT and RX series
loss, ``selftest_throws`` the other cases.

===================================  ========  ========  ========  ========
Case (mV)                            tt        ss_cold   ss_hot    ff_hot
===================================  ========  ========  ========  ========
TX nominal (selftest_throws)         46.2      34.8      25.2      45.7
TX series loss (selftest_throws)     -45.2     -36.1     -34.4     -43.7
TX shunt leak (selftest)             -44.6     -37.2     -38.2     -44.0
BT nominal (selftest_throws)         45.8      33.0      24.7      45.4
BT series loss (selftest)            -47.2     -40.8     -38.0     -46.4
BT shunt leak (selftest_throws)      -44.2     -33.3     -35.1     -43.3
RX nominal (selftest_throws)         13.3      14.6      6.9       12.2
RX series loss (selftest)            -16.3     -18.0     -11.1     -14.4
RX shunt leak (selftest_throws)      -15.4     -16.5     -11.0     -13.8
RX nominal, source 5 % off 50 Ohm    10.7      11.8      5.1       9.6
===================================  ========  ========  ========  ========

Every verdict is right at every corner. The RX step has the smallest
differences, down to 5.1 mV at the detectors at ss_hot, which the
comparator's two preamplifier stages raise to at least 66 mV at the
StrongARM.

On the mismatch set (``selftest_mc``, 20 samples at tt, mismatch of the
tap, pads, detectors, preamplifier and comparator) every verdict is right
in every sample. There ANT is driven at each throw's nominal level and
3 dB below it, both taken in the same run from an ``.ac`` of the throw
paths. The table gives the spread over the 20 samples.

========================  ==================  ==================
Throw                     Nominal (mV)        3 dB lossier (mV)
========================  ==================  ==================
TX                        45.9 to 49.5        -45.2 to -41.6
BT                        45.1 to 48.6        -45.5 to -42.4
RX                        14.2 to 16.2        -15.7 to -14.0
========================  ==================  ==================

The stored offsets of the decision path span -12.7 mV to 10.9 mV over the
samples, and the smallest difference at the StrongARM's inputs is
136.5 mV. The comparator alone, in its own configuration, makes no wrong
verdict with 0.15 dB of each corner's RX slope between its inputs (1.41 mV
at tt, 1.73 mV at ss_cold, 0.92 mV at ss_hot and 1.27 mV at ff_hot) on 10
mismatch samples a corner, with its inputs behind the detectors' output
impedance (6.8 kOhm) and hold capacitors, and the offset left after its
auto-zero lies within -0.28 mV to 0.28 mV. The two detectors of the pair,
loaded by the comparator, differ by at most 0.067 dB of the RX slope over
10 samples a corner.

The curve below gives the RX step's difference against its extra loss:
each line from the model's detector transfer at its corner, the points from
``selftest_throws`` (nominal, source 5 % off and shunt leak).

.. image:: plots/detector.png

6. TX compression and switch-device stress
==========================================

TX compression comes from eight transients of 200 carrier cycles, from
10 dBm to 31 dBm available at TX, 3 dB apart, with a Fourier sum over the
last whole cycles (``tx_p1db``). The gain stays within 1 dB of its
small-signal value (-1.85 dB to -1.99 dB) through 31 dBm at every corner.

The kit's process specification (section 2.4, HV-NMOS) rates VGS at 3.3 V
at most at 27 C for a gate length of 0.6 um or more. The switch devices
are 0.45 um long, so that rating does not cover them, and the cross-bias
alone puts a gate-source voltage of vdd on every off device, which exceeds
3.3 V above a 3.3 V supply. The table gives the largest gate-source and
gate-drain voltages of the switch devices at the 19 dBm step, where the
specification's P1dB is set.

=======================================  ========  ========  ========  ========
Largest voltage at 19 dBm (V)            tt        ss_cold   ss_hot    ff_hot
=======================================  ========  ========  ========  ========
TX and BT devices, abs(VGS)              3.69      3.39      3.39      3.99
TX and BT devices, abs(VGD)              3.98      3.64      3.67      4.31
RX devices, abs(VGS) or abs(VGD)         3.87      3.57      3.57      4.17
Supply vdd                               3.3       3.0       3.0       3.6
=======================================  ========  ========  ========  ========

Every corner exceeds the 3.3 V rating, by up to 1.0 V at ff_hot, and at
22 dBm abs(VGD) reaches 4.61 V at ff_hot. The reliability of the switch
devices at these voltages is not covered by the kit's rating and has not
been assessed. The detector and pad devices stay at least 0.52 V below
3.6 V, and the comparator inputs at least 1.18 V below vddd + 0.1 V, at
the 22 dBm step (clean-clone run of commit 4dc5107).

7. Drawn blocks
===============

The TX and BT throw, the LNA core, the tap and pads, the detector pair and
the comparator are drawn by Magic Tcl scripts under ``layout/`` with the
kit's PCells, and each passes the kit's DRC and LVS through a sign-off
configuration of its own, which holds one row on that block alone. In
each block every part of the N+Activ in PWell lies within 20 um of a
substrate tie, the kit's latch-up rule LU.b read part by part
(``tests/test_substrate_ties.py``); the kit's deck flags only an N+Activ
shape that no tie reaches at all. Each throw device has its p-well tap
along its lower edge, with its drain-source resistor below the tap. The
whole-circuit testbenches simulate each drawn block from its
capacitance-only extraction, with the couplings under 1 fF folded into
capacitors to vss. The throw is simulated with its fingers merged; every
other block keeps every finger and every resistor segment as drawn. The
table gives each block's drawn size, its area from LVS and its own row
over the four corners (clean-clone run of commit 4dc5107).

==========  ================  ==========  ==========================================  ==============
Block       Size (um)         Area (um2)  Own row                                     Worst figure
==========  ================  ==========  ==========================================  ==============
sw_throw    209 x 541.5       113310      on-arm loss between 50 Ohm ports, max 2 dB   1.52 dB
lna_core    257.7 x 80.2      20684       RX gain ANT to RXO, min 10 dB                13.88 dB
refpads     84.6 x 145.7      12322       distance of each threshold to its band       0.078 dB
pkdet_pair  140.5 x 75.4      10587       difference of the two detectors, max 0.15    0.067 dB
                                          dB of the RX slope, 10 samples a corner
cmp_sa      219.7 x 184.1     40470       wrong verdicts at 0.15 dB of the RX slope,   0
                                          10 samples a corner
==========  ================  ==========  ==========================================  ==============

The throw's drawn RF path adds 0.20 Ohm on the ANT side and 0.24 Ohm on
the RF side, placed in series outside the cell. The throw alone loses
1.43 dB between 50 Ohm ports at tt (1.38 dB to 1.52 dB over the corners,
Magic's finger-by-finger extraction).

.. image:: sw_throw_layout.png

The LNA core's input device is one row of 48 fingers with shared sources,
its gate fed from both ends and its sources taken to the source pin
through one sheet tapped at its centre, so that both halves of the row see
the same wiring. The cascode sits above it on the shared drain sheet
(node ``x``). The drawn gate feed, source and drain paths add 0.62 Ohm,
0.24 Ohm and 0.27 Ohm, placed in series at ``rx_chain``. The core's
resistors are drawn as straight rows, and its schematic holds the same
rows, because the kit's bent resistors do not extract here.

.. image:: lna_core_layout.png

The tap and the three pads are drawn side by side in one orientation,
each resistor in the segments that the schematic holds, with the select
switches and the tap's dummy switches in one row at the centre.
Detectors A and B share one bias mirror, their followers and supply
switches are interdigitated with dummies at both ends, and their hold
capacitors sit side by side.

.. image:: refpads_layout.png

.. image:: pkdet_pair_layout.png

The comparator's preamplifier and StrongARM input pairs are
common-centroid (four fingers a side, AABBBBAA, with dummies), the latch
pairs are mirrored about one axis, the coupling capacitors sit side by
side and the preamplifier loads are interdigitated rows of segments. The
offset left after the auto-zero is within 0.3 mV over the mismatch
samples at every corner (section 5.4).

.. image:: cmp_sa_layout.png

The sequencer is routed by the kit's stock OpenROAD flow on sg13g2_stdcell
with no routing violation. OpenSTA times the routed block with one corner
loaded and a 5 % derate: setup slack 24.63 ns and hold slack 0.712 ns at
the slow corner (1.08 V, 125 C), 24.74 ns and 0.179 ns at the fast corner
(1.32 V, -40 C).

.. image:: seq_layout.png

8. Model
========

The model (``model/``) gives the RX chain's gain, noise figure and IIP3
and each detector's transfer from parameters simulated at the same corner
in the same run: the ANT node's shunt admittance with the TX and BT throws,
the tap and the ANT inductor, the RX throw with the bypass as a three-port,
the input device's and the cascode's Y matrices and the gate and drain node
admittances at the chain's operating point with the bias in place, the
input device's drain noise from ``.noise`` and its gm2 and gm3 from a DC
sweep. It finds both devices in the extracted core by their terminals and
gathers their fingers (48 and 20) with the wiring on their shared nodes,
and it takes the core's drawn gate, source and drain path resistors into
its cascade. The gain is the cascade of the throw, the input network (a
real input impedance of gm Ls/Cgs plus the inductor and path losses), the
cascode and the output network into 50 Ohm. The noise figure takes the
throw's, the inductors' and the paths' losses ahead of the input device's
channel noise. The IIP3 follows from gm1 to gm3 with the degeneration's
feedback, referred to ANT through the input network's voltage gain.

The table gives the model's gain against the transistors (ANT to RXO in the
whole circuit) at every corner, each block's share of the gain, and the
model's noise figure against ``rx_nf`` (clean-clone run of commit
4dc5107).

================================  ========  ========  ========  ========
Figure                            tt        ss_cold   ss_hot    ff_hot
================================  ========  ========  ========  ========
Model gain (dB)                   15.52     15.84     14.13     15.22
Transistor gain (dB)              15.25     15.56     13.89     14.98
Difference (dB, limit 0.5)        0.26      0.29      0.25      0.23
Throw and match step-up (dB)      2.78      2.78      2.85      2.76
Input network (dB)                0.31      0.03      0.75      0.20
Input device, gm 50 Ohm (dB)      9.57      10.09     7.39      9.84
Cascode (dB)                      -0.30     -0.40     -0.62     -0.18
Output network (dB)               3.16      3.34      3.77      2.60
Model noise figure (dB)           4.12      3.41      4.87      4.65
rx_nf noise figure (dB)           4.31      3.58      5.12      4.86
Noise figure difference (dB)      -0.19     -0.17     -0.25     -0.21
Model IIP3 (dBm)                  5.66      5.23      5.20      6.76
================================  ========  ========  ========  ========

The model's noise figure reads 0.17 dB to 0.25 dB below ``rx_nf``, because
it leaves out the cascode's channel noise and the noise of the loads at
RXO.

The model's IIP3 was compared with a two-tone transient of the whole
circuit on transistors at every corner, outside CI (the two-tone
testbench of ``make model-check``, run on commit 0fd3ab8, and at ss_cold
and -20 dBm on commit 5607880, whose RX chain is the same), with tones at
2.45 GHz and 2.46 GHz at -20 dBm and at -26 dBm each. The noise figures
above and the model's IIP3 come from the clean-clone run. The table gives
both.

=====================================  ========  ========  ========  ========
Figure                                 tt        ss_cold   ss_hot    ff_hot
=====================================  ========  ========  ========  ========
Model IIP3 (dBm)                       5.66      5.23      5.20      6.76
Two-tone IIP3 at -20 dBm (dBm)         6.69      5.63      6.57      6.64
Two-tone IIP3 at -26 dBm (dBm)         6.05      5.36      6.08      5.99
Model less two-tone, -20 dBm (dB)      -1.03     -0.40     -1.37     +0.12
Model less two-tone, -26 dBm (dB)      -0.39     -0.13     -0.88     +0.77
IM3 at -20 dBm (dBc)                   -53.4     -51.3     -53.1     -53.3
IM3 at -26 dBm (dBc)                   -64.1     -62.7     -64.2     -64.0
IM3 fall for 6 dB (dB)                 10.71     11.46     11.03     10.70
=====================================  ========  ========  ========  ========

IM3 falls 10.7 dB to 11.5 dB for the 6 dB step, against 12 dB in the
small-signal range, so the -20 dBm figures are already at its edge and
the -26 dBm ones are the reference. Against them the model agrees within
0.9 dB at every corner (-0.88 dB at ss_hot). At -20 dBm it reads 1.0 dB
low at tt and 1.4 dB low at ss_hot. The model keeps the input device's
gm2 and gm3 at a fixed drain voltage and feeds the second-order products
back through the source branch alone. At these levels the cascode node
swings about 2.6 times the gate-source voltage, so the input device's
drain-voltage terms and the cascode's own nonlinearity enter at the same
order, and three attempts to add them (design failures 5.6) did not hold
the balance between them to 1 dB over the corners. The model's IIP3 is
therefore an estimate within about 1.4 dB, pessimistic at three corners.

9. Limits of the figures
========================

- The extraction holds capacitance only, and Magic gives no substrate
  loss, so the TX to BT isolation is optimistic. It is given from the
  finger-by-finger netlist, which reads it 2.5 dB to 2.8 dB lower than the
  merged netlist that the whole-circuit testbenches simulate, while the
  merged netlist reads the TX loss about 0.2 dB higher.
- The RX throw, bypass, bias, decoder and level shifters are schematics
  with estimated wire loads. The LNA core, tap, pads, detectors and
  comparator are simulated from their capacitance-only extractions, and
  the series resistance of the LNA core's drawn RF paths is computed from
  its squares and vias. Inductors are lumped with Q of 10, outside the
  drawn blocks.
- Every whole-circuit testbench shunts each node to ground with 1 TOhm, so
  that the operating points converge with the drawn comparator (design
  failures 6.13).
- P1dB is a lower bound (section 6).
- No package or bond-wire inductance is included, and vss and vdd are
  ideal at RF in every figure.
- The noise of clocked circuits is not simulated. ngspice has no periodic
  noise analysis and its devices are silent in transient, so any such
  figure would be an estimate from ``.noise``.
- The model's detector transfer is read 18 ns after a tone starts, before
  the detectors have fully settled, so its line in section 5.4 is an
  estimate of the decision's difference.
- The thresholds drift with the corners as section 5.3 gives, and the
  self-test trusts a verdict only with the reference checked (section
  5.2).
