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
|Vgd| at 19 dBm. Every rsil's spread capacitance and the isolated wells load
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
-1.80 dB. The cross-bias networks (10 kOhm feeds into 22 pF DC blocks, and
the chained gate feeds with their balance capacitors) are still settling
then. The self-test steps are 1.6 us long for the same reason. The mode
walk now gives each mode 1.5 us and reads -1.904 dB (``frontend``, tt). The
switching target of 1 us is missed; faster feeds cost insertion loss and are
for the corner work.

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
tt, because both resistors rise together at wcs. The row stays on the pending
list with 7.64 uA at ss_hot as its best figure; a reference whose current
does not follow a resistor, or a trim, is the way out.

2.6 Uneven RX throw off stack
-----------------------------

With the RX throw off in TX mode, its first series device took 1.67 V of the
2.32 V ANT peak at 19 dBm, the other two 0.45 V and 0.17 V, for a worst
|Vgd| of 4.47 V. The channel feed held a middle node at AC ground, the
drain-source rsil bodies sat on vss and the wells added their own load. The
gates are now chained from the quiet end, the rsil bodies sit on their
device's own well, the feed moved to the quiet end, and balance capacitors
of 12 um and 6 um on devices 1 and 2 give 1.01 V, 0.79 V and 0.46 V (3.94 V
worst). Larger capacitors (18 um and 10 um, 3.83 V) cost 0.035 dB of TX
insertion loss through the extra capacitance at ANT, so the smaller pair was
kept for 0.009 dB.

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
