Path settling after mode changes of the whole circuit
* ----------------------------------------------------------------------------
* switching.sp      path settling after a mode change
* ----------------------------------------------------------------------------

.param freq    = 2.45e9
.param emf     = 20m
.param tedge   = 2n
.param twin    = 4.5n
.param thold   = 1.7u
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
* One burst at each delay that the post-processor samples, 0.2 us to 1.2 us
* and 1.6 us after an edge, the last giving the settled gain. Bursts are
* placed only where they are read, because each burst's tone sets the time
* step: the bursts hold about two thirds of the run's time points.
.subckt bursts gate edge=0
vburst gate 0 pwl(0 0
+ {edge+0.2u} 0 {edge+0.2u+0.5n} 1 {edge+0.2u+0.5n+twin} 1 {edge+0.2u+1n+twin} 0
+ {edge+0.4u} 0 {edge+0.4u+0.5n} 1 {edge+0.4u+0.5n+twin} 1 {edge+0.4u+1n+twin} 0
+ {edge+0.6u} 0 {edge+0.6u+0.5n} 1 {edge+0.6u+0.5n+twin} 1 {edge+0.6u+1n+twin} 0
+ {edge+0.7u} 0 {edge+0.7u+0.5n} 1 {edge+0.7u+0.5n+twin} 1 {edge+0.7u+1n+twin} 0
+ {edge+0.8u} 0 {edge+0.8u+0.5n} 1 {edge+0.8u+0.5n+twin} 1 {edge+0.8u+1n+twin} 0
+ {edge+0.9u} 0 {edge+0.9u+0.5n} 1 {edge+0.9u+0.5n+twin} 1 {edge+0.9u+1n+twin} 0
+ {edge+1.0u} 0 {edge+1.0u+0.5n} 1 {edge+1.0u+0.5n+twin} 1 {edge+1.0u+1n+twin} 0
+ {edge+1.2u} 0 {edge+1.2u+0.5n} 1 {edge+1.2u+0.5n+twin} 1 {edge+1.2u+1n+twin} 0
+ {edge+1.6u} 0 {edge+1.6u+0.5n} 1 {edge+1.6u+0.5n+twin} 1 {edge+1.6u+1n+twin} 0)
.ends bursts

xg_tx   g_tx   bursts edge={t1}
xg_ant1 g_ant1 bursts edge={t2}
xg_bt   g_bt   bursts edge={t3}
xg_ant2 g_ant2 bursts edge={t4}
bg_ant  g_ant  0 v = v(g_ant1) + v(g_ant2)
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
* The pivot floor is 1e-20 rather than ngspice's 1e-13. With the default,
* the failed first Newton pass of the operating point left a poor matrix
* ordering at ss_cold, and the run took four times the CPU time of tt.
.option reltol=1e-3 pivtol=1e-20

.control
tran 4n 6.9u
wrdata switching.dat v(e_tx) v(e_bt) v(e_ant) v(g_tx) v(g_bt) v(g_ant) v(m2) v(m1) v(m0) v(ant) v(tx) v(bt) v(rxo)
rusage time
.endc
.end
