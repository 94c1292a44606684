# nitid-throw

nitid-throw is a 2.45 GHz SP3T antenna switch with an integrated LNA, a
resistive bypass and a one-tone production self-test, designed in IHP SG13G2
for a WLAN and Bluetooth radio whose baseband shares its 3.3 V rail. The TX
and BT throws are stacks of three sg13_hv nMOS, cross-biased so that an off
device sees a gate-source voltage of -VDD without a negative supply, each
device in its own isolated p-well whose body and nBuLay float at RF behind
rsil resistors. The RX throw feeds an inductively degenerated cascode LNA
(sg13_lv input, sg13_hv cascode) or, in bypass, a resistive attenuator to
RXO. A static decoder maps three pins to five modes, and a self-test
sequencer checks every throw with a single CW tone from the tester.

It works from 3.0 V to 3.6 V over -40 C to 85 C. Every block is in
transistors, the whole circuit works at every corner, and the TX and BT throw
is drawn and signed off on its extraction. A Python model of the RX chain
agrees with the transistors within 0.5 dB, and the sequencer has its own
testbench, reset test and routed flow (section 5). The datasheet is
doc/datasheet.rst.

## 1. Block diagram

```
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
```

## 2. Ports and modes

The top cell `nitid_throw` (spice/nitid_throw.spice) has these ports.

| Port | Direction | Level | Function |
|---|---|---|---|
| ant, tx, bt | RF | 50 Ω | Antenna, PA output and Bluetooth port, DC-blocked inside |
| rxo | RF | 50 Ω | LNA output, or bypass output |
| vdd, vss | supply | 3.0 V to 3.6 V | Main rail, shared with the baseband |
| vddd | supply | 1.08 V to 1.32 V | Sequencer, comparator and low side of the level shifters |
| m2, m1, m0 | input | 3.3 V CMOS | Mode code |
| test, clk, rst_n | input | 1.2 V CMOS | Self-test start, bench clock and asynchronous reset |
| sdo | output | 1.2 V CMOS | Serial verdict, one bit a throw, 1 for pass |
| tref | RF input | high impedance | Self-test reference, terminated in 50 Ω on the load board; open or grounded in the field |

The decoder maps the pins to the modes below, where "on" means series arm on
and shunt arm off. Codes 101 to 111 behave as standby. While the self-test
runs (tm = 1) the pins are ignored; tm is forced to 0 unless vddd is up, so
the pins keep control while vddd is absent or ramping.

| m2 m1 m0 | Mode | TX throw | BT throw | RX throw | LNA | Bypass |
|---|---|---|---|---|---|---|
| 000 | Standby | off | off | off | off | off |
| 001 | TX | on | off | off | off | off |
| 010 | BT | off | on | off | off | off |
| 011 | RX high gain | off | off | on | on | off |
| 100 | RX bypass | off | off | on | off | on |
| 101 to 111 | Standby | off | off | off | off | off |

## 3. Self-test protocol

The tester drives the throw under test (TX, BT, or RXO for the RX throw
through its bypass) and the `tref` pin with the same 10 dBm CW tone, from
two 50 Ω sources of equal available power, while ANT and the other ports
see 50 Ω. `tref` is high impedance on chip (about 1.6 kΩ, the three pads in
parallel) and is terminated in 50 Ω on the load board, so its pin carries
half the source emf, less 0.15 dB of pad loading that the thresholds
include, whatever the throw does. Detector A sees ANT through an
rsil tap, and detector B sees `tref` through the pad of the selected throw.
A pad is set so that B equals A when the throw's insertion loss, from the
available power at its port to the power in the ANT load, is its typical
loss plus 1.5 dB. The comparator passes a throw when A is above B.

Every step stores the offset of the decision path before it decides.
Both detectors feed a two-stage differential preamplifier (gain about 30,
20 at ss_hot) whose outputs reach the StrongARM through 0.25 pF
capacitors. On the first strobe of a step, with the tone off, the
StrongARM decides and its inputs are then tied to vcm until about 3 ns
after it has reset, so the capacitors hold the offsets of the detectors
and the preamplifier. The second strobe, with the tone on,
sees only the change since the store, times the preamplifier's gain, and
the StrongARM's own offset counts divided by that gain. A leak of about
2 MΩ from each latch input to vcm settles both inputs after power-up,
before the first decision. The comparator sharpens the strobe and turns
its tail off before it precharges, so inputs that move once the tone stops
cannot flip a decision. A peak detector follows a rising amplitude at
once and a falling one through its 5 µA bleed, so each store comes at
least 100 ns after the last tone.

The tap and the pads are rsil of 0.5 µm width, each path with about
1.06 kΩ of source resistance (RS in parallel with RP, 0.98 kΩ on the RX
pad), so the pole with the detector input cancels between A and B. Detectors
A and B sit in one cell, pkdet_pair, drawn as a matched pair. Every resistor
is drawn as the schematic draws it, in segments of equal length, because
each segment carries its own contact heads (18 Ω at tt) that LVS does not
see. The lengths hold each resistor at the value of one bar of the same
resistance. The pads were set again on the extraction, so that every
threshold stays inside its band at every corner, both in the whole circuit
and in the pads' own configuration, whose deck takes the detectors from
their schematic. The table gives the segments, the source resistance at tt,
the nominal loss at tt with the 10 dBm tone and the threshold at tt
(`pads_ac`, extracted).

| Path | RS (µm) | RP (µm) | Source resistance (kΩ) | Nominal loss (dB) | Threshold at tt (dB) |
|---|---|---|---|---|---|
| ANT tap A | 93.5 | 5 × 91.25 | 1.060 | | |
| TX and BT pad | 3 × 48.25 | 3 × 54.28 | 1.059 | 1.85 (TX), 1.79 (BT) (`selftest_throws`, nominal case) | 3.31 (TX), 3.29 (BT) |
| RX pad | 5 × 64.06 | 91.82 | 0.976 | 9.89 (`selftest_throws`, nominal case) | 11.19 |

A pad is retuned by moving length between RS and RP at a constant source
resistance, and a larger share of RP lowers the threshold.

The test conditions are part of the datasheet. The tref arm is isolated
from the port arm by at least 30 dB (a directional coupler or an isolating
splitter), each tester port has a return loss of at least 26 dB at the
pins, and the tester checks the power in the tref arm before it trusts a
verdict, because a missing reference passes every throw.

The tester follows the table below. The bench clock runs at 10 MHz at most,
and edge n counts rising clock edges from the start of a step.

| When | Event |
|---|---|
| `test` high for at least 2 clocks | The sequence starts on the third rising edge; tm rises and the detectors turn on |
| Step k starts at edge 16·k | ts = 00 (TX), 01 (BT), 10 (RX through its bypass); the throws switch with the tone off |
| High half after edge 13 | First strobe: the offset of the decision path is stored with the tone off |
| Low half of clock 13 | Tone on at port and tref, 35 ns to 50 ns before edge 14 |
| Edge 14 | Second strobe: the comparator decides; the tone may stop 5 ns later |
| Edge 15 | Verdict bit captured |
| After step 2 | tm falls; sdo gives TX, BT, RX on three rising edges, sampled on the falling edges, then 0 |

A tone that comes on earlier, which a bench clock below 10 MHz allows,
gives wrong verdicts, because the change that the deciding strobe reads
leaks to vcm through the comparator's 2 MOhm leaks.

A verdict bit of 1 means pass. A new sequence needs `test` low and then high
again, and `rst_n` is asynchronous, so the sequencer is held in reset in the
field where the bench clock does not run.

## 4. Results

### 4.1 Sign-off figures

The figures below come from one whole sign-off run on a clean clone of
commit 4dc5107 (`.ci/run`, which runs `signoff run` on every configuration
in signoff/), with the kit's corner models. Its run folders are
build/signoff/CONFIG/spec/BENCH/CORNER. Every whole-circuit testbench
simulates the TX and BT throw from its merged-finger extraction and the LNA
core, tap, pads, detector pair and comparator from their extractions,
finger by finger (section 4.2); the RX throw, bypass, bias, decoder and
level shifters are schematics with estimated wire loads. The table gives
the typical corner and the worst of the four corners (tt, ss_cold, ss_hot,
ff_hot), with the corner that set it. The datasheet (doc/datasheet.rst)
gives every figure over the corners, with its curves. The later clean-clone
run of commit 600a2a7 (section 4.4), which changed comments and one test,
gave the same values in every configuration's table of figures.

| Row | Figure | Limit | tt | Worst corner | Source | Met |
|---|---|---|---|---|---|---|
| tx_insertion_loss | tx_sp.il_db | ≤ 2.0 dB | 1.81 | 1.91 (ss_hot) | extracted throw | yes |
| tx_p1db | tx_p1db.p1db_dbm | ≥ 19 dBm | ≥ 31, lower bound | ≥ 31 (all) | extracted throw | yes |
| rx_gain | rx_sp.gain_db | ≥ 10 dB | 15.25 | 13.88 (ss_hot) | extracted core | yes |
| rx_noise_figure | rx_nf.nf_db | ≤ 6.0 dB | 4.31 | 5.12 (ss_hot) | extracted core | yes |
| supply_rejection_10mhz | rx_psrr.rej_10mhz_db | ≥ 20 dB | 46.0 | 45.7 (ff_hot) | extracted core | yes |
| supply_rejection_100mhz | rx_psrr.rej_100mhz_db | ≥ 20 dB | 36.9 | 35.6 (ss_hot) | extracted core | yes |
| rx_supply_power | rx_power.power_mw | ≤ 28 mW at tt | 21.72 | tt only | extracted core | yes |
| selftest_verdict | selftest.errors | 0 | 0 | 0 (all) | extracted path | yes |
| selftest_verdict_mismatch | selftest_mc.errors, 20 samples | 0 | 0 in all 20 samples | tt only | extracted decision path | yes |
| tx_bt_isolation (stretch) | tx_sp.iso_bt_db | ≥ 22 dB | 34.3 | 33.1 (ss_hot) | extracted throw, merged, optimistic | yes |
| rx_iip3 (stretch) | model.iip3_dbm | ≥ -8 dBm | 5.66 | 5.20 (ss_hot) | model of the extracted core | yes |
| frontend_typical | frontend.errors | 0 | 0 | tt only | extracted | yes |
| frontend_corners | frontend.errors | 0 | 0 | 0 (all) | extracted | yes |
| rx_stability | rx_sp.k_min | > 1 | 6.72 (-40 °C) | 6.72 (ff_hot, -40 °C) | extracted core | yes |
| bias_startup | startup.t_start_us | ≤ 10 us | 0 | 0 (all) | schematic | yes |
| mode_truth_table | truth.errors | 0 | 0 | 0 (all) | schematic | yes |
| model_agreement | model.gain_err_db | ≤ 0.5 dB | 0.26 | 0.29 (ss_cold) | model against the extracted core | yes |
| sequencer_bench | seq_bench.failures | 0 | 0 | no corners | RTL | yes |
| sequencer_reset | seq_reset.unknown_outputs | 0 | 0 | no corners | RTL | yes |
| sequencer_route | seq_flow.route_violations | 0 | 0 | no corners | routed block | yes |
| sequencer setup and hold | seq_flow slack, slow and fast | ≥ 0 ns | setup 24.63 / 24.74, hold 0.712 / 0.179 | hold 0.179 (fast) | routed block | yes |
| switching_time (project) | switching.switching_time_us | ≤ 1.0 us | 0.56 | 0.78 (ss_hot) | extracted | yes |
| selftest_shunt_leak (project) | selftest_throws.shunt_leak_errors | 0 | 0 | 0 (all) | extracted path | yes |
| selftest_throw_cases (project) | selftest_throws.errors | 0 | 0 | 0 (all) | extracted path | yes |
| model_gain (project) | model.gain_db | ≥ 10 dB | 15.52 | 14.13 (ss_hot) | model | yes |
| pad_threshold_tx, _bt (project) | pads_ac.thr_tx_db | 2.99 to 3.49 dB | 3.31, 3.29 | 3.13 (BT, ss_hot), 3.39 (TX, ss_cold) | extracted pads | yes |
| pad_threshold_rx (project) | pads_ac.thr_rx_db | 11.02 to 11.52 dB | 11.19 | 11.19 (ff_hot), 11.26 (ss_hot) | extracted pads | yes |
| lna_gate_clamp (project) | frontend.lna_gate_peak_v | ≤ 0.2 V | 0.067 | 0.090 (ss_hot) | extracted | yes |
| comparator_input_stress (project) | tx_p1db.cmp_in_margin_22dbm_v | ≥ 0 V | 1.30 | 1.18 (ss_cold) | extracted | yes |
| detector_stress (project) | tx_p1db.det_stress_margin_22dbm_v | ≥ 0 V | 0.52 | 0.52 (tt) | extracted | yes |
| throw_loss (sw_throw.toml) | sw_throw_sp.il_db | ≤ 2.0 dB | 1.43 | 1.52 (ss_hot) | extracted, finger by finger | yes |
| rx_gain_core (lna_core.toml) | lna_core_gain.gain_db | ≥ 10 dB | 15.24 | 13.88 (ss_hot) | extracted core | yes |
| pad_band_margin (refpads.toml) | refpads_thr.band_margin_db | ≥ 0 dB | 0.214 | 0.078 (ss_hot) | extracted pads | yes |
| detector_pair_difference (pkdet_pair.toml) | pkdet_match.diff_db, 10 samples a corner | ≤ 0.15 dB | 0.061 | 0.067 (ss_cold) | extracted pair | yes |
| comparator_verdicts (cmp_sa.toml) | cmp_verdict.wrong_decisions, 10 samples a corner | 0 | 0 | 0 (all) | extracted comparator | yes |

P1dB is a lower bound at every corner: the TX gain stays within 1 dB
through the top step of 31 dBm, so the testbench reports 31 dBm and says so.
The TX to BT isolation has no substrate loss in the extraction, so it is
optimistic, and the row reads it on the merged extraction, which gives
2.5 dB to 2.8 dB more than Magic's finger-by-finger netlist (31.8 dB at tt
and 30.4 dB at ss_hot, design failures 4.13). The datasheet states the
lower figure. The RX gain is 1.9 dB below that of the schematic core,
mostly because the kit's transistor model gives each single finger of the
input device its own gate overhead (design failures 6.4). The model's IIP3
reads 0.4 dB to 1.0 dB below a two-tone transient at tt and up to 1.4 dB
below it at ss_hot (datasheet section 8).

The self-test differences at tt are 46.2 mV (TX nominal), 45.8 mV (BT
nominal), 13.3 mV (RX nominal), -44.6 mV (TX shunt leak), -47.2 mV (BT
series) and -16.3 mV (RX series), and every verdict is right at every
corner, in `selftest` and `selftest_throws`. On the mismatch set of
`selftest_mc` every verdict is right in all 20 samples, with RX
differences of 14.2 mV to 16.2 mV (nominal) and -15.7 mV to -14.0 mV
(3 dB lossier). `selftest_mc` drives ANT from a source that stands for
each throw path, both levels taken from an `.ac` of the throw paths in
the same run (design failures, 3.24). The comparator alone makes no wrong
verdict with 0.15 dB of each corner's RX slope between its inputs (0.92 mV
at ss_hot, 1.41 mV at tt) on 10 mismatch samples a corner, with its inputs
behind the detectors' output impedance and hold capacitors, and with at
most 0.28 mV of offset left after its auto-zero.

### 4.2 Drawn blocks

Five blocks are drawn by Magic Tcl scripts under layout/, each passing the
kit's DRC and LVS through a sign-off configuration of its own, which holds
one row on that block alone (table of section 4.1). In each of them every part
of the N+Activ in PWell lies within 20 µm of a substrate tie, the kit's
latch-up rule LU.b read part by part (`tests/test_substrate_ties.py`); the
kit's deck flags only an N+Activ shape that no tie reaches at all. Each
throw device has its p-well tap along its lower edge. Magic extracts every
finger as its own device and the couplings under 1 fF are folded into
capacitors to vss.

| Block | Script | Size (µm) | Simulated in the whole circuit as |
|---|---|---|---|
| TX and BT throw | layout/sw_throw.tcl | 209 × 541.5 | merged fingers and resistor rows, with 0.20 Ω and 0.24 Ω of drawn path in series |
| LNA core | layout/lna_core.tcl | 257.7 × 80.2 | every finger, with 0.62 Ω, 0.24 Ω and 0.27 Ω of drawn gate, source and drain path in series |
| Tap and pads | layout/refpads.tcl | 84.6 × 145.7 | every finger and resistor segment |
| Detector pair | layout/pkdet_pair.tcl | 140.5 × 75.4 | every finger and resistor segment |
| Comparator | layout/cmp_sa.tcl | 219.7 × 184.1 | every finger and resistor segment |

The throw's finger-by-finger netlist finds no operating point at ss_cold
in the whole circuit and makes the transients 4.3 times slower, so the
whole-circuit testbenches simulate its merged extraction
(layout/merge_fingers.py); the merged netlist with every coupling kept reads
1.83 dB of TX loss at tt and the folded one 1.79 dB, so the extracted TX
loss figures are about 0.04 dB optimistic (design failures, 4.7 and 4.8).
The LNA core's merged form reads 2.7 dB more gain than its fingers, so it
is not pessimistic and is not used. Every drawn block's schematic holds
the same resistor segments as its layout (`tests/test_drawn_segments.py`),
except the throw's bias resistors, which are drawn as rows against single
resistors in its schematic and carry no RF current; that test case is kept
as a listed miss. Every whole-circuit testbench shunts each node with
1 TΩ, so that the operating points converge with the drawn comparator
(design failures 6.13).

### 4.3 Crossings of the ranges

The shortest testbench of each block ran once at four crossings of the
specified ranges, outside CI, with `make crossings` (configuration
corners/crossings.toml). The corners are slow transistors at -40 °C and
3.0 V with worst-case passives (x_ss_cold_3v0), fast transistors at 85 °C
and 3.0 V with best-case passives (x_ff_hot_3v0), slow transistors at 85 °C
and 3.0 V with best-case passives (x_ss_bcs), and fast transistors at
-40 °C and 3.6 V with worst-case passives (x_ff_wcs). The runs were made on
commit ccd2566 (run folders build/crossings/spec/BENCH/CORNER), with the
throw simulated from its merged extraction, before the bypass's channel
feed went to 1 kOhm (design failures, 2.8), so they were not repeated on
the circuit of section 4.1. The table gives every result.

| Testbench | Figure | x_ss_cold_3v0 | x_ff_hot_3v0 | x_ss_bcs | x_ff_wcs |
|---|---|---|---|---|---|
| tx_sp | il_db (dB) | 1.79 | 1.89 | 1.98 | 1.68 |
| tx_sp | iso_bt_db (dB) | 34.3 | 33.9 | 33.4 | 35.1 |
| rx_sp | gain_db, lowest of -40 °C to 85 °C (dB) | 15.62 | 16.74 | 16.66 | 15.94 |
| rx_sp | k_min, -40 °C to 85 °C | 3.98 | 3.96 | 4.24 | 3.84 |
| rx_nf | nf_db (dB) | 3.49 | 4.88 | 5.05 | 3.34 |
| rx_psrr | rej_10mhz_db, rej_100mhz_db (dB) | 51.0, 35.6 | 51.3, 37.4 | 52.0, 37.3 | 50.1, 35.7 |
| startup | t_start_us (started current) | 0 (10.55 uA) | 0 (11.44 uA) | 0 (11.94 uA) | 0 (10.73 uA) |
| truth | errors | 0 | 0 | 0 | 0 |
| switching | switching_time_us | 0.76 | 0.57 | 0.59 | 0.69 |
| pads_ac | thr_tx_db, thr_rx_db (dB) | 3.37, 11.36 | 3.24, 11.26 | 3.30, 11.31 | 3.31, 11.31 |
| selftest_mc | errors (RX series, shunt extra loss in dB) | 0 (3.21, 3.12) | 0 (3.18, 3.16) | 0 (3.14, 3.17) | 0 (3.23, 3.10) |

Every row that these testbenches hold is met at the crossings. The TX loss
at slow transistors with best-case passives, 1.98 dB against the limit of
2.0 dB, is the closest to its limit of any corner run.

### 4.4 Run time

The clean-clone run of commit 600a2a7 took 20 minutes 36 seconds of wall
time on 8 cores and 132.7 CPU minutes (7963 s, user and system time of
`.ci/run` as a whole), within the aims of 25 minutes and 140 CPU minutes.
The run of 4dc5107 (section 4.1) took 17 minutes 45 seconds and 113.0 CPU
minutes on the same decks; run to run on this shared machine the same
decks have differed by up to a third in CPU time. The table gives the CPU
time of each testbench in the run of 600a2a7, summed over its corners and
samples from ngspice's analysis time (the model from its own log), against
the plan's budget. In that run tx_p1db, at 28.3 minutes, is over its
26-minute line (22.6 minutes in the run of 4dc5107).

| Testbench | Runs | CPU (s) | Budget (min) |
|---|---|---|---|
| tx_p1db | 4 | 1700 | 26 |
| switching | 4 | 1267 | 22 |
| frontend | 4 | 1123 | 22 |
| selftest | 4 | 939 | 17 |
| selftest_mc | 20 | 683 | 12 |
| selftest_throws | 4 | 470 | 12 |
| cmp_verdict (cmp_sa.toml) | 40 | 452 | |
| truth, startup, rx_power | 9 | 192 | 9, with the AC testbenches |
| pkdet_match (pkdet_pair.toml) | 40 | 168 | |
| model | 4 | 114 | 10, with its fault's reruns |
| the rest, by difference | | 855 | 10 |
| `.ci/run` as a whole | | 7963 | 140 minutes (8400 s) |

The rest is the time that no ngspice analysis reports: the AC,
S-parameter and noise testbenches (which print no analysis time), the
sequencer's testbenches and flow, the planted faults' reruns, the drawn
blocks' DRC, LVS and own rows other than those listed, the build and the
pytest tests. Each drawn block's cost was measured on a whole-circuit run
before it landed: `frontend` at tt took 217.5 s with the schematic core
and 254.8 s with the core finger by finger (230.6 s with its fingers
merged), `selftest` at tt 155.2 s before and 148.9 s after the pads and
detector pair, and `selftest_mc` 441.5 s before and 502.7 s after the
comparator (20 samples), each on a shared machine. The rest, at 14.3
minutes, is above the 10 minutes that the plan gives the sequencer, the
faults and the sw_throw configuration, because it also holds the AC,
S-parameter and noise testbenches (part of the 9-minute line), the build,
the pytest tests and the other drawn blocks' checks, which the plan's
table does not list. On a 2-core machine as
busy as this one the run would take about 66 minutes, its CPU time over
two cores, which is over the 25-minute aim.

## 5. Status

The whole specification is built, with the TX and BT throw, the LNA core,
the tap and pads, the detector pair and the comparator drawn. Every row of
the locked limits and every project row is met at every corner in the run
of section 4.1, every configuration in signoff/ ends SIGNOFF PASS, the four
planted faults (`fault_startup`, `fault_model` on the extracted core,
`fault_logic`, and `layout_gate_via` in `signoff/sw_throw.toml`) each fail
the row or check that they plant a slip for, and `signoff/pending` holds
nothing. The model's IIP3 differs from a two-tone transient on transistors
by up to 1.4 dB at -20 dBm (0.9 dB at -26 dBm), stated with its cause in
the datasheet (section 8) after three recorded attempts to close it.

Architecture deviations: the RX throw sits in `rx_chain` rather than in
`sp3t`, which joins the TX and BT throws at ANT together with a 3.5 nH shunt
inductor (Q of 10, outside the drawn core) that tunes out the off throws'
capacitance. The bypass's series bar and half of its shunt bar are rppd
rather than rsil, because they set the impedance at RXO, which must stay
put over temperature for the RX self-test step (design failures, 2.8).
The self-test block carries a 4.5 pF MIM on vddd for the comparator. Each
mode is given 1.2 us before its first tone in `frontend`, and the worst
mode change settles within 0.1 dB in under 1 us (`switching`).

## 6. Use

The project needs the `signoff` command, which is the project's sign-off:
only a run whose last line reads SIGNOFF PASS is signed off. It also needs
xschem, ngspice 45 with its XSPICE code models, Icarus Verilog, Magic,
KLayout, Yosys, OpenROAD with OpenSTA and the stock OpenROAD flow under
`$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. These make targets
do the set-up and the checks.

| Command | What it does |
|---|---|
| `make all` | Netlists the leaves, builds the sequencer's cosimulation view, draws the five drawn blocks and extracts them |
| `make demo` | Runs the `frontend` testbench at tt after `make all`, printing the gain of every path in every mode |
| `make check` | Runs the pytest tests, then `signoff run` on every configuration in signoff/, and prints the pending list |
| `make crossings` | Runs the shortest testbench of each block at the crossings of the ranges (section 4.3), outside CI |
| `make model-check` | Compares the model's noise figure with `rx_nf` and its IIP3 with a two-tone transient at two levels, at every corner, outside CI |
| `make slope` | Runs the RX detector slope testbench at every corner, outside CI; the comparator's row takes its slopes and common modes from it |
| `make seq-bench`, `make seq-reset`, `make seq-flow` | Run the sequencer's testbench, its reset test and its flow outside sign-off |
| `make layout-png`, `make seq-png` | Render the drawn blocks and the routed sequencer to doc/ |

The datasheet's curves are drawn from the run folders of one whole sign-off
run by `python3 doc/plots.py build/signoff/nitid_throw/spec`, which needs
matplotlib. `.ci/run` installs what the checks need (pytest, numpy and
klayout from PyPI), builds everything from source and runs `make check`. While
designing, one testbench runs at one corner with
`signoff sim signoff/nitid_throw.toml BENCH --corner tt`.

## 7. Files

The tree is laid out as follows.

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells as xschem schematics |
| spice/ | Hand-written SPICE above the leaves, up to `nitid_throw`, and the drawn path resistance that the layout script writes |
| layout/ | The Magic Tcl scripts of the throw, LNA core, pads, detector pair and comparator, and the finger merge and capacitor fold of their extractions |
| benches/ | ngspice testbenches, one a figure group |
| rf/ | Tone, compression, mode-walk and switching measurement code |
| model/ | The RX chain and detector model and its command testbench |
| rtl/ | The sequencer in SystemVerilog |
| tb/ | The sequencer's self-checking testbench, reference model and reset test |
| flow/ | The sequencer's OpenROAD flow: configuration, constraints and the script that times the routed block |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| corners/ | The crossings and model-check configurations, kept out of CI |
| tests/ | pytest tests, and the planted faults in tests/faults/ |
| doc/ | Datasheet, design review table, failure notes, pictures and the scripts that draw them |
