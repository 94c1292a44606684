selftest_mc: tap, pads, detectors and comparator with the three throws
* ----------------------------------------------------------------------------
* selftest_mc.sp     self-test decisions without the sequencer
* ----------------------------------------------------------------------------

.param freq   = 2.45e9
.param emf    = 2
.param tedge  = 2n
.param tslot  = 200n
.param rser   = 39.5
.param rshunt = 51.5
.param rserrx = 38.3
.param rshrx  = 50.0

.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/sp3t.spice
.include $ROOT/spice/rx_chain.spice
.include $ROOT/spice/selftest.spice

* ---- supplies ----
vground vss    0    0
vsup    vdd_s  0    {vdd}
rsup    vdd_s  vdd  0.2
vsupd   vddd_s 0    {vddd}
rsupd   vddd_s vddd 0.5

* ---- decoder stand-in ----
* The controls come from bench sources through 1 kOhm, which stands for the
* decoder's output stage. Test mode starts 0.1 us after the operating point,
* and each throw turns on 0.1 us after the previous one turns off.
.param tx_on  = 100n
.param tx_off = {11*tslot}
.param bt_on  = {11*tslot + 100n}
.param bt_off = {22*tslot}
.param rx_on  = {22*tslot + 100n}
vtx_en  tx_en_s  0 pwl(0 0 {tx_on} 0 {tx_on+tedge} {vdd} {tx_off} {vdd} {tx_off+tedge} 0)
vtx_enb tx_enb_s 0 pwl(0 {vdd} {tx_on} {vdd} {tx_on+tedge} 0 {tx_off} 0 {tx_off+tedge} {vdd})
vbt_en  bt_en_s  0 pwl(0 0 {bt_on} 0 {bt_on+tedge} {vdd} {bt_off} {vdd} {bt_off+tedge} 0)
vbt_enb bt_enb_s 0 pwl(0 {vdd} {bt_on} {vdd} {bt_on+tedge} 0 {bt_off} 0 {bt_off+tedge} {vdd})
vrx_en  rx_en_s  0 pwl(0 0 {rx_on} 0 {rx_on+tedge} {vdd})
vrx_enb rx_enb_s 0 pwl(0 {vdd} {rx_on} {vdd} {rx_on+tedge} 0)
vbyp    byp_s    0 pwl(0 0 {rx_on} 0 {rx_on+tedge} {vdd})
vbypb   bypb_s   0 pwl(0 {vdd} {rx_on} {vdd} {rx_on+tedge} 0)
vlna_en lna_en_s 0 0
vdet_en det_en_s 0 pwl(0 0 {tx_on} 0 {tx_on+tedge} {vdd})
vps0    ps0_s    0 pwl(0 0 {tx_on} 0 {tx_on+tedge} {vdd} {tx_off} {vdd} {tx_off+tedge} 0)
vps1    ps1_s    0 pwl(0 0 {bt_on} 0 {bt_on+tedge} {vdd} {bt_off} {vdd} {bt_off+tedge} 0)
vps2    ps2_s    0 pwl(0 0 {rx_on} 0 {rx_on+tedge} {vdd})
rtx_en  tx_en_s  tx_en  1k
rtx_enb tx_enb_s tx_enb 1k
rbt_en  bt_en_s  bt_en  1k
rbt_enb bt_enb_s bt_enb 1k
rrx_en  rx_en_s  rx_en  1k
rrx_enb rx_enb_s rx_enb 1k
rbyp    byp_s    byp    1k
rbypb   bypb_s   bypb   1k
rlna_en lna_en_s lna_en 1k
rdet_en det_en_s det_en 1k
rps0    ps0_s    ps0    1k
rps1    ps1_s    ps1    1k
rps2    ps2_s    ps2    1k

* ---- strobes ----
* Each case slot carries a storing strobe at its start and a deciding one
* 75 ns later, from a 100 ohm logic driver. Slots without a case have none.
* A slot is one source; the ten slots' sources sit in series and each is
* 0 V outside its slot. Every 2 ns edge is the same straight ramp written
* in eight 0.25 ns pieces, with four flat points after it, so that ngspice
* takes a time point at least every 0.25 ns from the start of an edge to
* 3 ns after it, while the comparator's clock inverters switch and the
* StrongARM regenerates. A step across the whole switching of those
* inverters gave a Newton iterate of NaN (failure notes, self-test runs
* stopped at strobe edges).
.subckt strobe_slot p n t0=0
vslot p n pwl(0 0
+ {t0+0e-9} 0 {t0+0.25e-9} {0.125*vddd} {t0+0.5e-9} {0.25*vddd} {t0+0.75e-9} {0.375*vddd}
+ {t0+1e-9} {0.5*vddd} {t0+1.25e-9} {0.625*vddd} {t0+1.5e-9} {0.75*vddd} {t0+1.75e-9} {0.875*vddd}
+ {t0+2e-9} {vddd} {t0+2.25e-9} {vddd} {t0+2.5e-9} {vddd} {t0+2.75e-9} {vddd} {t0+3e-9} {vddd}
+ {t0+40e-9} {vddd} {t0+40.25e-9} {0.875*vddd} {t0+40.5e-9} {0.75*vddd} {t0+40.75e-9} {0.625*vddd}
+ {t0+41e-9} {0.5*vddd} {t0+41.25e-9} {0.375*vddd} {t0+41.5e-9} {0.25*vddd} {t0+41.75e-9} {0.125*vddd}
+ {t0+42e-9} 0 {t0+42.25e-9} 0 {t0+42.5e-9} 0 {t0+42.75e-9} 0 {t0+43e-9} 0
+ {t0+75e-9} 0 {t0+75.25e-9} {0.125*vddd} {t0+75.5e-9} {0.25*vddd} {t0+75.75e-9} {0.375*vddd}
+ {t0+76e-9} {0.5*vddd} {t0+76.25e-9} {0.625*vddd} {t0+76.5e-9} {0.75*vddd} {t0+76.75e-9} {0.875*vddd}
+ {t0+77e-9} {vddd} {t0+77.25e-9} {vddd} {t0+77.5e-9} {vddd} {t0+77.75e-9} {vddd} {t0+78e-9} {vddd}
+ {t0+115e-9} {vddd} {t0+115.25e-9} {0.875*vddd} {t0+115.5e-9} {0.75*vddd} {t0+115.75e-9} {0.625*vddd}
+ {t0+116e-9} {0.5*vddd} {t0+116.25e-9} {0.375*vddd} {t0+116.5e-9} {0.25*vddd} {t0+116.75e-9} {0.125*vddd}
+ {t0+117e-9} 0 {t0+117.25e-9} 0 {t0+117.5e-9} 0 {t0+117.75e-9} 0 {t0+118e-9} 0)
.ends strobe_slot
xslot1  strobe_s sl1 strobe_slot t0=1600n
xslot2  sl1      sl2 strobe_slot t0=1800n
xslot3  sl2      sl3 strobe_slot t0=2000n
xslot4  sl3      sl4 strobe_slot t0=3800n
xslot5  sl4      sl5 strobe_slot t0=4000n
xslot6  sl5      sl6 strobe_slot t0=4200n
xslot7  sl6      sl7 strobe_slot t0=6000n
xslot8  sl7      sl8 strobe_slot t0=6200n
xslot9  sl8      sl9 strobe_slot t0=6400n
xslot10 sl9      0   strobe_slot t0=6600n
rstrobe strobe_s strobe 100
ccmp    cmp vss 5f

* ---- gated tester tones ----
* Cases, one a slot: TX in slots 8 to 10, BT in 19 to 21, RX in 30 to 33,
* each nominal, series-lossy, then shunt-leaking. The last RX slot is
* nominal again with its source 5 % off 50 ohm. The tone of a slot runs
* from 50 ns to 80 ns, across the deciding edge at 75 ns.
vg_tx g_tx 0 pwl(0 0 1650n 0 1651n 1 1680n 1 1681n 0
+                1850n 0 1851n 1 1880n 1 1881n 0 2050n 0 2051n 1 2080n 1 2081n 0)
vg_bt g_bt 0 pwl(0 0 3850n 0 3851n 1 3880n 1 3881n 0
+                4050n 0 4051n 1 4080n 1 4081n 0 4250n 0 4251n 1 4280n 1 4281n 0)
vg_rx g_rx 0 pwl(0 0 6050n 0 6051n 1 6080n 1 6081n 0
+                6250n 0 6251n 1 6280n 1 6281n 0 6450n 0 6451n 1 6480n 1 6481n 0 6650n 0 6651n 1 6680n 1 6681n 0)
btx   e_tx  0 v = {emf} * v(g_tx) * sin(2*pi*{freq}*time)
bbt   e_bt  0 v = {emf} * v(g_bt) * sin(2*pi*{freq}*time)
brx   e_rx  0 v = {emf} * v(g_rx) * sin(2*pi*{freq}*time)
bref  e_ref 0 v = v(e_tx) + v(e_bt) + v(e_rx)
rtx   e_tx  tx_src 50
rbt   e_bt  bt_src 50
brxs  e_rx  rx_src i = v(e_rx, rx_src) / (50 + 2.5 * v(w_source))
rref  e_ref tref   50
rterm tref  vss    50
rant  ant   vss    50

* ---- emulated defects at the pins ----
* One fixed resistor for each kind of defect and throw, switched in 50 ns
* after the previous tone and out 50 ns after its own.
vw_ser_tx w_ser_tx 0 pwl(0 0 1750n 0 1751n 1 1950n 1 1951n 0)
vw_sh_tx  w_sh_tx  0 pwl(0 0 1950n 0 1951n 1 2150n 1 2151n 0)
vw_ser_bt w_ser_bt 0 pwl(0 0 3950n 0 3951n 1 4150n 1 4151n 0)
vw_sh_bt  w_sh_bt  0 pwl(0 0 4150n 0 4151n 1 4350n 1 4351n 0)
vw_ser_rx w_ser_rx 0 pwl(0 0 6150n 0 6151n 1 6350n 1 6351n 0)
vw_sh_rx  w_sh_rx  0 pwl(0 0 6350n 0 6351n 1 6550n 1 6551n 0)
vw_source w_source 0 pwl(0 0 6550n 0 6551n 1)
bser_tx tx_src tx  i = v(tx_src, tx)  / (1m + {rser}   * v(w_ser_tx))
bser_bt bt_src bt  i = v(bt_src, bt)  / (1m + {rser}   * v(w_ser_bt))
bser_rx rx_src rxo i = v(rx_src, rxo) / (1m + {rserrx} * v(w_ser_rx))
bsh_tx  tx  vss    i = v(tx)  * v(w_sh_tx) / {rshunt}
bsh_bt  bt  vss    i = v(bt)  * v(w_sh_bt) / {rshunt}
bsh_rx  rxo vss    i = v(rxo) * v(w_sh_rx) / {rshrx}

* ---- circuit ----
xsw   ant tx bt tx_en tx_enb bt_en bt_enb vdd vss                       sp3t
xrx   ant rxo rx_en rx_enb lna_en byp bypb vb vcas vdd vss              rx_chain
xbias lna_en det_en vdd vss vb vcas ibias                               bias_cgm
xst   ant tref ps0 ps1 ps2 det_en ibias strobe cmp vdd vddd vss         selftest

.save v(ant) v(cmp) v(strobe) v(xst.peaka) v(xst.peakb) v(xst.xcmp.gp) v(xst.xcmp.gn)
+     v(xst.xcmp.prep) v(xst.xcmp.prem) v(xst.bias) v(ibias) v(tref)

* The verdicts need a few mV and the losses 0.02 dB, not the 1e-4 that
* sign-off gives every deck. Gear at this tolerance damps the 2.45 GHz tone
* by about 0.2 dB at ANT (RX loss 9.80 dB against 9.37 dB with trap), so the
* run uses trap. Both stop now and then with "timestep too small" on a TX
* well diode as the latch regenerates, and the looser vntol carries the run
* through.
* chgtol must stay well below the few fC on the comparator's logic nodes.
* At 1e-13 or 1e-14 the step control hardly sees them, so trap crosses
* strobe edges in steps of up to 1 ns, rings on a metastable StrongARM and
* can land the verdict latch in the wrong state. abstol is 1e-11, because
* at 1e-10 with this chgtol one sample stopped at a strobe edge.
* KLU, reltol 2e-3 and step limits of 2 ns to 20 ns all ran faster, but
* each stopped some mismatch sample on a throw well diode or flipped a
* verdict as a deciding strobe fell, so the sparse solver and the 1 ns of
* the print step stay. With the strobe edges in pieces (strobes, above),
* KLU ran in about half the time, but two of the 20 mismatch samples
* stopped 3 ns after a storing strobe's falling edge, and stopped there
* again with the pieces run on to 7 ns after each edge.
* Runs stopped a fraction of a nanosecond into a strobe edge, where the
* StrongARM switches, at trtol 7, 3 and 2, until the strobe edges were
* written in 0.25 ns pieces (strobes, above); trtol is back at its default.
.option reltol=1e-3 method=trap abstol=1e-11 chgtol=1e-15 vntol=1e-5 itl4=50

.control
tran 1n 6.8u
rusage time

* ---- each case: loss, detector difference and verdict ----
* The ANT amplitude comes from a Fourier sum over the 20 whole cycles that
* end 1 ns before the deciding strobe, and the loss is taken from the
* available power of the port source to the power in the ANT load. The
* stored difference is read at the end of the storing strobe, the decided
* one 0.5 ns before the deciding edge, and det_diff is their change.
let period = 1 / 2.45e9
let wsin = sin(2 * pi * 2.45e9 * time)
let wcos = cos(2 * pi * 2.45e9 * time)
let ant_s = v(ant) * wsin
let ant_c = v(ant) * wcos
let pair = v(xst.peaka) - v(xst.peakb)
let latch = v(xst.xcmp.gp) - v(xst.xcmp.gn)
set cases  = ( tx_nominal tx_series tx_shunt bt_nominal bt_series bt_shunt rx_nominal rx_series rx_shunt rx_source )
set slots  = ( 8 9 10 19 20 21 30 31 32 33 )
set expect = ( 1 0 0 1 0 0 1 0 0 1 )
set shunt  = ( 0 0 1 0 0 1 0 0 1 0 )
let errors = 0
let shunt_leak_errors = 0
let diff_min = 1e3
let k = 1
foreach case $cases
  let start = $slots[$&k] * 200e-9
  let stored = start + 38e-9
  let decide = start + 75e-9
  let t2 = decide - 1e-9
  let t1 = t2 - 20 * period
  let t3 = decide - 0.5e-9
  let sample = start + 190e-9
  meas tran is_ant integ ant_s from=$&t1 to=$&t2
  meas tran ic_ant integ ant_c from=$&t1 to=$&t2
  meas tran pair_stored find pair at=$&stored
  meas tran pair_decided find pair at=$&t3
  meas tran latch_in find latch at=$&t3
  meas tran verdict find v(cmp) at=$&sample
  let ant_v = 2 * sqrt(is_ant^2 + ic_ant^2) / (t2 - t1)
  * The port's available voltage is emf / 2 = 1 V, so the loss is the ANT
  * amplitude in dB below 1 V.
  let loss = -20 * log10(ant_v)
  let {$case}_loss = loss
  let diff_mv = 1000 * (pair_decided - pair_stored)
  let stored_mv = 1000 * pair_stored
  let latch_mv = 1000 * latch_in
  let got = verdict gt 0.6
  let wrong = abs(got - $expect[$&k])
  echo "{$case}_loss_db = $&loss"
  echo "{$case}_det_diff_mv = $&diff_mv"
  echo "{$case}_stored_mv = $&stored_mv"
  echo "{$case}_latch_mv = $&latch_mv"
  if wrong > 0
    echo "miss: $case gives verdict $&got, expected $expect[$&k]"
  end
  let errors = errors + wrong
  let shunt_leak_errors = shunt_leak_errors + $shunt[$&k] * wrong
  let diff_min = min(diff_min, abs(diff_mv))
  let k = k + 1
end
echo "det_diff_min_mv = $&diff_min"

* ---- extra losses against the nominal case, 3.0 dB to 3.3 dB ----
foreach throw tx bt rx
  foreach defect series shunt
    let extra = {$throw}_{$defect}_loss - {$throw}_nominal_loss
    echo "{$throw}_{$defect}_extra_loss_db = $&extra"
    if (extra lt 3.0) | (extra gt 3.3)
      echo "miss: the {$throw} {$defect} extra loss is outside 3.0 dB to 3.3 dB"
      let errors = errors + 1
    end
  end
end
echo "shunt_leak_errors = $&shunt_leak_errors"
echo "errors = $&errors"
.endc
.end
