* frontend: whole circuit walked through every mode code with gated tones
* ----------------------------------------------------------------------------
* Each code is held for one mode period. The throws switch with every tone
* off, then TX, BT and ANT each carry a short gated tone in turn, and every
* path gain is taken from the whole cycles of its window after 3 ns. In RX
* bypass a fourth window drives ANT with 10 dBm to show the LNA gate clamp.
* Source and load impedances are 50 ohm; pins are driven through 100 ohm
* with 2 ns edges.

.param freq    = 2.45e9
.param emf     = 20m
.param emf_big = 2
* Every path is within 0.1 dB of its settled gain 1.0 us after a code
* change (switching testbench), so the first tone comes 1.2 us in.
.param tmode   = 1.5u
.param tsettle = 1.2u
.param twin    = 6n
.param tgap    = 2n
.param tedge   = 2n

.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/sp3t.spice
.include $ROOT/spice/rx_chain.spice
.include $ROOT/spice/selftest.spice
.include $ROOT/spice/seq.spice
.include $ROOT/spice/nitid_throw.spice

* ---- supplies ----
vsup   vdd_s  0   {vdd}
rsup   vdd_s  vdd 0.2
vsupd  vddd_s 0   {vddd}
rsupd  vddd_s vddd 0.5

* ---- mode pins: codes 000 to 111 in turn ----
vm0  m0_s 0 pulse(0 {vdd} {tmode}   {tedge} {tedge} {tmode-tedge}   {2*tmode})
vm1  m1_s 0 pulse(0 {vdd} {2*tmode} {tedge} {tedge} {2*tmode-tedge} {4*tmode})
vm2  m2_s 0 pulse(0 {vdd} {4*tmode} {tedge} {tedge} {4*tmode-tedge} {8*tmode})
rm0  m0_s m0 100
rm1  m1_s m1 100
rm2  m2_s m2 100

* ---- self-test pins idle ----
vtest  test_s  0 0
vclk   clk_s   0 0
vrst   rst_s   0 pwl(0 0 50n 0 52n {vddd})
rtest  test_s  test  100
rclk   clk_s   clk   100
rrst   rst_s   rst_n 100
rsdo   sdo 0 1meg

* ---- gated tester tones ----
* emf 20 mV is -30 dBm available, linear through the LNA; emf_big 2 V is 10 dBm
vg_tx  g_tx  0 pulse(0 1 {tsettle}                 0.5n 0.5n {twin} {tmode})
vg_bt  g_bt  0 pulse(0 1 {tsettle+twin+tgap}       0.5n 0.5n {twin} {tmode})
vg_ant g_ant 0 pulse(0 1 {tsettle+2*(twin+tgap)}   0.5n 0.5n {twin} {tmode})
btx   e_tx  0 v = {emf} * v(g_tx)  * sin(2*pi*{freq}*time)
bbt   e_bt  0 v = {emf} * v(g_bt)  * sin(2*pi*{freq}*time)
vg_big g_big 0 pulse(0 1 {4*tmode+tsettle+3*(twin+tgap)} 0.5n 0.5n {twin} {8*tmode})
bant  e_ant 0 v = ({emf} * v(g_ant) + {emf_big} * v(g_big)) * sin(2*pi*{freq}*time)
rtx   e_tx  tx  50
rbt   e_bt  bt  50
rant  e_ant ant 50
rrxo  rxo   0   50

xdut ant tx bt rxo tref vdd 0 vddd m2 m1 m0 test clk rst_n sdo nitid_throw
Rtref tref 0 50

.save v(e_tx) v(e_bt) v(e_ant) v(g_tx) v(g_bt) v(g_ant) v(m2) v(m1) v(m0)
+     v(ant) v(tx) v(bt) v(rxo) v(g_big) v(xdut.xrx.gate)

* The gains need 0.05 dB, not the 1e-4 that the sign-off options give every
* deck; at 1e-3 the run takes half the CPU time and moves no gain by more than
* 0.04 dB.
* The pivot floor is 1e-20 rather than ngspice's 1e-13. With the default,
* the failed first Newton pass of the operating point left a poor matrix
* ordering at ss_cold, and the run took four times the CPU time of tt.
.option reltol=1e-3 pivtol=1e-20

.control
* eight mode periods; tones set their own steps through the truncation error
tran 2n 12u
wrdata frontend.dat v(e_tx) v(e_bt) v(e_ant) v(g_tx) v(g_bt) v(g_ant) v(m2) v(m1) v(m0) v(ant) v(tx) v(bt) v(rxo) v(g_big) v(xdut.xrx.gate)
rusage time
.endc
.end
