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
loads, the extracted layout of the TX and BT throw (simulated from its
merged-finger extraction in every whole-circuit testbench), or the model.
Unless a table says otherwise, the figures come from the whole sign-off run
on a clean clone of commit ba60bc2 (``.ci/run``, run folders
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
TX             0.377     0.377     0.635     0.362
BT             0.368     0.366     0.625     0.351
RX high gain   0.549     0.738     0.776     0.507
RX bypass      0.203     0.203     0.313     0.203
Worst          0.549     0.738     0.776     0.507     1.0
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
source of each figure. The frequency is 2.45 GHz and every port sees
50 Ohm unless a line says otherwise.

==============================  ======  ======  ======  ======  ======  ===========  ==========
Parameter                       Min     Typ     Max     Unit    Limit   Source       Testbench
==============================  ======  ======  ======  ======  ======  ===========  ==========
TX insertion loss               1.787   1.813   1.913   dB      2.0     extracted    tx_sp
TX insertion loss, 2.40 GHz     1.771   1.797   1.896   dB              extracted    tx_sp
TX insertion loss, 2.50 GHz     1.806   1.831   1.933   dB              extracted    tx_sp
TX input return loss            13.35   13.38   13.54   dB              extracted    tx_sp
TX input P1dB                   31      31      31      dBm     19      extracted    tx_p1db
TX to BT isolation              30.4            31.8    dB      22      extracted    tx_sp
RX gain, high gain              15.62   17.12   17.31   dB      10      schematic    rx_sp
RX input return loss            28.52   28.77   29.89   dB              schematic    rx_sp
RX output return loss           12.91   20.80   21.92   dB              schematic    rx_sp
RX noise figure                 3.49    4.21    5.01    dB      6.0     schematic    rx_nf
RX IIP3                         2.88    3.42    4.50    dBm     -8      model        model
Supply rejection, 10 MHz        45.66   46.01   49.74   dB      20      schematic    rx_psrr
Supply rejection, 100 MHz       35.62   36.93   38.04   dB      20      schematic    rx_psrr
Supply power, RX high gain              22.02           mW      28      schematic    rx_power
Rollett K, 0.1 GHz to 10 GHz    3.95                            1       schematic    rx_sp
Bias start-up after the ramp    0       0       0       us      10      schematic    startup
Started bias current            7.64    10.52   11.96   uA              schematic    startup
LNA gate peak in RX bypass      0.056   0.064   0.087   V       0.2     extracted    frontend
==============================  ======  ======  ======  ======  ======  ===========  ==========

Notes on the table:

- P1dB is a lower bound. The TX gain stays within 1 dB through the top
  step of 31 dBm at every corner, so the testbench reports that step.
- The TX to BT isolation is given from Magic's finger-by-finger netlist of
  the throw at tt (31.8 dB) and ss_hot (30.4 dB), from ``tx_sp`` on that
  netlist (design failures 4.13, not in the sign-off run), because the
  merged netlist that sign-off simulates reads 2.5 dB to 2.8 dB higher
  (33.15 dB to 34.30 dB over the corners). Both have no substrate loss,
  so both are optimistic.
- Rollett K is the least over 0.1 GHz to 10 GHz at -40 C, 27 C and 85 C
  of every corner, 3.95 at tt and -40 C.
- The start-up time is taken to 90 % of the current that the started bias
  holds at the same corner, after vdd crosses 90 % of a 100 us ramp.
- The supply power is specified at the typical corner only.
- The LNA gate peak is taken with a 10 dBm tone at ANT in RX bypass, with
  the gate clamped while the LNA is off.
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
Low half of clock 13                       Tone on at port and tref, at least 35 ns before edge 14
Edge 14                                    Second strobe, the comparator decides; the tone may stop
                                           5 ns later
Edge 15                                    Verdict bit captured
After step 2                               tm falls; sdo gives TX, BT, RX on three rising edges, read
                                           on the falling edges, then 0
=========================================  ==============================================================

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
a throw's extra loss must exceed to be flagged.

============================  ========  ========  ========  ========
Figure (dB)                   tt        ss_cold   ss_hot    ff_hot
============================  ========  ========  ========  ========
TX pad threshold              3.308     3.388     3.156     3.297
BT pad threshold              3.288     3.372     3.130     3.277
RX pad threshold              11.192    11.210    11.262    11.189
TX nominal loss               1.861     1.802     2.045     1.857
BT nominal loss               1.826     1.769     1.988     1.839
RX nominal loss               9.902     9.877     10.241    9.888
TX threshold above nominal    1.45      1.59      1.11      1.44
BT threshold above nominal    1.46      1.60      1.14      1.44
RX threshold above nominal    1.29      1.33      1.02      1.30
============================  ========  ========  ========  ========

At ss_hot the nominal throws lose more while the TX and BT thresholds fall,
so the margin shrinks to 1.0 dB (RX) and 1.1 dB (TX and BT), and a throw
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
TX nominal (selftest_throws)         45.9      36.3      25.9      45.0
TX series loss (selftest_throws)     -46.3     -35.8     -35.8     -45.6
TX shunt leak (selftest)             -45.5     -36.4     -38.7     -46.0
BT nominal (selftest_throws)         45.8      37.1      25.4      45.1
BT series loss (selftest)            -47.6     -39.5     -38.1     -47.9
BT shunt leak (selftest_throws)      -45.2     -32.8     -36.1     -44.8
RX nominal (selftest_throws)         14.0      16.2      5.8       12.5
RX series loss (selftest)            -15.4     -15.7     -12.2     -14.1
RX shunt leak (selftest_throws)      -14.7     -14.6     -12.2     -13.6
RX nominal, source 5 % off 50 Ohm    11.4      13.4      4.0       9.8
===================================  ========  ========  ========  ========

Every verdict is right at every corner. The RX step has the smallest
differences, down to 4.0 mV at the detectors at ss_hot, which the
preamplifier (gain near 4) raises to 13.4 mV at the StrongARM.

On the mismatch set (``selftest_mc``, 20 samples at tt, mismatch of the
tap, pads, detectors, preamplifier and comparator) every verdict is right
in every sample. There ANT is driven at each throw's nominal level and
3 dB below it, both taken in the same run from an ``.ac`` of the throw
paths. The table gives the spread over the 20 samples.

========================  ==================  ==================
Throw                     Nominal (mV)        3 dB lossier (mV)
========================  ==================  ==================
TX                        44.6 to 50.9        -46.9 to -42.1
BT                        45.0 to 50.7        -46.5 to -41.9
RX                        14.5 to 17.6        -14.8 to -12.4
========================  ==================  ==================

The stored offsets of the decision path span -14.7 mV to 8.6 mV over the
samples, and the smallest difference at the StrongARM's inputs is 44.9 mV
(RX, 3 dB lossier).

The curve below gives the RX step's difference against its extra loss:
each line from the model's detector transfer at its corner, the points from
``selftest_throws`` (nominal, source 5 % off and shunt leak).

.. image:: plots/detector.png

6. TX compression and switch-device stress
==========================================

TX compression comes from eight transients of 200 carrier cycles, from
10 dBm to 31 dBm available at TX, 3 dB apart, with a Fourier sum over the
last whole cycles (``tx_p1db``). The gain stays within 1 dB of its
small-signal value (-1.86 dB to -1.99 dB) through 31 dBm at every corner.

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
TX and BT devices, abs(VGD)              3.98      3.64      3.66      4.31
RX devices, abs(VGS) or abs(VGD)         3.87      3.57      3.57      4.17
Supply vdd                               3.3       3.0       3.0       3.6
=======================================  ========  ========  ========  ========

Every corner exceeds the 3.3 V rating, by up to 1.0 V at ff_hot, and at
22 dBm abs(VGD) reaches 4.60 V at ff_hot. The reliability of the switch
devices at these voltages is not covered by the kit's rating and has not
been assessed. The detector and pad devices stay at least 0.48 V below
3.6 V, and the comparator inputs at least 1.18 V below vddd + 0.1 V, at
the 22 dBm step.

7. Drawn throw
==============

The TX and BT throw is drawn by a Magic Tcl script in 209 um by 541.5 um,
and passes the kit's DRC and LVS through its own sign-off configuration in
the same run. Its drawn RF path adds 0.20 Ohm on the ANT side and 0.24 Ohm
on the RF side, placed in series outside the cell. The throw alone loses
1.42 dB between 50 Ohm ports at tt (1.37 dB to 1.52 dB over the corners,
Magic's finger-by-finger extraction).

.. image:: sw_throw_layout.png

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
sweep. The gain is the cascade of the throw, the input network (a real
input impedance of gm Ls/Cgs plus the inductor losses), the cascode and the
output network into 50 Ohm. The noise figure takes the throw's and the
inductors' losses ahead of the input device's channel noise. The IIP3
follows from gm1 to gm3 with the degeneration's feedback, referred to ANT
through the input network's voltage gain.

The table gives the model's gain against the transistors (ANT to RXO in the
whole circuit) at every corner, each block's share of the gain, and the
model's noise figure and IIP3.

================================  ========  ========  ========  ========
Figure                            tt        ss_cold   ss_hot    ff_hot
================================  ========  ========  ========  ========
Model gain (dB)                   17.40     17.64     15.91     17.17
Transistor gain (dB)              17.12     17.32     15.62     16.97
Difference (dB, limit 0.5)        0.27      0.32      0.28      0.21
Throw and match step-up (dB)      2.78      2.77      2.84      2.75
Input network (dB)                1.83      1.52      2.25      1.74
Input device, gm 50 Ohm (dB)      9.66      10.18     7.46      9.93
Cascode (dB)                      -0.39     -0.52     -0.78     -0.20
Output network (dB)               3.52      3.68      4.13      2.95
Model noise figure (dB)           3.98      3.28      4.74      4.51
Model IIP3 (dBm)                  3.42      3.07      2.88      4.50
================================  ========  ========  ========  ========

The model was compared once with longer transistor runs, outside CI
(``make model-check`` on commit a2d8633, run folders
``build/model_check`` and ``build/model_check_two_tone``). The model's
noise figure reads 0.20 dB to 0.27 dB below ``rx_nf``, because it leaves
out the cascode's channel noise and the noise of the loads at RXO. Its
IIP3 reads 0.12 dB below that of a two-tone transient of the whole circuit
at tt (tones at 2.40 GHz and 2.50 GHz, -20 dBm each, IM3 at -47.1 dBc).

================================  ========  ========  ========  ========
Figure                            tt        ss_cold   ss_hot    ff_hot
================================  ========  ========  ========  ========
Model noise figure (dB)           3.98      3.28      4.74      4.51
rx_nf noise figure (dB)           4.21      3.49      5.01      4.75
Difference (dB)                   -0.23     -0.20     -0.27     -0.25
Model IIP3 (dBm)                  3.42
Two-tone IIP3 (dBm)               3.53
Difference (dB)                   -0.12
================================  ========  ========  ========  ========

9. Limits of the figures
========================

- The extraction holds capacitance only, and Magic gives no substrate
  loss, so the TX to BT isolation is optimistic. It is given from the
  finger-by-finger netlist, which reads it 2.5 dB to 2.8 dB lower than the
  merged netlist that the whole-circuit testbenches simulate, while the
  merged netlist reads the TX loss about 0.2 dB higher.
- The RX chain, bias, decoder and self-test blocks are schematics with
  estimated wire loads. Inductors are lumped with Q of 10, outside the
  drawn core.
- P1dB is a lower bound (section 6).
- The noise of clocked circuits is not simulated. ngspice has no periodic
  noise analysis and its devices are silent in transient, so any such
  figure would be an estimate from ``.noise``.
- The model's detector transfer is read 18 ns after a tone starts, before
  the detectors have fully settled, so its line in section 5.4 is an
  estimate of the decision's difference.
- The thresholds drift with the corners as section 5.3 gives, and the
  self-test trusts a verdict only with the reference checked (section
  5.2).
