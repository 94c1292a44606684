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

It works from 3.0 V to 3.6 V over -40 C to 85 C. The circuit is at its first
cut: every block is in transistors and the whole circuit works at the typical
corner; corners, mismatch, layout and the model are still open (section 5).

## 1. Block diagram

```
 TX ──●──[sw_throw tx]────┐                  ┌─[tap]─[pkdet A]──┐
      tap                 │                  │                  ├─[cmp_sa]── cmp ──┐
 BT ──●──[sw_throw bt]────┼─────── ANT ──────┘                  │                  │
      tap                 │     (shunt L)                       │                  │
 RXO ─●─[match]─[lna_core]─Lg,Ls─┬─[sw_throw_rx]── ANT          │                  │
      tap      └──[bypass]───────┘                              │                  │
 taps tx, bt, rxo ──[refpads]── selected pad ──[pkdet B]────────┘                  │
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
through its bypass) with a 10 dBm CW tone from 50 Ω while ANT and the other
ports see 50 Ω. Detector A sees ANT through an rsil tap, and detector B sees
the port under test through its pad, which is set so that B equals A when
V(ANT)/V(port) is that throw's typical loss plus 1.5 dB. The comparator
passes a throw when A is above B. Its inputs are AC-coupled and auto-zeroed
on a first strobe with the tone off, so detector and comparator offsets drop
out.

The tester follows the table below. The bench clock runs at 10 MHz at most,
and edge n counts rising clock edges from the start of a step.

| When | Event |
|---|---|
| `test` high for at least 2 clocks | The sequence starts on the third rising edge; tm rises and the detectors turn on |
| Step k starts at edge 16·k | ts = 00 (TX), 01 (BT), 10 (RX through its bypass); the throws switch with the tone off |
| High half after edge 13 | First strobe: auto-zero with the tone off |
| Low half of clock 13 | Tester tone on, at least 35 ns before edge 14 |
| Edge 14 | Second strobe: the comparator decides; the tone may stop 5 ns later |
| Edge 15 | Verdict bit captured |
| After step 2 | tm falls; sdo gives TX, BT, RX on three rising edges, sampled on the falling edges, then 0 |

A verdict bit of 1 means pass. A new sequence needs `test` low and then high
again, and `rst_n` is asynchronous, so the sequencer is held in reset in the
field where the bench clock does not run.
