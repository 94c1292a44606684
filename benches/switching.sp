Path settling after mode changes of the whole circuit
* ----------------------------------------------------------------------------
* switching.sp      path settling after a mode change
* ----------------------------------------------------------------------------

.param freq    = 2.45e9
.param emf     = 20m
.param tedge   = 2n
.param twin    = 6n
.param thold   = 2.6u
.param t1      = 100n
.param t2      = {t1 + thold}
.param t3      = {t2 + thold}
.param t4      = {t3 + thold}

.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/sp3t.spice
.include $ROOT/spice/rx_chain.spice
.include $ROOT/spice/selftest.spice
.include $ROOT/spice/seq.spice
.include $ROOT/spice/nitid_throw.spice

* ---- supplies ----------------------------------------------------------------
vsup   vdd_s  0    {vdd}
rsup   vdd_s  vdd  0.2
vsupd  vddd_s 0    {vddd}
rsupd  vddd_s vddd 0.5

* ---- mode pins: BT, TX, RX bypass, BT, RX high gain ---------------------------
* Each change brings up one path from the mode that leaves it furthest from
* settled. The walk starts settled in BT.
vm2  m2_s 0 pwl(0 0 {t2} 0 {t2+tedge} {vdd} {t3} {vdd} {t3+tedge} 0)
vm1  m1_s 0 pwl(0 {vdd} {t1} {vdd} {t1+tedge} 0 {t3} 0 {t3+tedge} {vdd})
vm0  m0_s 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0 {t4} 0 {t4+tedge} {vdd})
rm2  m2_s m2 100
rm1  m1_s m1 100
rm0  m0_s m0 100

* ---- self-test pins idle -------------------------------------------------------
vtest  test_s  0 0
vclk   clk_s   0 0
vrst   rst_s   0 pwl(0 0 50n 0 52n {vddd})
rtest  test_s  test  100
rclk   clk_s   clk   100
rrst   rst_s   rst_n 100
rsdo   sdo 0 1meg

* ---- gated tones ---------------------------------------------------------------
* A burst train every 100 ns, of which a window keeps those 0.2, 0.4, 0.6 to
* 1.2 in 0.1 steps, 1.4, 1.6 and 2.4 us after each edge. The last one gives
* the settled gain. Each tone source takes the bursts of its own steps.
vtrain g_train 0 pulse(0 1 {t1+100n} 0.5n 0.5n {twin} 100n)
bphase phase   0 v = (time - {t1}) * 1e6 - {thold * 1e6} * floor((time - {t1}) / {thold})
bkeep  keep    0 v = (v(phase) > 0.15) * (v(phase) < 0.25) + (v(phase) > 0.35) * (v(phase) < 0.45)
+                  + (v(phase) > 0.55) * (v(phase) < 1.25) + (v(phase) > 1.35) * (v(phase) < 1.45)
+                  + (v(phase) > 1.55) * (v(phase) < 1.65) + (v(phase) > 2.35) * (v(phase) < 2.45)
bg_tx  g_tx  0 v = v(g_train) * v(keep) * (time > {t1}) * (time < {t2})
bg_bt  g_bt  0 v = v(g_train) * v(keep) * (time > {t3}) * (time < {t4})
bg_ant g_ant 0 v = v(g_train) * v(keep) * ((time > {t2}) * (time < {t3}) + (time > {t4}))
btx   e_tx  0 v = {emf} * v(g_tx)  * sin(2*pi*{freq}*time)
bbt   e_bt  0 v = {emf} * v(g_bt)  * sin(2*pi*{freq}*time)
bant  e_ant 0 v = {emf} * v(g_ant) * sin(2*pi*{freq}*time)
rtx   e_tx  tx  50
rbt   e_bt  bt  50
rant  e_ant ant 50
rrxo  rxo   0   50

* ---- whole circuit -------------------------------------------------------------
xdut ant tx bt rxo tref vdd 0 vddd m2 m1 m0 test clk rst_n sdo nitid_throw
rtref tref 0 50

.save v(e_tx) v(e_bt) v(e_ant) v(g_tx) v(g_bt) v(g_ant) v(m2) v(m1) v(m0)
+     v(ant) v(tx) v(bt) v(rxo)

* Every figure is a gain difference within one run, taken as in the
* frontend walk at reltol 1e-3.
.option reltol=1e-3

.control
tran 2n 10.5u
wrdata switching.dat v(e_tx) v(e_bt) v(e_ant) v(g_tx) v(g_bt) v(g_ant) v(m2) v(m1) v(m0) v(ant) v(tx) v(bt) v(rxo)
rusage time
.endc
.end
