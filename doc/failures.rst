==============================
nitid-throw design failures
==============================

Each design failure met while building the circuit is kept here with its
cause and its fix. A limit still missed after three recorded attempts stays
on the pending list with its best figure.

1. Switch throws
================

1.1 TX insertion loss of the first throw
----------------------------------------

The first TX throw, with 10 kOhm rsil everywhere, a 240 um shunt arm and
12 pF DC blocks, lost 2.13 dB with 7.7 dB of return loss (``tx_sp``, tt).
The rsil end capacitance cost 0.73 dB and the isolated wells 0.46 dB; the
drain-source resistors of the on arm alone cost 0.31 dB, because a longer
bar carries more capacitance. The drain-source resistors were cut to 2 kOhm,
the shunt arm halved and the blocks enlarged, which gave 1.74 dB.

1.2 Isolated wells larger than planned
--------------------------------------

The kit's isolbox gives about 560 fF from a series device's p-well to its
nBuLay, and about 80 fF from nBuLay to substrate. The plan's 60 fF to 85 fF
covers only the second part, so the on arm's wells cost 0.35 dB because the
well does not fully follow the channel. This stays in the loss budget of the
on-arm bias network.

1.3 TX mismatch at ANT
----------------------

With 10 dB of return loss most of the remaining TX loss was mismatch against
the capacitance of the off throws, taps and pads at ANT. A shunt inductor at
ANT (6 nH lumped, Q of 10) resonates it out and brought the whole-circuit TX
path to -1.85 dB (``frontend``, tt).

1.4 Compression steps abort
---------------------------

The 28 dBm and 31 dBm steps of ``tx_p1db`` stopped with "timestep too small"
in the first cut. The kit's isolbox diode fails to converge as soon as an
nBuLay node reaches -0.255 V against the substrate, which was reproduced on a
lone isolbox driven by a sine. On the whole circuit the run also took 12
minutes of CPU, because every solver iteration carries the decoder and the
sequencer. The bench now runs the throws with everything that loads ANT and
the TX path (both throws, the RX chain, the bias and the self-test taps and
detectors), with its controls at their TX-mode levels through 1 kOhm, while
``tx_sp`` and ``frontend`` keep the path through the decoder. Attempts on
that circuit at tt:

- trap, reltol 1e-3, 32 points a cycle: stops at the 28 dBm ramp;
- gear, reltol 1e-3, trtol 20, 32 points a cycle: completes in 300 s;
- gear, reltol 1e-3, 24 points a cycle: completes in 286 s to 295 s;
- trap, reltol 1e-3, 24 points a cycle (kept): completes at every corner in
  210 s to 240 s, with the small-signal gain within 0.08 dB of ``tx_sp``.

The same trap settings stalled once on an RX-throw well at 31 dBm in a
shorter step sequence, so gear at 1e-3 is the fallback. The run stays above
its 3-minute target. The RX throw's off-state stress reads 4.96 V with gear
at 32 points and 4.19 V with trap at 24, while the TX-throw figures agree
within 0.01 V, so the RX-throw stress figure is uncertain by about 0.8 V.

1.5 Uneven voltage sharing of the off stacks
--------------------------------------------

The top device of the off TX shunt stack took 93 % of the swing, 5.35 V of
abs(Vgd) at 19 dBm. Every rsil's spread capacitance and the isolated wells load
the middle nodes of the stack; past about 250 um an rsil bar looks like about
3 kOhm at -45 degrees at 2.45 GHz whatever its length, so a longer gate
resistor cannot raise the gate impedance. An nBuLay per device, an ideal
1 GOhm gate feed and drain-source compensation alone (4.91 V) were tried.
The kept fix is gate balance capacitors on devices 1 and 2 of each stack,
chained gate feeds (en feeds gate 3, gate 3 feeds gate 2 and so on) and the
drain-source resistors drawn over their device's own well: 3.98 V at 19 dBm,
for 0.1 dB of extra insertion loss. A total of 3.6 V is out of reach with
three devices, because an off device already sits at 3.3 V of DC bias; the
datasheet gives 0.68 V of swing beyond that bias at 19 dBm as the oxide
operating limit.

1.6 Detector reset device over 3.6 V
------------------------------------

At the 22 dBm TX step the gate-reset device of each peak detector sees
vdd + 0.36 V from gate to drain (3.66 V at tt, 3.92 V at ff_hot), because its
gate sits at vdd while the detector is off and its drain, the follower gate,
follows the tap output below ground. The detector stress row fails at tt and
ff_hot and is on the pending list; a lower gate drive or a stacked reset is
the fix.

1.7 One cosimulation a deck
---------------------------

A second analysis in a deck that holds the sequencer stops with "This VVP
simulation has already run and can not be reused". Every whole-circuit deck
now runs one analysis: ``tx_sp`` drops its separate operating point, and
``tx_p1db`` runs its eight steps in one transient with a stepped envelope.

1.8 Throws slower than the 1 us switching target
------------------------------------------------

With 1.0 us of settling per mode, ``frontend`` read -2.017 dB on the TX path
at tt, past its -2.0 dB bound, where ``tx_sp`` at the operating point reads
-1.80 dB.

The node voltages of a BT to TX change (whole circuit at tt, tones off) show
where the time goes. The gates reach 2.8 V within 0.2 us, and the wells and
nBuLay move by less than 0.07 V. The series channel, its two 22 pF blocks and
the 5.4 pF shunt block discharge from 3.3 V through the 10 kOhm feed and the
decoder's 2 um pull-down, with a time constant of 0.61 us. That pull-down
held tx_enb at 0.32 V at first. The devices stay off until the channel falls
a threshold below the gate, so TX sat 24 dB below its settled gain at
0.2 us and was still 0.15 dB short at 1.0 us (``switching``, tt, 1.14 us).

The feed is now 2.5 kOhm and the decoder's en and enb inverters are four
times wider (16 um pMOS, 8 um nMOS). The shorter bar costs 0.02 dB at ss_hot
(``tx_sp``). In scratch runs of the BT to TX step alone at ss_hot, with the
8 kOhm drain-source bars of an earlier candidate, the new feed gave 0.81 us
with the old decoder and 0.63 us with the wider one. Two other
remedies lost on loss, both at ss_hot. Feeding the channel at the ANT side
settles the throw that turns off sooner (0.65 us), but costs 0.05 dB more.
Smaller blocks cost 0.04 dB at 15 pF, 0.12 dB at 9.6 pF and 0.35 dB at
5.4 pF.

The ``switching`` results below, in us, are for the whole circuit, from the
pin edge until the path stays within 0.1 dB of its gain 2.4 us after the
edge.

==========  ======  ======  =========  =============  ======
Corner      TX      BT      RX bypass  RX high gain   Worst
==========  ======  ======  =========  =============  ======
tt          0.37    0.37    <= 0.20    0.53           0.53
ss_cold     0.37    0.37    <= 0.20    0.73           0.73
ss_hot      0.63    0.62    0.26       0.76           0.76
ff_hot      0.35    0.35    <= 0.20    0.53           0.53
==========  ======  ======  =========  =============  ======

RX high gain is the slowest path at every corner, because the LNA gate is
held at vb for a 0.6 us window (section 2.4). A bypass figure of 0.20 us or
less means that the first sample was already within 0.1 dB. The mode walk
of ``frontend`` now gives each mode 1.5 us and takes its first tone 1.2 us
after the pins change. It counts no error at any corner, with TX at
-1.70 dB (tt) and -1.79 dB (ss_hot).

1.9 TX loss with room for the layout
------------------------------------

After the tester reference pin moved the self-test pads off the TX port, the
schematic lost 1.74 dB at tt and 1.89 dB at ss_hot, against a target of
1.75 dB at the worst corner. Scratch copies of ``tx_sp`` at ss_hot showed
that shorter rsil bars on the floating gate, well and nBuLay nodes lose less,
which fits the kit's rsil model placing each bar's area capacitance at its
two ends. Halving the gate, body and nBuLay bars to 5 kOhm saved 0.035 dB,
0.05 dB and 0.013 dB. A 2.5 kOhm body bar lost 0.03 dB more than the 5 kOhm
one, so 5 kOhm is kept. A 4 kOhm drain-source bar over its
own well saved 0.045 dB against the 2 kOhm one. The series devices went from
720 um to 960 um, which saved 0.14 dB with the wells unchanged, but the
larger wells took 0.08 dB of it back.

The throw now loses 1.66 dB at tt, 1.63 dB at ss_cold, 1.73 dB at ss_hot and
1.66 dB at ff_hot (``tx_sp``), and 1.72 dB and 1.74 dB at 2.40 GHz and
2.50 GHz at ss_hot. TX-to-BT isolation is 35.6 dB or more. The breakdown below was measured on scratch
copies of the ``tx_sp`` deck, each of which removes or idealises one
contributor. Figures are in dB. The lines overlap, since removing
capacitance at ANT also detunes its inductor, so they do not add up to the
total.

======================  ===============================================  ======  ======
Contributor             Removed or idealised as                          tt      ss_hot
======================  ===============================================  ======  ======
Series on-resistance    each series device shorted by 1 mOhm             0.42    0.57
Own shunt arm           shunt block lifted off the arm                   0.09    0.09
Off BT throw            BT throw lifted off ANT                          0.21    0.21
Off RX throw            RX chain lifted off ANT                          0.13    0.11
ANT tap                 self-test tap lifted off ANT                     0.05    0.05
Bias network and wells  TX rsil ideal and TX isolbox diodes removed      0.24    0.27
Bias rsil alone         TX rsil as ideal resistors                       0.08    0.09
Wells alone             TX isolbox diodes removed                        0.25    0.27
DC blocks               TX blocks as ideal 1 nF                          0.07    0.06
Wiring estimates        TX path resistors and wire capacitors removed    0.14    0.14
ANT inductor            ideal 6 nH                                       0.23    0.23
Whole throw             as drawn                                         1.66    1.73
======================  ===============================================  ======  ======

1.10 Compression run stalls at 31 dBm
-------------------------------------

With the throw of 1.9, ``tx_p1db`` at tt stops with "timestep too small" on
the RX throw's first well (``xrx.body_series1``) as the 31 dBm step reaches
full amplitude, both with its trap setting and with gear at reltol 1e-3, so
the run gives no figure. The previous throw completes the same deck. Two
scratch copies complete: one with the earlier 42 um series wells, and one
with the new throw at 25 points a cycle instead of 24. The second gives a
gain within 0.09 dB of the small-signal -1.77 dB up to 31 dBm, so P1dB is at
least 31 dBm, and 3.90 V of largest abs(Vgd) at 19 dBm on the throw (3.98 V
before). The stall follows the step sequence rather than the circuit, like
the RX-well stall of 1.4. The testbench needs a setting that completes with
this throw; until then the row has no figure at tt.

1.11 Whole-circuit transients four times slower at ss_cold
----------------------------------------------------------

In the sign-off run on a clean clone, ``switching`` took 2340 s of CPU at
ss_cold against 608 s to 667 s at the other corners, and ``frontend`` and
``selftest`` were slower there by the same factor. The first 1.2 us of
``switching``, run from copies of the sign-off deck, showed no node ringing
or chattering. Both corners took the same steps, and only the sparse
solver's work differed, as the table below gives.

=====================  ========  ========
First 1.2 us           tt        ss_cold
=====================  ========  ========
Accepted time points   4210      4215
Rejected time points   1631      1611
Newton iterations      13 497    13 695
Fill-in elements       10 636    36 442
Load time (s)          52        60
Factor time (s)        22        226
CPU time (s)           83        307
=====================  ========  ========

The fill-in is made in the operating point, which alone leaves the same
36 442 elements at ss_cold. Its first Newton pass from zero fails at every
corner before gmin stepping finds the point. At the slow corners that pass
runs into NaN node voltages (the ss_cold corner, and the same corner at
27 C, while tt at -40 C fails without them), and the matrix is ordered on
those iterates. With ngspice's pivot floor of 1e-13 that ordering passes
over the small diagonal pivots, and the fill-in it creates stays in the
matrix for the whole transient. Skipping that pass
(``noopiter``) leaves 3197 elements at ss_cold, and lowering the floor to
``pivtol=1e-20`` leaves 4353 at ss_cold and 3389 at tt.

``switching`` and ``frontend`` now set ``pivtol=1e-20``. The burst train of
``switching`` pulsed every 100 ns, and each pulse set breakpoints whether or
not a window kept it, so the deck now places bursts only at the delays that
the post-processor reads. The CPU times below are those of the clean-clone
run and of ``signoff sim`` runs of one testbench at one corner on the shared
machine.

==========  ========  ==========  =========
Testbench   Corner    Before (s)  After (s)
==========  ========  ==========  =========
switching   tt        667         504
switching   ss_cold   2340        506
switching   ss_hot    610         469
switching   ff_hot    608         452
frontend    tt        294         256
frontend    ss_cold   1217        255
frontend    ss_hot    304         263
frontend    ff_hot    274         228
==========  ========  ==========  =========

The figures at tt and ss_cold hardly move, as the next table gives (before,
then after). No ``frontend`` path gain moves by more than 0.01 dB at
ss_cold, and at tt the largest move is 0.04 dB, on an off path near -65 dB.

==================================  ==============  ==============
Figure                              tt              ss_cold
==================================  ==============  ==============
switching.switching_time_us         0.5743, 0.5738  0.7435, 0.7435
switching.tx_switching_us           0.3775, 0.3781  0.3774, 0.3770
switching.bt_switching_us           0.3659, 0.3660  0.3655, 0.3646
switching.rx_bypass_switching_us    0.2133, 0.2136  0.2114, 0.2122
switching.tx_settled_db             -1.855, -1.854  -1.824, -1.824
switching.rx_high_gain_settled_db   16.776, 16.776  16.916, 16.916
frontend.tx_gain_db                 -1.855, -1.856  -1.819, -1.819
frontend.rx_gain_db                 16.768, 16.768  16.899, 16.899
frontend.rx_leak_margin_db          32.559, 32.577  32.581, 32.581
frontend.lna_gate_peak_v            0.0718, 0.0718  0.0613, 0.0613
==================================  ==============  ==============

At ss_hot the RX high-gain switching time moved from 0.932 us to 0.919 us.
Its samples at 0.8 us and 0.9 us lie 0.003 dB to 0.006 dB outside the
0.1 dB band, so the rounding of a new matrix ordering is enough to move the
crossing. At ff_hot the worst time moved from 0.548 us to 0.551 us, and no
``frontend`` figure at ss_hot or ff_hot moved by more than 0.005 dB.

The first 0.3 us of ``selftest`` at ss_cold shows the same ordering, with
33 001 fill-in elements and 13.4 s of factor time by default against 3770
and 0.4 s with ``pivtol=1e-20``, for the same 193 time points.

Three further settings were tried on ``switching`` and dropped. ``abstol``
1e-10 with ``vntol`` 1e-5 gave 426 s to 447 s at the four corners, but moved
the ss_hot figure to 0.874 us, as the 0.9 us sample fell inside the band. A
step limit of 10 ns gave 452 s at ss_cold, but moved the release of the LNA
gate clamp that the 0.7 us sample catches there, and the RX high-gain time
with it from 0.744 us to 0.738 us. An ``xtrtol`` of 2 saved 20 % of the
iterations in the first 1.2 us at tt, but lowered the TX gain of every
window there by 0.05 dB through the damping of gear. The 400 s aim is
therefore not met at these settings.

2. RX chain and bias
====================

2.1 Bypass loss outside its window
----------------------------------

The first bypass lost 16 dB, outside the -12 dB to 0 dB window of the
frontend rule. With the LNA off, its output capacitor in series with the
drain tank resonated at 2.45 GHz and nearly shorted RXO. A switch in the LNA
core now shorts the drain tank while the LNA is off, and the bypass came back
to -8.9 dB. Its off capacitance cost about 2 dB of LNA gain, partly won back
by dropping Ld from 7 nH to 6 nH.

2.2 LNA gate clamp too small
----------------------------

A 40 um clamp (about 35 Ohm) let the LNA gate reach 0.275 V peak with a
10 dBm tone in RX bypass. At 100 um it peaks at 0.12 V.

2.3 LNA current above the mirror ratio
--------------------------------------

Supply power in RX high gain was first 26.1 mW. The vb replica ran at a lower
drain voltage than the LNA input device, so channel-length modulation made the
LNA draw more than the mirror ratio. Widening the replica from 3.7 um to
4.2 um brought it to 21.9 mW.

2.4 RX turn-on took 2 us
------------------------

On the whole circuit, RX high gain reached its LNA current only 2 us after
the pins changed, against the 1 us mode-switching budget, so ``frontend`` read
14.0 dB of RX gain where ``rx_sp`` read 17.3 dB. Three causes stacked up. The
start-up device of the bias fed its current into the node that released it,
so start-up held itself near 0.5 uA for 0.7 us. The RX throw's 3.3 V channel
step coupled through its 8.5 pF DC block and kicked the LNA gate to -0.54 V,
dragging vb with it. The gate then recovered through its 10 kOhm feed with a
time constant of 130 ns to 200 ns. The start-up device now pulls the mirror
gate directly and is released by a mirror of the core, and a switch ties the
gate to vb while the LNA is off and for a 0.6 us RC window after lna_en
rises. At 1 us the LNA current is within 0.07 % of its settled value at tt
and 0.4 % at ss_hot. A first window of 0.39 us closed while rx_enb was still
settling and left a 4 mV step on the gate.

2.5 Bias start-up row at ss_hot
-------------------------------

The start-up row takes its time to 90 % of the designed tt current (10 uA).
At ss_hot the bias settles at 7.64 uA, so no time is printed and the row
fails there. A constant-gm current goes as 1/R^2, and rsil is 14 % high at
the wcs corner and rises 3100 ppm/K, so R is about 35 % high at ss_hot.
Four attempts, with the current at tt, ss_cold, ss_hot and ff_hot:

- strong inversion, rsil alone (kept): 10.52, 10.55, 7.64, 11.96 uA;
- weak inversion, K of 8, rsil 10 kOhm: 9.53, 8.82, 7.41, 11.1 uA;
- rsil 8.5 kOhm in series with rppd: 10.13, 8.92, 8.31, 12.35 uA;
- rsil and rppd mixes, 59 % to 25 % rsil: the 40 % mix gives 10.44, 8.75,
  9.03, 13.12 uA, and the 25 % mix passes every corner only because its tt
  current rose to 11.3 uA, which would make the bench's designed current
  untrue.

Any mix that balances hot against cold leaves both slow corners near 0.85 of
tt, because both resistors rise together at wcs. The bias itself was right:
7.64 uA is the constant-gm operating point at ss_hot, and a row held to the
tt current measured accuracy, not start-up. The row now takes its time to
90 % of the current that the started bias holds at the same corner, from an
operating point steered by a nodeset into the started loop, and the ramped
run must end above half of it. The bench refuses a reference below 1 uA, so
a dead operating point cannot set its own target. With the first resistor
kept, the ramped current reaches 90 % of the started current before vdd
reaches 90 % at every corner (`signoff sim signoff/nitid_throw.toml startup
--corner CORNER`: 10.52, 10.55, 7.64 and 11.96 uA started at tt, ss_cold,
ss_hot and ff_hot, start time 0 us at each). With the start-up device's drain
disconnected, the ramped bias stays at 34 pA at tt and no time is printed.

2.6 Uneven RX throw off stack
-----------------------------

With the RX throw off in TX mode, its first series device took 1.67 V of the
2.32 V ANT peak at 19 dBm, the other two 0.45 V and 0.17 V, for a worst
abs(Vgd) of 4.47 V. The channel feed held a middle node at AC ground, the
drain-source rsil bodies sat on vss and the wells added their own load. The
gates are now chained from the quiet end, the rsil bodies sit on their
device's own well, the feed moved to the quiet end, and balance capacitors
of 12 um and 6 um on devices 1 and 2 give 1.01 V, 0.79 V and 0.46 V (3.94 V
worst). Larger capacitors (18 um and 10 um, 3.83 V) cost 0.035 dB of TX
insertion loss through the extra capacitance at ANT, so the smaller pair was
kept for 0.009 dB.

2.7 Bypass loss moved with corner
---------------------------------

The RX self-test step runs through the bypass, and its loss from the
available power at RXO to the power in the ANT load spread over 1.9 dB
(small-signal scratch copy of ``selftest_mc``: 9.66 dB at tt, 9.12 dB at
ss_cold, 11.06 dB at ss_hot, 9.96 dB at ff_hot), against the 0.5 dB that the
threshold budget gives a throw. With the two switches and the rsil bar
replaced by ideal resistors the rest of the path moved only from -0.13 dB to
+0.21 dB, so the bypass itself moved. Its 14 Ohm switches and 48 Ohm bar
were all in series, and rsil (3100 ppm/K, 6.02 to 7.98 Ohm/sq) and the
switches rise together at ss_hot.

The bypass is now an L section. The switches are 300 um wide (about 2.5 Ohm
each), the series bar is 12 Ohm, and a 54 Ohm shunt bar with a 2.4 pF MIM to
ground sits between the switches. The shunt bar is placed below the loss
minimum, so that hot, higher-ohm rsil lowers the loss about as much as the
switches and the RX throw raise it. Large DC blocks alone (7.4 pF) left the
MIM corner as the main term (+0.17 dB at ff_hot). A 1.8 pF block at RXO and
the small shunt MIM move the loss in opposite directions with the MIM corner,
and the -j35 Ohm at RXO keeps the port impedance steady enough for one value
of each defect resistor. The defect resistors are 39.5 Ohm (TX and BT
series), 51.5 Ohm (TX and BT shunt), 40 Ohm (RX series) and 56 Ohm (RX
shunt).

The table gives the RX nominal loss and the extra losses of the defects
(``selftest_mc``, nominal case).

=======  =========  ==========  =========  ========  ========  ========
Corner   RX (dB)    RX before   TX ser.    TX shunt  RX ser.   RX shunt
=======  =========  ==========  =========  ========  ========  ========
tt       9.77       9.66        3.19       3.10      3.15      3.19
ss_cold  9.62       9.12        3.18       3.10      3.28      3.04
ss_hot   9.98       11.06       3.12       3.13      3.06      3.19
ff_hot   9.99       9.96        3.15       3.09      3.04      3.27
=======  =========  ==========  =========  ========  ========  ========

The column before is the old bypass in the small-signal copy, which reads
the new bypass within 0.025 dB of ``selftest_mc`` at every corner. The RX
pad's RP went from 101.6 um to 91.2 um, for a threshold of 11.27 dB at tt
(11.36 dB at ss_cold, 11.14 dB at ss_hot, 11.24 dB at ff_hot, ``pads_ac``).
The bypass reads -9.77 dB at tt and -9.99 dB at ss_hot in ``frontend``. The
switches' isolated wells are still drawn at the size of the 100 um devices.

2.8 Defect losses moved with the RX port
----------------------------------------

A fixed defect resistor adds a loss that depends on the impedance at its
pin. In RX bypass RXO was 25.8-j39.8 Ohm at tt, 23.6-j36.5 Ohm at ss_cold,
30.4-j38.9 Ohm at ss_hot and 27.0-j43.5 Ohm at ff_hot (small-signal scratch
copy of ``rx_sp`` in RX bypass). The clean-clone sign-off run therefore
found the 40 Ohm RX series defect at 2.97 dB in ``selftest`` at ff_hot and
the 56 Ohm RX shunt leak at 2.95 dB (ss_cold) and 3.31 dB (ss_hot) in
``selftest_mc``, outside the 3.0 dB to 3.3 dB of both testbenches, so no
single pair of values could serve every corner. The 12 Ohm rsil series bar
sets most of RXO, and rsil moves by about half between ss_cold and ss_hot
(6.3 to 9.4 Ohm/sq). In the scratch copy, ideal resistors and an 8.4 pF
block at RXO brought the spread of either defect's extra loss down to
0.08 dB and 0.11 dB, and rsil alone with the large block left it at 0.27 dB
and 0.35 dB.

The series bar is now rppd (170 ppm/K, 260 Ohm/sq within 10 %), 40 um wide
and 2.2 um long for 16 Ohm, and the block at RXO is 8.4 pF. With the shunt
bar still all rsil (40 Ohm with 3.0 pF), the transient testbenches found
the RX shunt leak at 2.98 dB to 2.99 dB on mismatch samples at ss_cold, so
the shunt bar is now half rsil (11 um) and half rppd (20 um by 1.3 um), with
a 3.0 pF MIM. It keeps half of its loss compensation of 2.7. RXO reads
31-j23 Ohm at tt, 31-j22 Ohm at ss_cold, 34-j24 Ohm at ss_hot and 31-j23 Ohm
at ff_hot (small-signal scratch copy), and the RX loss is 9.77 dB at tt
(9.72 dB to 10.20 dB over the corners), so the RX pad and its threshold stay
as they were. RX high gain reads 17.12 dB and 4.21 dB of noise figure at tt
(``rx_sp``, ``rx_nf``, with the well capacitors of 4.11). The RX defects
are now 38.3 Ohm (series) and 50.0 Ohm (shunt).

The larger block at RXO slowed the RX modes at ss_hot: the sign-off run of
that state gave a switching time of 1.13 us (RX high gain; RX bypass
0.50 us), against 0.92 us with the former bypass. The bypass's channel
nodes, which carry both 8.4 pF blocks, charge from bypb through R6. Runs of
``switching`` at ss_hot: R5 at 1 kOhm alone 1.14 us, a 3.7 pF block 0.99 us,
R6 at 1 kOhm 0.78 us (R6 and R5 0.78 us, R4, R5 and R6 0.75 us). R6 is now
1 kOhm. The bypass then reads -9.91 dB at tt and -10.31 dB at ss_hot in
``frontend``, and RX high gain 17.12 dB at tt (clean-clone sign-off run).

3. Control and self-test
========================

3.1 Two throws on while codes change
------------------------------------

In the first decoder the throw enables crossed through their 10 kOhm and
300 fF loads, so two gates sat above mid-supply for a few nanoseconds when a
code changed. Each throw enable now turns off at once and turns on about
100 ns later (``truth`` counts no overlap).

3.2 Comparator stuck on its last verdict
----------------------------------------

The NAND latch loaded the two StrongARM outputs unequally depending on its
state, which gave over 20 mV of hysteresis. Equal inverters now buffer both
outputs into a NOR latch.

3.3 Detector offset
-------------------

The first detectors had about 10 mV of offset sigma from small replica and
level devices. The follower and its replica were enlarged to 20/1 um and the
level device made an 8/2 um hv diode, which gave about 3.5 mV.

3.4 Idle detector output too low for the comparator
---------------------------------------------------

At 0.37 V the nMOS StrongARM misjudged. The hv level diode raised the idle
output to 0.87 V.

3.5 Sequencer steps one clock short
-----------------------------------

Steps came out 14 to 15 clocks long in the cosimulation. The input bridge's
band from 0.45 V to 0.65 V produced unknown values, and Icarus counted 0 to X
and X to 1 as two rising clock edges. The bridge now has one threshold of
0.6 V.

3.6 Detector difference too small for mismatch
----------------------------------------------

In the first cut the detector difference at the strobe was 6 mV to 9 mV
against about 3.5 mV of offset sigma, so a mismatch set would have failed.
The detector loading cut the tap from -8.6 dB to -16 dB, and the follower
turned only about 30 mV of a 0.15 V peak into output. The ANT tap is now
-5.4 dB, the follower runs in weak inversion with an incremental gain near
0.9, and the comparator inputs are AC-coupled and auto-zeroed with the tone
off on a first strobe of each step. A larger follower was no option, because
its input capacitance (about 120 fF with the hold capacitor pinning its
source) kills the tap transfer.

3.7 Tap transfer moved with corner
----------------------------------

rsil carries about 3.4 aF/Ohm at each end, so a tap that is -1.6 dB at DC
measured -5 dB at 2.45 GHz, and with a lower source resistance on the ANT
tap than on the pads the thresholds moved 0.5 dB to 0.64 dB at ss_hot. Every
pad now has the same 1.08 kOhm source resistance, and the thresholds stay
within 0.11 dB of tt at every corner (``pads_ac``).

3.8 Detector bias settled slowly
--------------------------------

The shared detector bias node held about 12 pF (the pads' 2 pF DC blocks
hang on it) and was fed by 20 uA. The blocks were cut to 0.5 pF with 1 pF of
decoupling.

3.9 Step counter relied on wrap-around
--------------------------------------

The sequencer ended a step only when its four-bit counter overflowed at 15,
so a shorter step broke the sequence. It now resets the counter at the last
clock of each step. With 1.0 us steps the throws had not settled when the
tone came (the emulated losses read 2.80 dB and 2.84 dB), so the steps stay
16 clocks long.

3.10 Verdict check miscounted
-----------------------------

``>`` inside an ngspice ``let`` is not a comparison, so the selftest's bit
check gave errors = 0.597 on correct bits. It uses ``gt`` now.

3.11 Shunt leak escaped the port reference
------------------------------------------

With detector B fed from a tap at the port under test, a leak at the port
lowered A and B together, so a throw with a 60 Ohm leak passed (design
review, R2-1). B now takes the tester's reference at ``tref``, which is
high impedance on chip and terminated on the load board, so no defect of
the throw moves it. Every pad was set again from the insertion loss
(``pads_ac``, tt): TX and BT 3.25 dB, RX 11.36 dB. The shunt-leak cases of
``selftest_mc`` are flagged at tt with a detector difference of -47 mV (TX
and BT) and -13 mV (RX).

3.12 Comparator offset outside the store
----------------------------------------

The store tied both StrongARM inputs to one voltage, which removed the
detector offsets but left the latch's own. A resistor-loaded preamplifier
now drives the StrongARM through 0.25 pF capacitors, and the StrongARM
inputs are tied to vcm once the storing strobe has been decided. The
capacitors hold the detector and preamplifier offsets, and the latch's
offset counts divided by the preamplifier's gain.

The first preamplifier had a tail of twice its reference current, which
left the tail in triode at the detectors' idle level of 0.52 V. An
operating-point sweep showed its outputs falling by 0.14 V as the input
common mode rose by 0.4 V, as the tone does, which takes the latch inputs
to about 0.46 V, where the latch pair hardly conducts. A tail equal to the
reference, 19.6 kOhm loads (gain near 4, outputs moving 80 mV over 0.5 V of
input common mode) and vcm raised from 0.60 V to 0.70 V keep the pair on.
The mismatch runs of that first preamplifier also showed the RX shunt leak
of 70 Ohm costing up to 3.34 dB over the samples, so it is 74 Ohm now.

3.13 Latch inputs without a DC path after power-up
--------------------------------------------------

The first-cut mismatch runs moved the first sequence's differences by up
to 145 mV while the second sequence stayed within a few mV. The comparator
inputs behind the store capacitors had no DC path: they were tied to vcm
only after the StrongARM had decided. After the operating point, with the
detectors off, the preamplifier outputs sit at vddd, and when the detectors
turn on they fall by about 0.2 V and carry both latch inputs down with
them, to about 0.45 V at ss_cold, where the latch pair does not conduct.
The first store then made no decision, so nothing was stored, and the first
TX case at ss_cold gave a wrong verdict with +157 mV at the latch
(``selftest_mc``, ss_cold). The first-cut circuit was not run again, but
its comparator had the same floating inputs, and only the first sequence
after the operating point met them. A 0.15/8 um pMOS from each latch input
to vcm, about 2 MOhm, now settles them within 0.5 us whatever the latch
does, and costs 5 % of a decision's signal over the 25 ns tone.

3.14 Selftest_mc over its CPU time, damped and stalled
------------------------------------------------------

The first ``selftest_mc`` took 130 s of CPU at tt, because strobes ran in
every 200 ns slot, also while the throws settled. Strobes only in the case
slots brought it to 91 s, and 30 ns tone windows to 58 s to 111 s over 20
mismatch samples, with gear at reltol 1e-3. The gear runs read the TX loss
0.2 dB and the RX loss 0.4 dB higher than trap (2.00 dB against 1.78 dB,
9.80 dB against 9.37 dB), which is numerical damping of the tone, so the
bench runs trap and the RX pad was set again from the trap loss. Two of
the 20 gear samples, and one trap run at tt, stopped with "timestep too
small" on a TX well diode (the kit's isolbox) at a rising strobe edge,
where the latch regenerates. With abstol 1e-10, chgtol 1e-13 and vntol
1e-5 the failing tt run completes in 77 s.

3.15 Detector reset device over 3.6 V (1.6)
-------------------------------------------

The gate reset now takes its gate from rstg, an nMOS follower of the
enable with a 20 um long diode below it, so rstg sits about 1 V below vdd
while the detector is off and is pulled to vss while it is on. With only
the gate reset moved (``tx_p1db``, 22 dBm step) the largest detector
stress was 3.31 V at tt and 3.61 V at ff_hot (margin -0.012 V), set by the
hold reset, whose gate sat at vdd while its source sat at vss. The hold
reset and the bias ground now also take rstg, which gives 2.94 V at tt and
2.93 V at ff_hot (margins 0.66 V and 0.67 V). These figures come from the
bench with gear at reltol 1e-3. At tt the run with the changed self-test
stops with "timestep too small" on a throw well diode (1.4) at the 31 dBm
ramp with trap and at the 28 dBm ramp with gear, both after the 22 dBm
step, so the tt figures are read from a run that ends there.

3.16 Verdict flipped as the strobe fell
---------------------------------------

Three of 20 mismatch samples of ``selftest_mc`` with the first
preamplifier, and five of 20 after the change of 3.12, gave a wrong
verdict on cases with 76 mV to 220 mV at the latch. Waveforms of the
failing samples showed a correct decision that flipped as the strobe fell,
in three ways.

- With vcm at 0.70 V the nMOS store switches had 0.5 V of gate drive and
  could not hold the latch inputs once the tone stopped during the
  deciding strobe. The inputs reversed (-47 mV after a decision on
  +160 mV), and while the slow strobe edge left the tail and the precharge
  both half on, the latch regenerated the other way. pMOS halves on the
  store switches, driven by done inverted, fixed two samples and left four
  of 16 failing.
- The tail and the precharge still overlapped on the falling edge. The
  strobe is now sharpened by two inverters, and the precharge of o1 and o2
  follows ck OR a copy of ck delayed by two 2 um long inverters, so the
  tail is off about 1 ns before the precharge.
- With the tail off first, the discharged x node of the high side shared
  charge with that output when the low output rose, so the verdict latch
  saw a glitch on the wrong side and flipped (one sample). x1 and x2 are
  now precharged from ck, before o1 and o2.

With all three the four failing samples pass.

On the 20 samples at tt that followed, 17 give no error. Two flip one BT
verdict with 170 mV at the latch input, which is not yet traced, and one
stops with "timestep too small" at vddd on a strobe edge.

3.17 Verdict latch lost in one time step
----------------------------------------

The three failing samples of 3.16 were run again from their decks with the
comparator's inner nodes saved. These decks still held the throw
schematics, as the failing runs had. In every case the comparator decided
correctly and the simulator lost the result. With chgtol at 1e-13, the
truncation-error check hardly sees the few fC on the comparator's logic
nodes, so trap took the 1 ns maximum step through the strobes.

- Sample 6: during the storing strobe of the TX shunt case the StrongARM
  decides a near-zero input, and o1 and o2 swapped sides at every 1 ns
  step (trap ringing on a regeneration far faster than the step) until the
  iteration failed at vddd, 17 ns into the strobe.
- Samples 7 and 14: a single step across the falling edge of the
  deciding strobe (0.8 ns in sample 7) took the low output from 0 V to
  0.86 V (0.66 V in sample 14) and left the verdict latch in the other
  state, although neither of its inputs had been asserted. The latch input was +174 mV (sample 7, BT nominal) and
  -172 mV (sample 14, BT series).

With chgtol at 1e-15 the three decks give no error, in 84 s to 88 s of
CPU against 57 s to 78 s. The tighter step also moved the throws' losses
by up to 0.1 dB (sample 7, BT series case, 5.04 dB to 4.94 dB) and the
extra losses by up to 0.11 dB, so the loose setting had cost accuracy on
the tone as well. On the extracted throw, chgtol 1e-14 still flipped one
verdict (sample 2, RX shunt case, -58 mV at the latch), and chgtol 1e-15
with abstol 1e-10 stopped sample 9 with "timestep too small" at vdd on the
first storing strobe's rising edge. The bench now runs chgtol 1e-15 and
abstol 1e-11 (vntol 1e-5 as before). Samples 1 to 6 and 9 then give every
verdict right, with no stall, in 123 s to 171 s of CPU each.

3.18 Selftest over its CPU time
-------------------------------

The whole-circuit ``selftest`` took 454 s of CPU at tt and 683 s at
ss_cold in its last runs on the throw schematics, with about 27 700 time
points each. Its sequencer runs under XSPICE, and any XSPICE device makes
ngspice lower trtol from 7 to 1 for the whole circuit, so every analog node
had a seven times tighter truncation-error limit than in the other
testbenches. The bench now sets ``xtrtol`` to 7 before the transient.

With gear, as before, the run at tt then took 303 s (14 148 points), but
gear's damping of the tone showed in the losses. The TX and RX nominal
steps read 2.06 dB and 10.04 dB, against 1.81 dB to 1.84 dB and 9.53 dB
in ``selftest_mc`` (trap, same throw extraction), and the extra losses
moved to 2.97 dB (TX shunt) and 3.36 dB (BT series). The bench therefore
runs trap with the tolerances of ``selftest_mc``. At tt it takes 274 s
(12 049 points), reads 1.81 dB (TX) and 9.56 dB (RX) on the nominal steps
and gives the six expected verdict bits. Its one error is the BT series
extra loss of 3.301 dB, set by the series defect's value.
At ss_cold the trap run had used 631 s of CPU before its end, so the 600 s
aim is not yet met there.

3.19 Self-test testbenches over the CI time
-------------------------------------------

The clean-clone sign-off run spent about 3000 s of CPU in the 24 runs of
``selftest_mc`` and 1560 s in the four of ``selftest``, 855 s of them at
ss_cold. One run of ``selftest_mc`` (tt, sample 1) took 115 s for 14 832
time points. The three 1.5 us settling windows took 4800 of these points
at the 1 ns step limit that the print step sets, and the ten tones about
6700 at 22 points a nanosecond (9 a cycle). The rest went to the strobe
edges and defect switches. Device loading took 73 s and the sparse
solver's factorisation 31 s.

The table gives the decks that were tried on sample 1 and what they gave
on the other runs. None of them is kept, for the reasons in 3.20.

======================================  ===========  =======  ==============================
Deck                                    Time points  CPU (s)  Other runs
======================================  ===========  =======  ==============================
Before                                  14 832       115      24 runs, no stop or flip
KLU in place of the sparse solver       14 832       89       sample 2 stopped
KLU, 20 ns step limit                   9 229        67       sample 8 and ss_hot stopped
KLU, 5 ns step limit                    9 973        68       sample 14 flipped two verdicts
KLU, 5 ns, breakpoints at the falls     10 325 [1]_           samples 5, 9 and 13 stopped
======================================  ===========  =======  ==============================

.. [1] Sample 14.

The runs with a step limit had the tones from 52 ns to 80 ns (55 ns to
78 ns in the ss_hot run). The KLU run had the first timing.

On sample 1, KLU moved no figure by more than 0.003 dB. With a step
limit above 1 ns the tones take most of the run, so the tone windows were
measured too. Tones from 52 ns in place of 50 ns, still ending 5 ns after the
deciding edge, kept the detector differences within 1.5 % at every
corner (smallest at ss_hot 6.03 mV against 5.94 mV) and cut about
440 points. With the 1 ns limit that saving is 3 %, so the tones keep
their first timing.

The printed losses move by up to about 0.04 dB whenever the step sequence
changes. A 5 ns step limit alone moved the RX shunt loss of sample 1 by
0.035 dB. Moving the tone start from 50 ns to 55 ns moved the printed RX
series loss by 0.034 dB, while the ANT amplitude of the same two runs,
taken from waveforms interpolated onto a fine grid, agreed within
0.001 dB. The integral over the simulator's own points, at 9 points a
cycle, therefore carries about 0.03 dB of numerical spread. The RX extra
losses sit near the edges of the 3.0 dB to 3.3 dB rule away from tt (the
clean-clone run gave 2.95 dB at ss_cold and 3.31 dB at ss_hot for the
shunt), so that spread decides whether those corners count an error.

``selftest_mc`` therefore keeps its deck, and its 24 runs still take
about 3000 s of CPU.

``selftest`` keeps its timing, which the self-test protocol fixes, and
its 5 ns step limit. With KLU it takes the CPU times below.

=========  ==========================  ==========================
Corner     Before, CPU (s)             KLU, CPU (s)
=========  ==========================  ==========================
tt         272 (11 928 points)         175 (12 001 points)
ss_cold    855                         178 (11 792 points)
ss_hot     230                         169
ff_hot     220                         168
=========  ==========================  ==========================

The figures stay within 0.02 dB and 0.08 mV of the sparse runs at every
corner, and every verdict bit is the same. At ff_hot both solvers give
the one error of the RX extra loss (2.968 dB), which the series defect's
value sets.

The CPU times were taken on a machine that ran six to eight other
simulations at once, and one deck's time varied by up to half between
runs (47 s and 70 s for one ``selftest_mc`` deck at tt). Time-point
counts compare better.

3.20 Runs stopped or verdicts flipped with longer steps
-------------------------------------------------------

With KLU and a 20 ns step limit, ``selftest_mc`` stopped with "timestep
too small" on a TX series well diode (the kit's isolbox) in sample 8 at
tt, at 3.801 us on the first BT storing strobe with no tone on, and at
ss_hot at 1.678 us as the first tone ramped down (tones then ended at
78 ns). Sample 8 ran through both with a 5 ns limit and with the sparse
solver at 20 ns, so a stop depends on the step history rather than on one
setting. ``selftest`` with KLU and a 20 ns limit ran at ss_cold in 155 s
but stopped at tt on the same diode at 1.907 us as the first TX tone
ended.

With a 5 ns limit, sample 14 at tt passed the TX and BT shunt-leak cases
with -159 mV at the latch input. The verdict latch flipped as the
deciding strobe fell, between 115.6 ns and 116.3 ns of the slot, in
steps of 0.2 ns to 0.4 ns. After the decision both latch inputs sit near
vcm (+1.2 mV in these cases), so a StrongARM that evaluates again while
its tail and precharge overlap within one step takes the other side, as
in 3.17. A source that added breakpoints every 0.25 ns from 115 ns to
119 ns of each case slot held the step near 0.1 ns there, and sample 14
then gave every verdict right, but samples 5, 9 and 13 stopped, at a
storing strobe's fall (vddd) or on the TX well diode. With the sparse
solver sample 13 stopped at the same point.

KLU alone, with the first timing and the 1 ns limit, stopped sample 2 at
3.840 us, on the fall of the first BT storing strobe, on a BT series well
diode. Only the KLU runs printed "singular matrix" warnings at the
operating point, before gmin stepping completed it. ``selftest_mc``
therefore keeps the sparse solver and the 1 ns limit, with which its 24
runs have not stopped. ``selftest`` keeps its 5 ns limit and takes KLU,
with which its four corners run through. A longer step in
``selftest_mc`` needs the comparator's precharge and the isolbox diodes
to converge in fewer points, which is a change of the circuit or of its
models.

3.21 Tolerances and tone gates that lost the verdicts
-----------------------------------------------------

With reltol at 2e-3, ``selftest_mc`` (tt, sample 1) read the TX nominal
difference as 45.3 mV against 49.3 mV and stopped with "timestep too
small" at vdd at 4.276 us, on the deciding edge of the BT shunt case.
reltol stays at 1e-3.

Tone gates with tanh edges in a behavioural source, which set no
breakpoints, let a step of several ns carry the start of a tone after the
20 ns steps between cases. The detector pair then swung by up to 230 mV
before it recovered, and one verdict at tt and three at ss_hot were
wrong. The gates stay piecewise linear, so that each tone starts at a
breakpoint.

3.22 CI over its time on a slower machine
-----------------------------------------

The clean-clone run of commit 9dea035 took 31 minutes 48 seconds of wall
time and 203 CPU minutes, against 17 minutes 46 seconds and 120 CPU
minutes for commit 184fb40, on another machine. The testbenches that did
not change between the two took 1.9 to 2.2 times their CPU time (``truth``
271 s against 121 s, ``frontend`` 1418 s against 704 s, ``switching``
2352 s against 1257 s, ``tx_p1db`` 1434 s against 736 s), and one run of
``truth`` at tt alone on an idle machine took 59 s, so the machine runs the
same work at about half the speed. ``selftest_mc`` took 5365 s against
3585 s, 1.5 times, because its strobe edges now run at the default trtol
(4.12). Sign-off started the runs of ``switching`` last, and its four
runs of about 10 minutes each ran alone on four cores for the last
7 minutes of the simulations. In the runs seen here, sign-off starts the
runs in the order of the rows that read them, so the row
``switching_time`` now comes first of the project's rows, ahead of those
that read ``pads_ac`` and the corners of ``selftest_mc``. The clean-clone
run of commit 6dc63d5, with the same testbenches, then took 27 minutes
25 seconds and 186 CPU minutes.

Solver changes gave little: KLU took ``switching`` at tt from 700 s to
634 s, where device loading is 525 s of the 700 s, stopped two
``selftest_mc`` samples (4.12) and found no operating point in
``frontend``. The largest share left is the 1 ns step limit of the
settling windows in ``selftest_mc`` (3.19). With the strobe pieces, a 5 ns
limit ran all 24 runs with 0 errors in about a quarter fewer time points
(13 535 against 18 239 at tt), but moved the RX shunt extra loss at ss_hot
from 3.253 dB to 3.286 dB, 0.014 dB from the 3.3 dB edge of the
testbench's own rule and inside the step-history spread of 3.19, so the
1 ns limit stays. The aim of 160 CPU minutes stays unmet on this machine.

3.23 Switching testbench over its share of the CI time
-------------------------------------------------------

``switching`` took 2330 s of CPU time for its four corners in the
clean-clone run of commit 6dc63d5, against the 22 minutes that the plan's
budget gives it. A run at tt on this session's machine held 32 911 time
points in 10.5 us (447 s). The 2 ns step limit accounts for 5250 of them
and the 48 tone bursts of 6 ns for most of the rest, because each burst's
2.45 GHz tone sets the step. The readings also showed that every path is
within 0.002 dB of its 2.4 us gain at 1.2 us at tt.

Fix. Each mode is held 1.7 us instead of 2.6 us, the settled gain is taken
1.6 us after the edge instead of 2.4 us, the bursts at 1.1 us and 1.4 us
are dropped, each burst is 4.5 ns with 2.5 ns left for the matching
networks to settle (four whole cycles are read), and the step limit is
4 ns. The time points fell to 19 385 at tt. The settling times moved by
under 0.01 us (tt 0.549 us, ss_cold 0.738 us, ss_hot 0.776 us, ff_hot
0.506 us, ``signoff sim`` of each corner) and the four runs took 1167 s of
analysis time (324 s, 321 s, 252 s and 270 s). At ss_hot the TX path
still reads 0.011 dB below the 1.6 us gain at 1.2 us, so the settled gain
taken at 1.6 us may sit a few thousandths of a dB from the final one,
which moves a settling time by about 0.01 us. An intermediate version
(5 ns bursts, 2 ns steps) held 22 072 points at tt but took 403 s, on a
machine that three other simulations shared.

3.24 Mismatch set on the decision path alone
---------------------------------------------

The 24 runs of ``selftest_mc`` took 4683 s of the last CI run, because
every mismatch sample simulated the three throws with their wells and
bias. The mismatch row needs only the decision path, whose devices carry
the mismatch, so ``selftest_mc`` now drives ANT from a source that stands
for the throw path at 2.45 GHz. An ``.ac`` of each throw path at the
sample's corner, first with 1 A into the port and then into ANT together
with the detector side, gives the open-circuit voltage and the source
impedance at ANT, for the tester's 50 Ohm source and for 50 Ohm plus the
series defect. ``alterparam`` and ``reset`` set the sources, which keeps
the sample's mismatch, and the transient runs the decision path alone.
Both levels of every throw are printed and held to the 3.0 dB to 3.3 dB
rule, and each transient ANT level must lie within 0.25 dB of its
``.ac`` level.

Failures met on the way:

- An inductive source was first made with a 65 pF series capacitor beside
  a 1 Ohm reactance, which charged with a 4 ns time constant at each tone
  start and read 0.06 dB to 0.14 dB low in the deck's own test with linear
  stubs. The source now uses the inductive part alone with 1 uF, or the
  capacitive part alone with 1 pH.
- ngspice keeps ``let`` vectors in the plot that made them and has no
  nested variable expansion, so the ``.ac`` phase keeps its index, error
  count and levels in ``set`` variables and lists.
- Every operating point needed gmin stepping after a failed first Newton
  pass. ``noopiter`` cut a sample from 33.8 s to 28.7 s with the figures
  equal to four digits.
- A 5 ns step limit cut a sample from 8946 to 6602 time points and moved
  the detector differences by under 0.3 mV. A pad change 300 ns before its
  slot gave the same differences as 1.35 us, within the 0.7 mV spread
  between step histories.

The 20 samples at tt then took 563 s in all, 0 errors in each (smallest
difference 12.35 mV, RX lossy, sample 3). The stand-in is linear, so it
does not carry the throws' compression at 10 dBm: the real throws read RX
9.90 dB against 9.82 dB from the ``.ac``, and the stand-in's RX nominal
difference reads 15.5 mV against 14.0 mV in ``selftest_throws`` at tt.

3.25 Throw-level cases in their own testbench
----------------------------------------------

``selftest_throws`` makes the cases that the whole-circuit ``selftest``
does not make (TX series loss, the BT and RX shunt leaks, RX with its port
source 5 % off 50 Ohm), each against its nominal step, at every corner.
Its four corners took 165 s, 211 s, 147 s and 135 s of analysis time, so
tt and ss_cold run over the three minutes a corner that the budget
suggests while the four together stay within its 12 minutes. No row read
its error count at first, so the TX series case, the RX source case and
the band rule of the TX series loss gated nothing; the project row
``selftest_throw_cases`` now holds them at every corner. The smallest
difference is the RX source case at ss_hot, 4.0 mV at the detectors and
13.4 mV at the latch.

3.26 Self-test stopped at ss_cold after the leaves were redrawn
----------------------------------------------------------------

The clean-clone run of commit a22f12b failed one run: ``selftest`` at
ss_cold stopped with "timestep too small" at 7.518 us, on the isolbox
diode of the TX throw's first series well, 17 ns after the clock edge that
starts the BT step of the second sequence, where the TX throw turns off.
The six leaves redrawn in that commit (``lshift``, ``lna_core``,
``bypass``, ``sw_throw_rx``, ``decoder``, ``bias_cgm``) netlist to the
same devices, sizes and nets as before, but in another order, and two
resistors had their ends swapped. The same testbench on the same tree with
the former schematics of those six cells ran to the end with 0 errors
(``signoff sim`` at ss_cold, both), so the stop follows from the order of
the netlist, which sets ngspice's matrix ordering and with it the step
history, as in 4.12. Fix: each redrawn schematic keeps its device lines in
the order of the former netlist and the two resistors are turned, so every
leaf netlist is the former one line for line. This restores a step
history that every corner has run through, and does not remove the
sensitivity itself.

4. Layout
=========

4.1 DC blocks over the kit's MIM area limit
-------------------------------------------

The schematic's DC blocks are single cap_cmim of 120 um by 120 um, but the
kit's DRC deck allows at most 5625 um2 a MIM device (MIM.g), and Magic's
generator stops at 30 um a side. Each block is drawn as four 60 um MIMs in
parallel with abutting bottom plates and one TopMetal1 sheet over the top
plates, so the schematic must list each block as ``w=60u l=60u m=4`` for LVS.
The capacitance stays within 0.5 %.

4.2 Tap contacts at the diffusion edge
--------------------------------------

The first layout failed the kit's deck with 1536 Cnt.c and Cnt.g2 errors and
12 M1.c1 errors along the p-well taps and the substrate tap. A Magic contact
area carries the metal surround of its cuts but not the diffusion's, so a tap
painted as contact alone put its cut rows on the Activ edge. The taps are now
drawn as diffusion with the contact area 0.07 um inside it.

4.3 Small Metal2 pads
---------------------

Six M2.d errors (Metal2 area under 0.144 um2) came from the Via1 and Via2
pair at the far end of each drain-source resistor, whose Metal2 was only the
via's own 0.06 um2. The pair now sits on a 0.5 um by 0.4 um Metal2 pad.

4.4 Extracted throw loses 0.28 dB more than its schematic
---------------------------------------------------------

``sw_throw_sp`` gives 1.14 dB on the schematic and 1.42 dB on the extraction
at tt, with the return loss down from 13.4 dB to 8.7 dB. Nearly all of it is
the DC blocks' bottom plates, 129 fF (arm_ant) and 117 fF (rf) of Metal5 over
substrate, which the kit's cap_cmim model leaves out. Removing only those two
from the extracted netlist gives 1.17 dB, so they cost 0.26 dB in this
testbench, mostly as mismatch. The layout cannot move them, because LVS
compares which plate is on top. A smaller block, or a bottom plate turned to
ANT where the shunt inductor absorbs it, is a schematic decision.

4.5 Bias resistors drawn short
------------------------------

The first script split each resistor into rows with an integer division, so
the 727 um bars were drawn as 16 rows of 45 um (720 um). LVS passed, because
the difference is just under its 1 % tolerance, and it was found only when a
182 um feed came out at 180 um. The row length is now computed in floating
point, and the drawn bars are within 0.05 um of the schematic.

4.6 Long tracks on the floating wells
-------------------------------------

The well and nBuLay ports first ran on Metal3 to the cell's bottom edge, up
to 400 um, and each stack's resistors sat in one bank above the series stack.
The extra capacitance to ground kept the wells from following the channel,
and the extraction lost 1.47 dB at tt. These ports now end at their own
resistors, since they carry only the isolbox diodes of the level above, and
each stack's resistors sit beside it, which gave 1.42 dB.

4.7 Finger-by-finger extraction without an operating point
----------------------------------------------------------

Magic extracts each of the 324 fingers of a throw as its own device and each
row of a bias resistor as its own rsil. In the whole circuit that netlist
reached no operating point for ``tx_sp`` at ss_cold (gmin and source stepping
failed, and the transient operating point had not ended after 10 minutes),
while tt, ss_hot and ff_hot gave 1.59 dB, 1.69 dB and 1.61 dB. The
whole-circuit testbenches now simulate a merged extraction that
``layout/merge_fingers.py`` writes from Magic's netlist: the fingers of each
device become one device with the summed width, finger count and junction
areas, and the rows of each resistor one resistor. That netlist reads
1.83 dB at tt and 1.79 dB at ss_cold, so it is the more pessimistic of the
two. The 0.24 dB between the two at tt comes from the off devices. One
960 um device with ng=96 and the same device as 96 single fingers have the
same on-resistance (1.455 Ohm at tt), but when off the first takes 1.05 mS
of real admittance at its drain at 2.45 GHz and the second 0.041 mS (plain
ngspice runs of the kit's wrapper, tt). That fits the model's gate
resistance (RGO of 35 Ohm and RSHG of 20 Ohm/sq) being taken once for the
ng=96 device and once for each single finger; the model's equations were
not read. On the throw alone
(``sw_throw_sp``, tt) Magic's fingers read 1.424 dB, the merged netlist
1.527 dB and the merged netlist written as 96 single fingers 1.400 dB. The
merged form with ng is kept, so the extracted TX figures carry this margin.

4.8 Sub-femtofarad couplings slowed the transients
--------------------------------------------------

With every extracted capacitor kept, the first 1.4 us of ``frontend`` took
480 s of CPU at tt against 17.7 s on the schematic. Of the 1305 capacitors,
1048 are under 1 fF and hold 7 % of the 2498 fF of wiring. Leaving them out
gave 27 s but lowered the TX loss by 0.065 dB, so each is now folded into a
capacitor from its signal nodes to vss instead (29 s). The folded netlist
reads 1.79 dB at tt against 1.83 dB with every coupling kept, so the
extracted TX loss figures are about 0.04 dB optimistic.

4.9 ANT inductor detuned by the drawn DC blocks
-----------------------------------------------

The bottom plates of the drawn DC blocks add about 0.25 pF a throw, so the
6 nH ANT inductor no longer tuned out the off throws. The extracted TX loss
read 1.76 dB at tt with a return loss of 9.8 dB. A sweep of the inductor at
tt (``tx_sp``, ``rx_sp``, ``rx_nf``) gave 1.69 dB at 5 nH, 1.65 dB at
4.5 nH, 1.59 dB at 3.5 nH and 1.60 dB at 3 nH on the finger-by-finger
extraction. It is now 3.5 nH, where the TX return loss is 14 dB and the RX
input match -29.5 dB, with RX gain 17.3 dB and noise figure 3.93 dB.

4.10 Compression run stalled on the drawn throw
-----------------------------------------------

With the extracted throw and the 3.5 nH ANT inductor, ``tx_p1db`` stopped at
the 31 dBm ramp (577 ns) at tt with "timestep too small" on the RX throw's
first well, ``xrx.body_series1``. Trap at 24 and at 25 points a cycle, and
trap with ``rshunt=1e12``, stalled at the same place, and so did trap with
loosened abstol, vntol, chgtol and gmin. Gear at reltol 1e-3 with
``abstol=1e-10 vntol=1e-5 chgtol=1e-13 gmin=1e-10`` runs every step in 301 s
of CPU and gives P1dB of at least 31 dBm (lower bound), a small-signal gain
of -1.907 dB, a detector stress margin of 0.68 V and a comparator input
margin of 1.30 V at 22 dBm. At ff_hot that setting stalled in the 28 dBm
step on the TX throw's gate node, and 32 or 48 points a cycle ran it to the
end. With 32 points, as committed, ss_cold, ss_hot and ff_hot give at least
31 dBm, but the tt run stalls again in the 31 dBm ramp on the RX throw's
well. No single setting has yet run every corner, so the row and the two
stress rows that the run carries stay on the pending list.

4.11 RX throw's first well at the edge of conduction
----------------------------------------------------

The stall of 4.10 has a cause in the circuit. With the wells of the off RX
throw saved, the 31 dBm step of ``tx_p1db`` at tt gives an ANT peak of 9.0 V
and a drain of the first series device (``a``) that swings from -5.4 V to
12.2 V. The first well followed the source side of that device rather than
its middle (4.6 V peak against 6.9 V), so its drain junction was forward by
1.1 V at every negative peak, and its nBuLay followed the well by 80 % and
reached -0.25 V against the substrate. The run stopped on the next negative
peak, at the nBuLay voltage where the kit's isolbox model stops converging
(1.4), and the 24-point run that completes shows the same waveforms. The well
sits behind three junctions in series (drain to well, well to nBuLay, nBuLay
to substrate), each with only the 3.3 V supply as reverse bias, and the swing
was not shared among them.

A 0.35 pF capacitor from the first well to ``a`` now makes the well follow
the drain, and a 0.4 pF capacitor from its nBuLay to vss holds the nBuLay to
about half of the well's swing. The table below gives the smallest reverse
voltage of each junction in a testbench of the RX throw alone with 9.0 V at
ANT (a negative value is forward bias).

.. list-table::
   :header-rows: 1

   * - Corner
     - Drain to well, before / after (V)
     - Well to nBuLay, after (V)
     - nBuLay to substrate, before / after (V)
   * - tt
     - -1.19 / 0.17
     - 0.42
     - -0.30 / 0.86
   * - ss_cold
     - -1.42 / -0.02
     - 0.00
     - -0.67 / 0.61
   * - ss_hot
     - -1.50 / -0.06
     - 0.08
     - -0.51 / 0.58
   * - ff_hot
     - -0.89 / 0.38
     - 0.85
     - -0.03 / 1.10

Before the change the well to nBuLay junction kept at least 2.2 V. In the
whole circuit at ss_cold the three junctions keep 0.01 V, -0.02 V and 0.63 V
at 31 dBm, and the well to nBuLay junction peaks at 6.3 V, below the model's
9.7 V breakdown. The capacitors cost 0.022 dB of TX loss (``tx_sp`` at tt,
1.791 dB to 1.813 dB) and 0.027 dB of RX noise figure (``rx_nf``, 4.184 dB to
4.210 dB), while RX gain (17.12 dB) and TX-to-BT isolation (34.3 dB) did not
move. Alone, the well capacitor costs 0.015 dB of TX loss and lowers the
noise figure by 0.018 dB, and the nBuLay capacitor costs 0.037 dB and 0.107
dB. Smaller capacitors (0.3 pF and 0.3 pF) saved 0.005 dB of TX loss and left
the ss_cold nBuLay with 0.24 V, and the nBuLay capacitor returned to the
quiet end ``r`` instead of vss cost 0.045 dB of TX loss. In ``frontend`` at
tt the TX path moved from -1.855 dB to -1.885 dB and the RX bypass from
-9.840 dB to -9.918 dB, while RX high gain (16.77 dB) and the RX leakage
margin (32.6 dB) held. ``selftest`` at ff_hot still misses on its RX series
defect, which now costs 2.99 dB against 2.97 dB before, with every verdict
bit right, and ``switching`` at ss_hot gives 0.943 us.

With the capacitors, ``tx_p1db`` completes at every corner. At tt, trap at
24 points a cycle and gear at 32 points both complete and agree within
0.03 dB of gain at every step and 0.015 V of stress margin, so the testbench
is back on trap. The KLU solver gives the figures of the sparse solver to
five digits (tt and ss_cold) in 45 % to 65 % of its CPU. The table below
gives the results of the committed testbench.

.. list-table::
   :header-rows: 1

   * - Corner
     - P1dB (dBm)
     - Small-signal gain (dB)
     - Gain at 31 dBm (dB)
     - Detector stress margin (V)
     - Comparator input margin (V)
     - CPU (s)
   * - tt
     - 31, lower bound
     - -1.884
     - -2.019
     - 0.66
     - 1.30
     - 260
   * - ss_cold
     - 31, lower bound
     - -1.855
     - -1.963
     - 0.62
     - 1.18
     - 251
   * - ss_hot
     - 31, lower bound
     - -1.991
     - -2.301
     - 0.48
     - 1.18
     - 204
   * - ff_hot
     - 31, lower bound
     - -1.888
     - -2.041
     - 0.66
     - 1.42
     - 195

Note that the gain of the 31 dBm step has not settled by the end of its
200 cycles. At tt a 50-cycle window ending 100 cycles after the ramp reads
-1.977 dB and one ending at the step's end -2.029 dB. The steps up to
25 dBm settle within 50 cycles.
4.12 Self-test runs stopped at strobe edges and well diodes
------------------------------------------------------------

After the bypass change of 2.8, ``selftest`` at ss_cold stopped at 2.12 us,
where the sequencer turns the TX throw off, with "timestep too small" on the
inner diode of the TX throw's first isolated well
(``xdut.xsw.xdtx_series1``), and ``gmin=1e-11`` stopped at the same point.
The kit's well diode has 500 kOhm in series with a junction of 1.5e-19 A and
no capacitance at the node between them. A saved run up to the stop showed
every node of that throw quiet (well at 0 V, nBuLay at 3.0 V), so the stop
is numerical, not a junction in conduction.

``rshunt=1e12`` on every deck completed that run in 185 s and also removed
the fourfold slowdown of 1.11 (``frontend`` at ss_cold 231 s, ``switching``
498 s), with the nominal losses at tt within 0.002 dB of the runs without
it. It then stopped other runs, ``selftest_mc`` at ss_hot at 4.2007 us and
``selftest`` at ff_hot at 2.116 us, so it was taken out again. The two
self-test testbenches now allow 50 Newton iterations a time step
(``itl4=50``), which carries ``selftest`` through at every corner.

``selftest_mc`` at ss_hot, and one mismatch sample at 6.6007 us, still
stopped 0.7 ns into a storing strobe's edge, where the StrongARM fires from
equal inputs, naming the vddd or vdd node or the same well diode. That stop
stayed with rshunt at 1e12 or off, ``itl4=200``, ``gmin=1e-11`` and a 4.5 pF
decoupling MIM on the comparator's supply. Tighter truncation control
completed it: trtol of 1, 2 and 3 took 201 s, 156 s and 134 s at ss_hot,
with RX extra losses within 0.02 dB of one another. At trtol 3, ss_cold
stopped at 6.3157 us, 0.7 ns into a deciding strobe's falling edge, on the
nBuLay diode of an RX well, whose nodes a saved run showed quiet, and one
mismatch sample stopped at 1.716 us. Gear completed tt, ss_cold and ss_hot
but damped the RX loss by 0.45 dB (10.23 dB against 9.77 dB at tt). Trtol 2
completed ss_cold in 309 s and trtol 1 in 395 s, with RX extra losses
within 0.005 dB of each other, so ``selftest_mc`` runs at trtol 2, at about
twice its former CPU time.

After the bypass's channel feed went to 1 kOhm (2.8), mismatch sample 4
at tt stopped the same way at 6.4008 us (node vdd) in the clean-clone
sign-off run, while the other 19 samples and every corner ran through.

Cause. The run of sample 4 was repeated from its own deck with every node
saved from 6.399 us and with ngspice's debug flag set. The stop cut the
step to 1.25e-21 s, and at that step every node with capacitance is held,
and vdd is held besides by its 0.2 Ohm supply resistor, so no true
non-convergence can name vdd; the debug flag reports the solution as NaN,
on vdd because it is the first node that no source fixes. The same deck's
operating point gives NaN iterates too, before gmin stepping finds it, and
so does the comparator alone, where removing almost any one of its devices
clears them: the NaN comes from a Newton iterate that overshoots, not from
one faulty device. The kit's PSP model, compiled for OSDI, has no voltage
limiting ($limit), so nothing bounds such an iterate. The saved steps
before the stop were 0.07, 0.14, 0.27 and 0.31 ns, with the strobe at
0.47 V and the first clock inverter just starting to switch: the step that
failed spanned the switching of the comparator's clock inverters, and no
smaller step recovered from it.

Fix. Every strobe edge of ``selftest_mc`` is written as the same 2 ns ramp
in eight 0.25 ns pieces, with four flat points after it, so that ngspice
takes a time point at least every 0.25 ns from the start of an edge to
3 ns after it. The stimulus is unchanged. With this, sample 4 runs through
with 0 errors, and trtol is back at its default of 7: at tt, on the 20
samples and at the three other corners every run completes with 0 errors
(``signoff sim`` at tt, and the corners' decks run alone). Twenty-one runs
at tt, seven at a time, took 273 s each on average, against 258 s at
trtol 2 without the pieces and 323 s at trtol 2 with them. KLU took the
same time points in about half the time (119 s against 215 s for the
nominal run alone), but two of the 20 mismatch samples stopped 3 ns after
the storing strobe's falling edge at 3.843 us, on a BT well diode, and
stopped there again with the pieces run on to 7 ns after each edge, so the
testbench keeps the sparse solver. The decoupling MIM stays in the self-test
block, because the StrongARM's strobe current would otherwise come through
the vddd pin.

4.13 Extracted isolation depends on the netlist's form
-------------------------------------------------------

The merged extraction that sign-off simulates reads a higher TX-to-BT
isolation than Magic's finger-by-finger netlist. Each step of
``layout/merge_fingers.py`` was applied alone to Magic's netlist, and
``tx_sp`` ran on each form through a copy of the configuration
(``signoff sim``, whole circuit, at commits 1a95572 and af76318, whose
throw, ``sp3t`` and ``tx_sp`` are those of ba60bc2).

=================================  ==========  ==========  ===========  ===========
Netlist form                       TX loss tt  isolation   TX loss      isolation
                                   (dB)        tt (dB)     ss_hot (dB)  ss_hot (dB)
=================================  ==========  ==========  ===========  ===========
Magic's fingers                    1.621       31.78       1.722        30.36
fingers, small couplings folded    1.632       32.03
fingers merged                     1.846       34.05       1.967        32.90
merged, resistor rows joined       1.790       33.99
merged, rows joined, folded        1.813       34.29       1.913        33.15
=================================  ==========  ==========  ===========  ===========

Merging the fingers into one device with ng moves the isolation by
2.3 dB at tt and 2.5 dB at ss_hot, and folding the sub-femtofarad
couplings by 0.25 dB more. It is the same step that moves the loss by
0.22 dB (4.7), where one ng=96 device takes far more real admittance when
off than 96 single fingers. The isolation is therefore given from the
finger-by-finger netlist wherever it is stated, 31.8 dB at tt and 30.4 dB
at ss_hot, still without substrate loss, while the merged form stays the
one that sign-off simulates because it is the pessimistic one for the
loss.

4.14 Shunt devices beyond 20 um of their well taps
--------------------------------------------------

Read part by part, the kit's latch-up rule LU.b failed on the top shunt
device of each throw: its upper 3.4 um lay 20 um to 23.4 um from the
nearest substrate tie, centred at (9.33, 146.69). Each well's tap ran
along the bottom of the well, under the drain-source resistor, and the
shunt well holds eight resistor rows, so its 10 um fingers ended 23.4 um
above the tap. The kit's deck did not flag it, because it passes an
N+Activ shape that any grown tie touches. The tap now runs along each
device's lower edge, its pSD 0.45 um from the gates (pSD.j1 asks 0.4 um),
with the resistor rows below it, so no part of a device lies more than
11 um from its tap; the wells keep their size.
``tests/test_substrate_ties.py`` checks every drawn block part by part,
and on the former layout it reports the same place. The throw alone
loses 0.004 dB more at every corner (``signoff run
signoff/sw_throw.toml``: 1.429 dB at tt, 1.522 dB at ss_hot).

4.15 Throw-level self-test stopped at ff_hot after the taps moved
-----------------------------------------------------------------

In the clean-clone run of the layout of 4.14 (commit fdaef2f),
``selftest_throws`` at ff_hot stopped at 26.98 ns with "timestep too
small" on the inner diode of the TX throw's first well
(``xsw.xdtx_series1``), before any control moves. A run of the same deck
to 26.9 ns showed that well at 0.15 uV and its nBuLay at 3.6 V from the
start on, so the stop is numerical, as in 4.12. With ``itl4=100`` it
stopped at the same point. Without ``rshunt``, with a 0.5 ns step limit or
with ``gmin=1e-11`` the run reached its end. Over the four corners,
gmin of 1e-11 S took 100 s to 119 s a run and the step limit 132 s to
144 s, both with every verdict right, so the testbench takes
``gmin=1e-11``, 100 GOhm across each junction. At tt its nominal TX loss
reads 1.852 dB against 1.829 dB without it, the spread of the Fourier
measure with the step history, and the extra losses stay at least
0.095 dB inside the 3.0 dB to 3.3 dB window (``signoff sim`` of the
testbench, and its decks run alone).

5. Model and sequencer
======================

5.1 Model decks without the kit's device models
-----------------------------------------------

The model testbench writes its own decks, and ngspice found no PSP model
in them. A command testbench gets the kit's compiled models only through
``SPICE_USERINIT_DIR``, so the decks run from the run folder with that
environment passed on. Copies of one device then stopped with "device
already exists", because the kit's wrapper names its inner device after
the instance, so every copy has its own instance name.

5.2 Cascode taken as a plain hybrid-pi
--------------------------------------

With the cascode as gm, gds, Cgs and Cgd from its operating point, the
fitted Cgs came out at -111 fF and the model's gain was 0.49 dB from the
transistors at tt. The cascode's transconductance lags by about 13 degrees
at 2.45 GHz, and its gate sees the 2.4 pF decoupling MIM (27 Ohm) rather
than ground. The model now takes the measured Y matrices of both devices
and the cascode-gate node as a simulated impedance, and agrees within
0.27 dB at tt (0.21 dB to 0.32 dB over the corners).

5.3 Model run time at ss_cold
-----------------------------

The model run at ss_cold took 97 s to 104 s, because every analysis of a
deck holding the extracted ``sp3t`` redid gmin stepping. The ANT admittance
moved into a deck of its own, and the run took 62.5 s. The detector runs
on gear at 12 points a cycle read 6 % to 9 % low, while trap at 12 points
reads within 1 % of gear at 40 points in a third of the time, so they use
trap.

5.4 Figures lost in the sequencer's warning
-------------------------------------------

The chain deck runs an operating point and then ``.sp``, and the
cosimulated sequencer prints "This VVP simulation has already run" when
the second analysis starts. On a loaded machine that line landed inside
the buffered ``v_source = ...`` line, the figure could not be read and the
testbench failed (``signoff sim`` at tt on the merged tree). The deck now
keeps the operating-point figures in variables and prints every figure
after the last analysis.

5.5 Sequencer testbench and flow
--------------------------------

The first run of the self-checking testbench started 11 sequences instead
of 17, because its wait for the end of a sequence returned at once: a
sequence starts two edges after the test pulse ends. The testbench now
waits for the start and then the end. A reset in mid-strobe was first
counted as a strobe failure, because the expected pulse count was read
after the reset had closed the window; the window is now latched just
after each rising edge. In the reset test, Icarus answered ``$isunknown``
on a concatenation with "unknown" while a bit count found none, so each
bit is now tested against 0 and 1. The flow script first read the antenna
count from an empty report; it is in the router's log. The fast corner's
hold slack was 0.080 ns with a hold margin of 0.1 ns in the flow, and
0.179 ns with 0.2 ns.

5.6 Model IIP3 over the corners
-------------------------------

The model read IIP3 of +3.42, +3.07, +2.88 and +4.50 dBm at tt, ss_cold,
ss_hot and ff_hot. A two-tone transient of the RX chain on transistors
(tones 10 MHz apart, -20 dBm each) read +3.47 dBm at tt and +3.43 dBm at
ff_hot, so the model was 1.1 dB optimistic at ff_hot. The first two-tone
runs took 16 points a cycle and read the -26 dBm products up to 3 dB off,
because the Fourier sum on uneven steps leaks the tones into the product
bins: on the RX chain alone at tt, -26 dBm read +0.17 dBm at 25 ps,
+3.43 dBm at 12.5 ps and +3.37 dBm at 6.25 ps. ``model_two_tone`` now
steps at 12.5 ps. Three attempts to find the missing term were made on
the model's own parts at the chain's bias (folders under ``/tmp/r56``,
outside the project), each against the RX-chain two-tone at 12.5 ps
(+3.64 dBm at tt, +3.42 dBm at ff_hot, -20 dBm).

1. The second-order products fed back to the gate through the whole
   network at twice the tone frequency, not through Ls alone. The model
   rose by 2.2 dB to 3.3 dB at every corner (+6.67 dBm at tt), away from
   the transistors.
2. The input device's drain current as a polynomial in both v_gs and
   v_ds, from a 5 by 5 DC sweep, with a third-order Volterra analysis of
   the network at the tones, at twice their frequency and at 10 MHz. The
   cascode node swings 2.6 times the gate-source voltage (-2.58 - 0.40j),
   so the v_ds terms are of the same order as gm2 and gm3. The model read
   +3.73, +3.17, +3.29 and +4.33 dBm: within 0.1 dB to 0.3 dB at tt, and
   still 0.9 dB high at ff_hot.
3. The cascode's own polynomial added to attempt 2. Its products nearly
   cancel those of the input device in the analysis, and the model read
   +7.7 dBm to +8.1 dBm at every corner.

A circuit that holds exactly the model's device (a cubic in v_gs at fixed
v_ds, as a B-source) read -0.9 dBm at tt against the model's +3.42 dBm,
because at -20 dBm the gate swings 54 mV a tone and the truncated
polynomial is far from the device there. The model's memoryless terms
therefore cannot hold the balance between the input device, its v_ds and
the cascode to 1 dB over the corners. The formula of the model is kept,
and the datasheet gives its difference from the two-tone at every corner
with this cause.

With the LNA core extracted, the model and the two-tone both moved up by
about 2 dB, and their balance changed: the model reads +5.67, +5.23,
+5.20 and +6.77 dBm, the two-tone at -26 dBm +6.05, +5.36, +6.08 and
+5.99 dBm (``make model-check``, datasheet section 8). The model now reads
low at tt and ss_hot and high at ff_hot, within 0.9 dB at -26 dBm and
1.4 dB at -20 dBm, which the same cause explains.

5.7 Drain admittance counted twice
----------------------------------

With the core's drawn drain path in the model, the detuning branch's
admittance was placed on the core's drain and was still part of the load
network behind the path, so it counted twice. The model read 14.54 dB
against 15.25 dB on transistors at tt (``model``, extracted core), and an
``.ac`` of the whole circuit put the whole error at the drain (8.51 V on
transistors, 7.84 V in the model, per volt at the source). The load network
now holds Ld, Rd, the drain wiring and the output branch only, and the model
agrees within 0.23 dB to 0.29 dB over the corners.

5.8 ngspice notes inside printed figures
----------------------------------------

The model's parts deck at ss_hot stopped with "no figure for y_in_ds_im",
because ngspice wrote "Note: Starting dynamic gmin stepping" (on its
unbuffered error stream) into the middle of the buffered line
``y_in_ds_im = -0.000285032``. Each model deck now writes its output and its
notes to separate files, and both are searched for failures.

6. Drawn LNA core and detector path
===================================

6.1 Bent resistors extracted with negative widths
-------------------------------------------------

The kit's bent rsil and rppd PCells, drawn as snakes, extracted with widths
of -6.3 um to -8.7 um and both ends on one node, so ``signoff extract``
stopped ("X0 (rsil) needs 2 nodes and sizes above zero"). R1 to R4 of the
LNA core are drawn as straight rows joined in metal, and the schematic holds
the same rows.

6.2 rppd without its extraction block
-------------------------------------

LVS found no rppd in the core, because Magic writes no EXTBlock (111/0) over
it. A ``MASKHINTS_EXTBLOCK`` property on the top cell adds it. Magic takes
the property only when it is set in microns; in internal units it is
ignored without a message.

6.3 Gate bars and well taps in the core
---------------------------------------

With ``conn_gates 1`` the PCell's gate bar spans the whole device width, so
narrower gate pads left 0.1 um notches (M1.b); the pads now run at the bar's
full width. The high-voltage n-taps had 0.60 um of NWell enclosure against
0.62 um (NW.e1) and now have 0.8 um.

6.4 RX gain of the drawn core
-----------------------------

The RX gain at tt fell from 17.12 dB to 16.53 dB with the core's resistors
drawn as rows and its drawn path resistors, and to 15.24 dB with the core
extracted finger by finger (``rx_sp``; 15.62 dB, 15.17 dB and 13.88 dB at
ss_hot). Each cause was taken out alone on the schematic and the extraction:

- R2 and R3, which hang on the drain tank through C6, cost 0.40 dB as four
  rows each, because the rows' body capacitance loads the tank through the
  resistance. Sixteen rows cost 0.07 dB more, so four rows are close to the
  drawn resistor and one bar was optimistic.
- R1 and R4 as rows cost 0.08 dB, the path resistors 0.15 dB, and taking out
  the wire-load capacitors gave back 0.03 dB.
- The kit's transistor model gives every separate instance its own
  overheads, about 2 fF of gate capacitance each, so the 48 single fingers
  of M1 hold 282 fF of gate capacitance against 188 fF for one 48-finger
  device. Splitting M1 alone costs 1.80 dB and M2 alone 0.57 dB, while the
  extracted wiring costs 0.15 dB. The same extraction with its fingers
  merged reads 17.94 dB, so the merged form is optimistic and the core is
  simulated finger by finger.

The noise figure moved by +0.11 dB (4.21 dB to 4.32 dB at tt), the supply
rejection by under 0.02 dB and the supply power by -0.31 mW (the source path
degenerates the bias by 73 uA). Every RX row still holds. Remaking R2 and R3
as short rppd would give back most of the 0.40 dB; it changes the off-state
detuning, and is left for a later revision.

6.5 Thresholds moved by the first pad layout
--------------------------------------------

The first extraction of the pads moved every threshold by about 0.85 dB
(TX 4.09 dB, RX 12.15 dB, both outside their bands), because with each
switch under its own arm ``outb`` became a 50 um wire beside the pad-select
lines, 12 fF against 4 fF on ``outa``. One compact switch row in the centre,
with the arms chained toward it, brings both to 4.9 fF.

6.6 Couplings that the fold leaves out
--------------------------------------

The folded and Magic's own netlists of the pads first differed by 0.27 dB
on the RX threshold, from sub-femtofarad couplings of ``outb`` to the
unselected arms and the select lines, which the fold turns into capacitance
to vss. The RX arm, about 10 dB below the others, is the most sensitive.
The switch columns now carry no vias along their length, each terminal is
taken from the end facing its track, and the gates are jogged aside; the
two netlists differ by 0.08 dB (TX) and 0.04 dB (RX). In the detector pair,
adjacent tracks of ``gatea``, ``gateb`` and the shared ``ibias`` (0.81 fF
gate to gate) moved the thresholds by 0.27 dB on the unfolded netlist;
grounded shields between them bring the coupling to 0.21 fF.

6.7 Short circuits and rule errors in the detector pair
-------------------------------------------------------

LVS found ``peakb`` shorted to ``bias`` and ``en`` to ``rstga``, where the
pMOS and nMOS Metal3 runs shared an x position with overlapping heights; the
pMOS devices moved 4.6 um outward and the script stops when two runs meet.
The Metal1 rail merged with a guard ring into one wide line 0.185 um from a
gate pad (M1.e); the rail now joins the rings with corner straps. Gate pad
extensions were drawn at the wrong height (M2.b) because Tcl's integer
division gave w/2 = 0 for w = 1. A helper procedure named ``switch``
shadowed the Tcl command that the PCell generator uses, and the first pad
layout held no MOS device.

6.8 Pads' own testbench without an operating point
--------------------------------------------------

``refpads_thr`` found no operating point at ss_cold, because Magic leaves
each rsil body as a node with capacitance only. The deck sets
``rshunt=1e12``.

6.9 Detector matching spread doubled by two taps
------------------------------------------------

With each detector behind its own schematic tap, ``pkdet_match`` read a
worst difference of 0.14 dB, because the taps' own mismatch, which belongs
to the pad budget, was added. One tap now feeds both detectors, and the
worst sample reads 0.068 dB.

6.10 Comparator offset after the auto-zero
------------------------------------------

With the comparator as first drawn in the schematic, the offset left after
the auto-zero had a sigma of about 1.8 mV at tt, clustered at +-0.6 mV to
+-1.2 mV, against 0.89 mV of input at ss_hot (``cmp_verdict``, mismatch
samples). The done signal fell while the StrongARM was still resetting, so
the reset edge kicked ``gp`` and ``gn`` after the store switches had
opened and the stored value followed the storing strobe's own decision,
and the latch's offset was divided by a preamplifier gain of only 4.3. The
store switches now stay closed until about 3 ns after the StrongARM has
reset, a second resistively loaded stage raises the gain to about 30 (20
at ss_hot), and the latch devices are larger. The offset left is within
+-0.28 mV over 10 samples at every corner.

6.11 Comparator pairs and tracks
--------------------------------

The first comparator layout left 0.30 mV, then 1.0 mV of offset in its
extraction. With two fingers a side, ABBA put one device's drain on both
end diffusions, so ``x1`` had about twice the drain area of ``x2``, and
neighbouring tracks coupled unequally (``o2`` to ``pre`` 7.5 fF). The pairs
are now AABBBBAA with four fingers a side, so both drains are inner
diffusions, and each pair's tracks run one free track apart with equal
spans. The extracted offset is 0.03 mV to 0.09 mV at every corner. The
first DRC run also failed on Metal3 minimum area, the latch-up tap distance
(LU.a) and an NWell notch (NW.b), fixed in the script.

6.12 Comparator testbench failures
----------------------------------

The verdict testbench took 78 s a run, most of it factoring the extracted
netlist with the sparse solver; KLU is six times faster. One ff_hot sample
stopped at its operating point ("inf out of range") in a B source that read
the verdict, so the offset search is steered by switches. One ss_hot sample
stopped with "timestep too small" on vddd near the search's flip point, so
the testbench integrates with gear.

6.13 Operating points lost with the drawn comparator
----------------------------------------------------

The first clean-clone run with every cell drawn (commit a19475a) lost three
operating points: ``pads_ac`` at ss_cold ("trouble with node ibias"),
``selftest`` at ss_hot ("singular matrix" at the pads' rsil inner nodes and
at ``xcmp.vcm``) and the model's detector deck at ss_hot. The drawn
comparator adds 74 rsil segments, and during the first Newton steps the
kit's resistor model takes voltages above its ``vmax`` and loses its
conductance. A 1 TOhm shunt from every node to ground (``rshunt=1e12``)
gives the solver a path at each node, and every one of these runs reaches
its operating point; the pad thresholds are unchanged to 0.0001 dB.
``fault_model`` then failed as well, because ``model_gain`` could not be
measured without the fault.
