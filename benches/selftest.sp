selftest: sequencer, detectors and verdict on the whole circuit
* ----------------------------------------------------------------------------
* selftest.sp        two self-test sequences with emulated lossy throws
* ----------------------------------------------------------------------------
* The first sequence runs with TX lossy, the second with BT and RX lossy, so
* the expected verdicts are 011 and 100 (TX, BT, RX), not mirror images. The
* tester tone of each step is on only between the auto-zero strobe and the
* deciding strobe.

.param freq   = 2.45e9
.param emf    = 2
.param tedge  = 2n
.param tstep  = 1.6u
.param tone   = 1365n
.param twin   = 40n
.param seq1   = 501n
.param seq2   = 5901n

.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/sp3t.spice
.include $ROOT/spice/rx_chain.spice
.include $ROOT/spice/selftest.spice
.include $ROOT/spice/seq.spice
.include $ROOT/spice/nitid_core.spice

* ---- supplies ----
vsup   vdd_s  0    {vdd}
rsup   vdd_s  vdd  0.2
vsupd  vddd_s 0    {vddd}
rsupd  vddd_s vddd 0.5

* ---- mode pins at standby ----
vm2  m2_s 0 0
vm1  m1_s 0 0
vm0  m0_s 0 0
rm2  m2_s m2 100
rm1  m1_s m1 100
rm0  m0_s m0 100

* ---- tester logic ----
* 10 MHz clock with its rising edges at 101 ns + k 100 ns. Each test pulse
* starts a sequence two clocks after the next rising edge.
vclk   clk_s  0 pulse(0 {vddd} 100n {tedge} {tedge} 48n 100n)
vrst   rst_s  0 pwl(0 0 170n 0 {170n+tedge} {vddd})
vtest  test_s 0 pwl(0 0 240n 0 {240n+tedge} {vddd} 640n {vddd} {640n+tedge} 0
+                   5640n 0 {5640n+tedge} {vddd} 6040n {vddd} {6040n+tedge} 0)
rclk   clk_s  clk   100
rrst   rst_s  rst_n 100
rtest  test_s test  100
rsdo   sdo    0     1meg
csdo   sdo    0     2p

* ---- gated tester tones ----
* Steps run TX, BT, RX, each tstep long from the sequence start.
.param w1 = {seq1 + tone}
.param w2 = {seq2 + tone}
vg_tx g_tx 0 pwl(0 0 {w1} 0 {w1+1n} 1 {w1+twin} 1 {w1+twin+1n} 0
+                {w2} 0 {w2+1n} 1 {w2+twin} 1 {w2+twin+1n} 0)
vg_bt g_bt 0 pwl(0 0 {w1+tstep} 0 {w1+tstep+1n} 1 {w1+tstep+twin} 1 {w1+tstep+twin+1n} 0
+                {w2+tstep} 0 {w2+tstep+1n} 1 {w2+tstep+twin} 1 {w2+tstep+twin+1n} 0)
vg_rx g_rx 0 pwl(0 0 {w1+2*tstep} 0 {w1+2*tstep+1n} 1 {w1+2*tstep+twin} 1 {w1+2*tstep+twin+1n} 0
+                {w2+2*tstep} 0 {w2+2*tstep+1n} 1 {w2+2*tstep+twin} 1 {w2+2*tstep+twin+1n} 0)
btx  e_tx 0 v = {emf} * v(g_tx) * sin(2*pi*{freq}*time)
bbt  e_bt 0 v = {emf} * v(g_bt) * sin(2*pi*{freq}*time)
brx  e_rx 0 v = {emf} * v(g_rx) * sin(2*pi*{freq}*time)
rtx  e_tx txs  50
rbt  e_bt bts  50
rrx  e_rx rxos 50
rant ant  0    50

* ---- emulated lossy throws ----
* A resistor between the tap and the port, switched in during its sequence.
* Each value makes V(ANT)/V(tap) drop 3.0 dB against the nominal step at its
* corner. They were found by bisection on a 2.45 GHz AC run of this circuit
* in test mode at each corner, with the tap driven from 50 ohm.
*   corner     vdd   temp    TX      BT      RX
*   tt         3.3    27    19.34   19.34   44.96
*   ss_cold    3.0   -40    19.01   19.01   41.68
*   ss_hot     3.0    85    20.25   20.25   47.12
*   ff_hot     3.6    85    19.56   19.56   47.59
vlossy1 lossy1 0 pwl(0 0 100n 0 110n 1 5620n 1 5630n 0)
vlossy2 lossy2 0 pwl(0 0 5620n 0 5630n 1)
bloss_tx txs  tx  i = v(txs,tx)  / (0.01 + v(lossy1) * ({vdd} > 3.45 ? 19.56 : ({vdd} < 3.15 ? (temper < 0 ? 19.01 : 20.25) : 19.34)))
bloss_bt bts  bt  i = v(bts,bt)  / (0.01 + v(lossy2) * ({vdd} > 3.45 ? 19.56 : ({vdd} < 3.15 ? (temper < 0 ? 19.01 : 20.25) : 19.34)))
bloss_rx rxos rxo i = v(rxos,rxo) / (0.01 + v(lossy2) * ({vdd} > 3.45 ? 47.59 : ({vdd} < 3.15 ? (temper < 0 ? 41.68 : 47.12) : 44.96)))

xdut ant tx bt rxo txs bts rxos vdd 0 vddd m2 m1 m0 test clk rst_n sdo nitid_core

.save v(ant) v(txs) v(bts) v(rxos) v(sdo) v(clk) v(xdut.strobe) v(xdut.cmp)
+     v(xdut.xst.peaka) v(xdut.xst.peakb) v(xdut.xst.xcmp.gp) v(xdut.xst.xcmp.gn)

* The verdicts need a few mV at the comparator and the losses 0.02 dB, not
* the 1e-4 that sign-off gives every deck, so this deck runs at 1e-3 to save
* CPU time.
.option reltol=1e-3

.control
tran 5n 11.05u
rusage all

* ---- per step: tone amplitudes and detector difference ----
* Amplitudes come from a Fourier sum over the 20 whole cycles that end 1 ns
* before the deciding strobe, and the difference is taken 0.5 ns before it.
let period = 1 / 2.45e9
let wsin = sin(2 * pi * 2.45e9 * time)
let wcos = cos(2 * pi * 2.45e9 * time)
let diff = v(xdut.xst.xcmp.gp) - v(xdut.xst.xcmp.gn)
set steps = ( tx_lossy bt_nominal rx_nominal tx_nominal bt_lossy rx_lossy )
set taps  = ( txs bts rxos txs bts rxos )
set starts = ( 501e-9 2101e-9 3701e-9 5901e-9 7501e-9 9101e-9 )
let errors = 0
let det_diff_min = 1
let k = 1
foreach step $steps
  set tap = $taps[$&k]
  let decide = $starts[$&k] + 1400e-9
  let t2 = decide - 1e-9
  let t1 = t2 - 20 * period
  let ant_s = v(ant) * wsin
  let ant_c = v(ant) * wcos
  let tap_s = v($tap) * wsin
  let tap_c = v($tap) * wcos
  meas tran is_ant integ ant_s from=$&t1 to=$&t2
  meas tran ic_ant integ ant_c from=$&t1 to=$&t2
  meas tran is_tap integ tap_s from=$&t1 to=$&t2
  meas tran ic_tap integ tap_c from=$&t1 to=$&t2
  let ratio_db = 10 * log10((is_ant^2 + ic_ant^2) / (is_tap^2 + ic_tap^2))
  let tap_v = 2 * sqrt(is_tap^2 + ic_tap^2) / (t2 - t1)
  let ant_v = 2 * sqrt(is_ant^2 + ic_ant^2) / (t2 - t1)
  let t3 = decide - 0.5e-9
  meas tran dd find diff at=$&t3
  let dd_mv = 1000 * dd
  let {$step}_ratio_db = ratio_db
  echo "{$step}_det_diff_mv = $&dd_mv"
  echo "{$step}_ant_v = $&ant_v"
  echo "{$step}_tap_v = $&tap_v"
  echo "{$step}_ratio_db = $&ratio_db"
  let det_diff_min = min(det_diff_min, abs(dd))
  let k = k + 1
end
let det_diff_mv = 1000 * det_diff_min
echo "det_diff_mv = $&det_diff_mv"

* ---- emulated losses, 3.0 dB +- 0.1 dB ----
foreach throw tx bt rx
  let loss = {$throw}_nominal_ratio_db - {$throw}_lossy_ratio_db
  echo "{$throw}_emulated_loss_db = $&loss"
  if abs(loss - 3) > 0.1
    echo "error: the emulated {$throw} loss is outside 3.0 dB +- 0.1 dB"
    let errors = errors + 1
  end
end

* ---- verdict bits on sdo, sampled on the tester's falling clock edges ----
set samples = ( 5352e-9 5452e-9 5552e-9 10752e-9 10852e-9 10952e-9 )
set expect  = ( 0 1 1 1 0 0 )
let k = 1
foreach sample $samples
  meas tran bit find v(sdo) at=$sample
  let got = bit gt 0.6
  let wrong = abs(got - $expect[$&k])
  if wrong > 0
    echo "error: verdict bit $&k is $&got, expected $expect[$&k]"
  end
  let errors = errors + wrong
  let k = k + 1
end
echo "errors = $&errors"
.endc
.end
