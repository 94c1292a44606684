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
