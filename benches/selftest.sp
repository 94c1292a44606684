selftest: sequencer, detectors and verdict on the whole circuit
* ----------------------------------------------------------------------------
* selftest.sp        two self-test sequences with emulated defects
* ----------------------------------------------------------------------------
* The first sequence runs with a shunt leak at TX, the second with series
* loss at BT and RX, so the expected verdicts are 011 and 100 (TX, BT, RX).

.param freq   = 2.45e9
.param emf    = 2
.param tedge  = 2n
.param tstep  = 1.6u
.param tone   = 1365n
.param twin   = 40n
.param seq1   = 501n
.param seq2   = 5901n
.param rser   = 39.5
.param rserrx = 38.3
.param rshunt = 51.5

.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/sp3t.spice
.include $ROOT/spice/rx_chain.spice
.include $ROOT/spice/selftest.spice
.include $ROOT/spice/seq.spice
.include $ROOT/spice/nitid_throw.spice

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
* Steps run TX, BT, RX, each tstep long from the sequence start. tref takes
* the same tone as the port under test, at equal available power.
.param w1 = {seq1 + tone}
.param w2 = {seq2 + tone}
vg_tx g_tx 0 pwl(0 0 {w1} 0 {w1+1n} 1 {w1+twin} 1 {w1+twin+1n} 0
+                {w2} 0 {w2+1n} 1 {w2+twin} 1 {w2+twin+1n} 0)
vg_bt g_bt 0 pwl(0 0 {w1+tstep} 0 {w1+tstep+1n} 1 {w1+tstep+twin} 1 {w1+tstep+twin+1n} 0
+                {w2+tstep} 0 {w2+tstep+1n} 1 {w2+tstep+twin} 1 {w2+tstep+twin+1n} 0)
vg_rx g_rx 0 pwl(0 0 {w1+2*tstep} 0 {w1+2*tstep+1n} 1 {w1+2*tstep+twin} 1 {w1+2*tstep+twin+1n} 0
+                {w2+2*tstep} 0 {w2+2*tstep+1n} 1 {w2+2*tstep+twin} 1 {w2+2*tstep+twin+1n} 0)
btx   e_tx  0 v = {emf} * v(g_tx) * sin(2*pi*{freq}*time)
bbt   e_bt  0 v = {emf} * v(g_bt) * sin(2*pi*{freq}*time)
brx   e_rx  0 v = {emf} * v(g_rx) * sin(2*pi*{freq}*time)
bref  e_ref 0 v = v(e_tx) + v(e_bt) + v(e_rx)
rtx   e_tx  tx     50
rbt   e_bt  bt_src 50
rrx   e_rx  rx_src 50
rref  e_ref tref   50
rterm tref  0      50
rant  ant   0      50

* ---- emulated defects at the pins ----
* One fixed resistor a kind: a shunt leak at TX in the first sequence,
* series loss at BT and RX in the second.
vsecond second 0 pwl(0 0 5700n 0 5701n 1)
bser_bt bt_src bt  i = v(bt_src, bt) / (1m + {rser} * v(second))
bser_rx rx_src rxo i = v(rx_src, rxo) / (1m + {rserrx} * v(second))
bsh_tx  tx 0       i = v(tx) * (1 - v(second)) / {rshunt}

xdut ant tx bt rxo tref vdd 0 vddd m2 m1 m0 test clk rst_n sdo nitid_throw

.save v(ant) v(sdo) v(clk) v(xdut.strobe) v(xdut.cmp)
+     v(xdut.xst.peaka) v(xdut.xst.peakb) v(xdut.xst.xcmp.gp) v(xdut.xst.xcmp.gn)

* The verdicts need a few mV at the comparator and the losses 0.02 dB, not
* the 1e-4 that sign-off gives every deck. Trap as in selftest_mc, because
* gear at this tolerance damps the tone.
* KLU in place of the default sparse solver, because the sparse solver took
* over three times the tt time at ss_cold on this circuit.
* A throw well diode's inner node, which has no capacitance, can need more
* than the default 10 Newton iterations in a time step at ss_cold, and the
* step then shrinks to nothing, so itl4 is 50.
.option klu reltol=1e-3 method=trap abstol=1e-11 chgtol=1e-15 vntol=1e-5 itl4=50

.control
* Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole
* circuit. The sequencer's bridges have fixed edges, so trtol is kept at 7
* as in every other transient testbench.
set xtrtol=7
* The step limit stays at the 5 ns print step, because 20 ns stopped the
* tt run on a TX well diode as the first tone ended.
tran 5n 11.05u
rusage time

* ---- each step: loss, detector difference ----
* The ANT amplitude comes from a Fourier sum over the 20 whole cycles that
* end 1 ns before the deciding strobe. The stored difference is taken at the
* end of the storing strobe, the decided one 0.5 ns before the deciding edge.
let period = 1 / 2.45e9
let wsin = sin(2 * pi * 2.45e9 * time)
let wcos = cos(2 * pi * 2.45e9 * time)
let ant_s = v(ant) * wsin
let ant_c = v(ant) * wcos
let pair = v(xdut.xst.peaka) - v(xdut.xst.peakb)
set steps  = ( tx_shunt bt_nominal rx_nominal tx_nominal bt_series rx_series )
set starts = ( 501e-9 2101e-9 3701e-9 5901e-9 7501e-9 9101e-9 )
let errors = 0
let k = 1
foreach step $steps
  let stored = $starts[$&k] + 1348e-9
  let decide = $starts[$&k] + 1400e-9
  let t2 = decide - 1e-9
  let t1 = t2 - 20 * period
  let t3 = decide - 0.5e-9
  meas tran is_ant integ ant_s from=$&t1 to=$&t2
  meas tran ic_ant integ ant_c from=$&t1 to=$&t2
  meas tran pair_stored find pair at=$&stored
  meas tran pair_decided find pair at=$&t3
  let ant_v = 2 * sqrt(is_ant^2 + ic_ant^2) / (t2 - t1)
  * The port's available voltage is emf / 2 = 1 V, so the loss is the ANT
  * amplitude in dB below 1 V.
  let loss = -20 * log10(ant_v)
  let {$step}_loss = loss
  let diff_mv = 1000 * (pair_decided - pair_stored)
  let stored_mv = 1000 * pair_stored
  echo "{$step}_loss_db = $&loss"
  echo "{$step}_det_diff_mv = $&diff_mv"
  echo "{$step}_stored_mv = $&stored_mv"
  let k = k + 1
end

* ---- extra losses against the nominal steps, 3.0 dB to 3.3 dB ----
let tx_extra = tx_shunt_loss - tx_nominal_loss
let bt_extra = bt_series_loss - bt_nominal_loss
let rx_extra = rx_series_loss - rx_nominal_loss
foreach throw tx bt rx
  let extra = {$throw}_extra
  echo "{$throw}_extra_loss_db = $&extra"
  if (extra lt 3.0) | (extra gt 3.3)
    echo "miss: the {$throw} extra loss is outside 3.0 dB to 3.3 dB"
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
    echo "miss: verdict bit $&k is $&got, expected $expect[$&k]"
  end
  let errors = errors + wrong
  let k = k + 1
end
echo "errors = $&errors"
.endc
.end
