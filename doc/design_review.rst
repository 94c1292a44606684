=====================================
nitid-throw design review findings
=====================================

1. Plan review
==============

The plan was reviewed against the specification before design work began.
Each finding below keeps its failing case, its severity, the fix taken and
the testbench or run that covers it. Where a finding belongs to later work,
the part of the project that will cover it is named and the item is on the
pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A P1dB sweep from 6 dBm to 27 dBm holds no 1 dB point when the
       floating-body stack clamps near 23 dBm to 25 dBm, so the figure had no
       value or was extrapolated.
     - blocks tx_p1db
     - Eight steps from 10 dBm to 31 dBm, 3 dB apart. A sweep with no crossing
       reports its top step as a lower bound and says so.
     - ``tx_p1db`` at every corner; ``tests/test_rf.py``
       (``test_lower_bound_when_no_crossing``, ``test_command_reports_lower_bound``)
   * - DR-2
     - At ff_hot and 19 dBm a detector gate at ANT sees 5 V to 7 V, and an
       unreset hold node lifts the 1.2 V comparator input to about 1.9 V.
     - breaks function (oxide)
     - Detector A is fed through an rsil tap at ANT; both hold nodes are reset
       to vss while the detectors are off.
     - ``tx_p1db`` prints the largest switch, detector and comparator-input
       voltages at the 19 dBm and 22 dBm steps
   * - DR-3
     - A pad of 4.3 kOhm or more with 50 fF to 70 fF of detector input has its
       pole near 2.5 GHz, costing 2 dB to 3 dB and moving 1.2 dB to 1.5 dB with
       corner and temperature.
     - blocks selftest_verdict
     - Detector A's input network is a replica of B's (same source resistance,
       dummy always-on switch, same detector), and each pad is set by its
       2.45 GHz transfer.
     - ``pads_ac`` (AC run of tap, pads and detector inputs at 2.45 GHz, rows
       pad_threshold_tx, _bt and _rx at every corner); ``selftest`` prints
       ``det_diff_mv``
   * - DR-4
     - With 27 dB from an off port to ANT and 15 dB of LNA gain, TX to RXO sits
       near -12 dB in RX high gain, above the -15 dB leakage rule.
     - blocks frontend rows
     - In RX high gain, TX to RXO and BT to RXO must sit 20 dB below ANT to
       RXO; the -15 dB rule stays for paths that do not pass the LNA.
     - ``frontend`` prints every path with its bound;
       ``tests/test_frontend.py``
   * - DR-5
     - With vddd at 0 V a cross-coupled shifter's outputs rise with vdd and
       settle by mismatch, so tm can hold the TX throw on while the pins ask
       for RX.
     - breaks function
     - The decoder forces tm to 0 unless a vddd-good signal made on the 3.3 V
       side is asserted; the sequencer's reset is asynchronous.
     - ``truth`` with vddd absent through the vdd ramp and vddd 10 us late
   * - DR-6
     - Start-up time taken against the run's own final current passes a loop
       stuck at zero.
     - breaks function
     - The start-up time is taken against the designed tt current, and no
       figure is printed below half of it.
     - ``startup`` at every corner; a planted start-up fault is pending
   * - DR-7
     - A CW tone held through six 1 us switch intervals is about 15 000
       carrier cycles, 6 to 13 minutes a run.
     - breaks the CI time
     - Tester tones are gated: throws switch with the tone off, and the tone
       is on only for each step's settling and decision window.
     - CPU time logged by ``frontend``, ``selftest`` and ``tx_p1db``
   * - DR-8
     - Ld ties the cascode drain to vdd, so an output DC block of 4.3 pF gives
       only 17.5 dB of supply rejection at 100 MHz.
     - blocks supply_rejection_100mhz
     - The output series capacitor stays at or below 2 pF, or Ld is fed
       through an RC filter.
     - ``rx_psrr`` at every corner, also printing 50 MHz and 200 MHz
   * - DR-9
     - The on arm's own bias resistor ends and wells cost 1.2 dB with 20 kOhm
       resistors, and the TX loss reaches 2.3 dB at ss_hot.
     - risks tx_insertion_loss
     - A budget line of 0.3 dB for the bias network and wells, bias resistors
       of 8 kOhm to 12 kOhm, drain-source resistors across each device.
     - ``tx_sp`` with the on-arm bias network in place; the extracted throw
       is pending
   * - DR-10
     - A matched 3 dB attenuator between tap and port sees the port's own
       impedance, so V(ANT)/V(tap) drops 3.7 dB to 4.9 dB.
     - blocks selftest_verdict
     - The testbench sets its lossy element per corner to a drop of
       3.0 dB +- 0.1 dB, prints ``emulated_loss_db``, and fails outside it.
     - ``selftest`` at every corner
   * - DR-11
     - In bypass and test modes a 10 dBm tone drives the floating LNA gate to
       0.8 V to 0.95 V peak, above threshold.
     - risks the RX self-test margin
     - An hv switch clamps the LNA gate to vss whenever the LNA is off.
     - ``frontend`` prints the LNA gate peak in a 10 dBm bypass window
   * - DR-12
     - One bias enable served the LNA and the detectors, which need bias in
       test mode with the LNA off.
     - breaks the self-test
     - bias_cgm runs in RX high gain and in test mode, with vb and vcas gated
       by lna_en and the detector bias by det_en.
     - ``selftest``; ``truth`` checks both enables

2. Second review of the plan
============================

A second reading of the plan and the specification raised three more cases.
They are kept here in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - A TX shunt arm that leaks 60 Ohm to ground at the port lowers V(ANT)
       and V(port) by the same 3 dB, so V(ANT)/V(port) is unchanged and the
       throw passes although its transducer loss rose by 3 dB. The
       selftest's lossy element sits between tap and port, so it cannot show
       this.
     - blocks selftest_verdict (coverage)
     - Detector B takes its reference from the ``tref`` pin, which the
       tester drives with the same tone at equal available power from an
       isolated arm. The pads are set by insertion loss, and the testbenches
       place a shunt leak at the port pin.
     - ``selftest`` (TX shunt leak, every corner); ``selftest_throws``
       (BT and RX shunt leaks, project row ``selftest_shunt_leak`` at every
       corner)
   * - R2-2
     - The verdict's bit order and the step timing were undefined. With the
       lossy cases 010 and 101, which read the same reversed, a verdict
       shifted out in the wrong order passes the selftest, and a tester
       clocking at 50 MHz would decide before the throws have switched.
     - breaks the tester interface
     - The self-test protocol table (README, section 3) fixes the step
       order, clocks a step, tone window, strobe, clock rate and sdo order.
       The selftest runs TX lossy alone (011), then BT and RX lossy (100),
       which are not mirror images.
     - ``selftest``
   * - R2-3
     - The TX loss budget counts 0.2 dB of wiring at the worst corner, about
       2 Ohm in series, which no simulation held. An extracted throw at
       1.9 dB passes while metal and vias take the real loss past 2.0 dB.
     - risks tx_insertion_loss
     - The layout script computes the series resistance of the drawn RF
       path (metal squares and vias) and it sits in series with each throw
       in ``sp3t``, outside the extracted cell, which holds capacitance.
     - ``tx_sp``, ``tx_p1db`` and ``frontend`` on the extracted throw

3. Review of the first circuit and of the tester reference
==========================================================

The first circuit was read as netlists and testbenches, with a few runs of
its own, and the plan changed by the ``tref`` pin was read once more. These
cases, with their fixes, are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L-1
     - The bias settles at 7.64 uA at ss_hot, its correct constant-gm point
       there, so a start-up row held to 90 % of the tt current could never
       pass while the bias worked.
     - blocks bias_startup
     - The time is taken to 90 % of the current that the started bias holds
       at the same corner, from an operating point steered into the started
       loop, and no time is printed when the ramped run ends below half of
       it or the reference is below 1 uA.
     - ``startup`` at every corner; planted fault ``fault_startup``
   * - L-2
     - The throws settled with a time constant of about 1.1 us at ss_hot: the
       TX path read -2.27 dB after 1.5 us, -2.03 dB after 3.0 us and
       -1.94 dB at the operating point.
     - blocks frontend_corners
     - The slow cross-bias networks were traced and sped up (failure notes,
       section 1), so that every path is within 0.1 dB of its settled gain
       1.0 us after the pins change.
     - ``switching`` (project row ``switching_time``, every corner);
       ``frontend`` with 1.5 us a mode
   * - L-3
     - Schematic TX loss was 1.80 dB at tt and 1.94 dB at ss_hot, leaving
       0.06 dB for the layout.
     - risks tx_insertion_loss
     - A measured loss breakdown (failure notes, section 1) and a schematic
       target of 1.75 dB at the worst corner before drawing.
     - ``tx_sp`` at every corner, on the schematic and on the extraction
   * - L-4
     - The auto-zero reset both comparator inputs to one voltage, which
       removed the detectors' offsets but left the StrongARM's own.
     - adds to the mismatch failures
     - The store covers the whole decision path (R3-1).
     - ``selftest_mc`` on 20 samples
   * - L-5
     - Twenty whole-circuit selftest runs took three CPU hours, so a
       2-core machine would pass CI's 120 minutes.
     - breaks the CI time
     - The mismatch row reads ``selftest_mc``, a short testbench without
       the sequencer.
     - CI wall and CPU time in the README
   * - R3-1
     - In the first sequence after power-up every step of a mismatch
       sample drifted one way (BT nominal -3.8 mV to 145 mV, RX nominal
       -45 mV to 117 mV), while the second sequence stayed within a few mV.
       A node was still settling between store and decision.
     - blocks selftest_verdict_mismatch
     - The slow node was traced and settled before the first decision, and
       the offset of the whole decision path is stored (failure notes,
       section 3).
     - ``selftest_mc`` on 20 samples, printing each difference and the
       stored offset; first step of ``selftest``
   * - R3-2
     - With a resistive splitter a 60 Ohm leak at TX drops the port 3.03 dB
       and tref 1.38 dB, and a tester port with 20 dB return loss moves the
       RX step by 0.33 dB.
     - breaks function
     - The test conditions of the datasheet: tref arm isolated by 30 dB,
       port return loss of 26 dB, with 0.1 dB and 0.15 dB in the threshold
       budget. The bypass's series bar is rppd, so RXO moves by no more than
       5 Ohm over the corners (failures 2.8).
     - ``selftest_throws`` with the RX port source 5 % off 50 Ohm (row
       ``selftest_throw_cases``); the RX defects' extra losses in
       ``selftest`` and ``selftest_throws`` at every corner
   * - R3-3
     - A 50 Ohm rsil termination of tref is 67 Ohm at ss_hot and 45 Ohm at
       ss_cold, which moves every threshold by up to 1.2 dB.
     - blocks selftest_verdict at ss_hot
     - tref is high impedance on chip and terminated on the load board.
     - ``pads_ac`` and ``selftest_mc`` at every corner
   * - R3-4
     - With tref open, detector B stays idle and every tone lifts A, so the
       verdict reads 111.
     - test escape
     - The tester checks the power in the tref arm before it trusts a
       verdict, and the datasheet states the condition. A reference check
       inside the sequence is left for a later mode.
     - none on chip; README, section 3

4. Review of the drawn throw and the closed corners
===================================================

The landed circuit was read as netlists, layout script and testbenches, a
clean clone ran CI once, and a few runs of its own were made (another draw
of mismatch samples, self-test cases with 1 dB and 2 dB of extra loss,
compression on another power grid, the TX path on Magic's own
finger-by-finger netlist). The plan's new section on the model and the
logic was read as well. These cases, with their fixes, are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - CI took 32 min 48 s on 8 cores and 227 CPU minutes, 48 % of it in
       the 24 runs of ``selftest_mc``, so a 2-core machine would come close
       to CI's 120 minutes before the model and the flow were added.
     - breaks CI on a smaller machine
     - ``selftest_mc`` keeps the decision path, driven at ANT from a source
       that stands for each throw path, and the throw-level cases move to
       ``selftest_throws`` at every corner without mismatch (failure notes
       3.24, 3.25). ``switching`` holds each mode 1.7 us with fewer and
       shorter bursts (3.23).
     - CPU time of a clean-clone CI run, by testbench, in the README
   * - R4-2
     - At ss_hot the RX nominal difference falls to 5.8 mV and each
       threshold sits about 0.9 dB (RX) and 1.1 dB (TX) above its nominal
       loss, against 1.3 dB to 1.7 dB at the other corners, so a throw
       1.1 dB lossier than nominal can be flagged.
     - production yield at hot
     - The datasheet gives each throw's threshold above its nominal loss at
       every corner, from runs. Holding the pads' drift over the corners is
       later work.
     - the datasheet's self-test section (``pads_ac``, ``selftest_throws``)
   * - R4-3
     - The cross-bias puts abs(VGS) = vdd, up to 3.6 V, on every off switch
       device, and at 19 dBm abs(VGD) reaches 4.31 V at ff_hot, above the
       kit's rating of VGS at most 3.3 V at 27 C for LG of 0.6 um or more,
       while the devices are 0.45 um long.
     - reliability not covered by the kit's rating
     - None in the circuit within the specification's cross-bias and supply
       range. The datasheet states the stress at every corner against the
       rating.
     - ``tx_p1db`` prints the largest abs(VGS) and abs(VGD) at 19 dBm and
       22 dBm; the datasheet's compression section
   * - R4-4
     - A model built from the LNA alone misses the ANT inductor (0.39 dB),
       the off bypass (about 0.1 dB) and the drain's wiring estimate
       (0.75 dB to 1.1 dB, with signs that differ between corners), so
       agreement within 0.5 dB at one corner would be cancellation.
     - blocks model_agreement
     - Every load of 0.1 dB or more enters as an admittance simulated in
       the same run: the ANT node with ``sp3t`` and the tap, the RX throw
       with the bypass as a three-port, the gate and drain node admittances
       and the devices' Y matrices at the chain's operating point. The
       comparison is with the whole circuit, ANT to RXO.
     - ``model`` at every corner, printing each block's share (row
       ``model_agreement``)
   * - R4-5
     - The LNA's mirror diode drawn at a quarter width raises the gain, and
       the feeding mirror at a quarter width leaves 10.4 dB at ss_hot, so
       neither would fail the model's gain row.
     - planted fault not caught
     - The planted fault draws the diode ten times too wide, and the
       model's operating point comes from the chain with ``bias_cgm`` in
       place.
     - ``fault_model`` fails ``model_gain`` (3.4 dB at tt, -0.7 dB to
       4.9 dB at the other corners, runs on a patched copy)
   * - R4-6
     - Without the mismatch set the budget was 118 CPU minutes, and the
       throw-level cases, the model, its fault, the flow and 20 shorter
       samples bring it to about 178.
     - breaks the CI time
     - A budget by testbench in the plan, summing to 140 CPU minutes, with
       ``switching`` and the throw-level cases cut to what no other
       testbench covers.
     - the README's CPU table from a clean-clone run
   * - R4-7
     - Typed ANT levels in a testbench without throws would be constants,
       and the project held two nominal RX losses (9.37 dB and 9.77 dB); a
       level 0.4 dB stale moves the RX step by about 3.7 mV.
     - risks selftest_verdict_mismatch
     - Both levels of every throw come from an ``.ac`` of the throw paths
       in the same run, kept through ``alterparam``, printed, and held to
       the 3.0 dB to 3.3 dB rule. The README and the configuration give one
       nominal RX loss, 9.90 dB from ``selftest_throws`` at tt.
     - ``selftest_mc`` prints both levels of every throw in every sample
   * - R4-8
     - Magic's finger-by-finger netlist reads TX-to-BT isolation 2.5 dB to
       2.9 dB below the merged netlist that sign-off simulates, so the
       merged form is pessimistic for the loss but optimistic for the
       isolation.
     - isolation stated high
     - The step that moves it was traced to the merge of the fingers into
       one device (failure notes 4.13). The isolation is stated from the
       finger-by-finger netlist, with its source.
     - ``tx_sp`` on each netlist form at tt and ss_hot (failure notes 4.13)

5. Review of the whole specification and of the drawn-core plan
===============================================================

A clean clone of the landed project was run once, the model, the sequencer
and the faults were read, and the plan's section on the drawn LNA core and
detector path was worked against the netlists and run folders. The cases
and their fixes are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - The model found the input device and the cascode by their schematic
       names, so on Magic's netlist, which numbers every finger, it stops,
       and one finger taken for the device would make gm 48 times too small.
       The core's drawn path resistors were not in its list of parts.
     - blocks the model
     - The model gathers both devices by their terminals (gate g, source s,
       drain x; gate vcas, source x, drain d) into one subcircuit each, 48
       and 20 fingers with their wiring on x and s, and takes the gate,
       source and drain path resistors into its cascade.
     - ``model`` at every corner on the extracted core
       (``model_agreement``); ``tests/test_model.py``
   * - R5-2
     - Finger-by-finger netlists slow the whole-circuit transients: the
       throw's 4.3 times, the LNA core's about a quarter.
     - breaks the CI time
     - The throw stays merged in the whole-circuit testbenches. The LNA
       core, tap, pads, detectors and comparator are simulated finger by
       finger from their folded extractions, because the core's merged form
       reads 2.7 dB more gain (failure notes 6.4). Each cell's cost was
       measured on ``frontend`` at tt before it landed.
     - the README's CPU table by testbench from a clean-clone run
   * - R5-3
     - With the detectors in one cell, ``tx_p1db``'s stress probes and
       ``pads_ac``'s reset probe name nodes that no longer exist, and
       ngspice goes on with each vector's old value.
     - makes detector_stress meaningless
     - Every probe moves to ``xst.xdet``. Every testbench that probes a
       node inside a cell reads its log with ``rf.probes`` and fails when a
       node or vector is missing.
     - ``tx_p1db`` and ``pads_ac`` at every corner on the drawn pair;
       ``tests/test_probes.py`` (a misnamed probe fails)
   * - R5-4
     - Pads drawn as many short rsil segments read 30 % to 40 % above one
       bar of the same length, while LVS sums the lengths and passes; the
       RX threshold leaves its band.
     - breaks pad_threshold_rx
     - The schematic of every drawn cell holds the same segments as its
       layout, each arm keeps its source resistance (1.06 kOhm, 0.98 kOhm on
       the RX pad), and the pads are set again on the extraction.
     - ``pads_ac`` at every corner with the tap's transfer; the ``refpads``
       configuration; ``tests/test_drawn_segments.py``
   * - R5-5
     - A comparator row at +-2 mV is 0.15 dB of the RX detector slope at tt
       but 0.34 dB at ss_hot, where the threshold budget leaves nothing,
       and the mismatch set ran at tt only. The comparator as first drawn
       kept an offset of about 1.8 mV (sigma) after its auto-zero, because
       the store switches opened while the StrongARM was still resetting.
     - wrong verdict at ss_hot that CI cannot show
     - The comparator gets a second preamplifier stage, store switches held
       until the StrongARM has reset, larger latch devices and
       common-centroid input pairs. Its row applies 0.15 dB of each corner's
       RX slope at the threshold (0.89 mV to 1.73 mV) on 10 mismatch samples
       at every corner and prints the offset left after the auto-zero.
     - the ``cmp_sa`` configuration's row ``comparator_verdicts``; the
       slopes from ``make slope``
   * - R5-6
     - The model's IIP3 read +2.88 dBm at ss_hot and +4.50 dBm at ff_hot,
       against about +3.5 dBm and +2.9 dBm to +3.3 dBm from a two-tone
       transient, while the comparison ran at tt alone.
     - linearity record optimistic at one corner
     - ``make model-check`` runs the two-tone at every corner at -20 dBm
       and -26 dBm and checks the IM3 slope. Three attempts to add the
       missing term are recorded (failure notes 5.6), and the datasheet
       gives the difference at every corner with its cause.
     - ``make model-check`` (outside CI), datasheet section 8
   * - R5-7
     - A tone on 5 us before edge 14 gave wrong verdicts; Rollett K
       named no ground.
     - datasheet overclaims
     - Tone window 35 ns to 50 ns; K for ideal vss and vdd.
     - README section 3; datasheet sections 4, 5.1, 9
