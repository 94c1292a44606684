selftest_throws: throw-level self-test cases with the three throws and their bias
* ----------------------------------------------------------------------------
* selftest_throws.sp  defect cases that the whole-circuit self-test lacks
* ----------------------------------------------------------------------------

.param freq   = 2.45e9
.param emf    = 2
.param tedge  = 2n
.param rser   = 39.5
.param rshunt = 51.5
.param rshrx  = 50.0

* ---- timing ----
* Each throw turns on 0.1 us after the previous one turns off, and its first
* case slot starts 1.5 us later, which is the sequence's settling of a throw
* and of the detectors. A slot is 200 ns: storing strobe at its start, tone
* from 50 ns to 80 ns, deciding strobe at 75 ns.
.param settle  = 1500n
.param tx_on   = 100n
.param tx_slot = {tx_on + settle}
.param tx_off  = {tx_slot + 400n}
.param bt_on   = {tx_off + 100n}
.param bt_slot = {bt_on + settle}
.param bt_off  = {bt_slot + 400n}
.param rx_on   = {bt_off + 100n}
.param rx_slot = {rx_on + settle}
.param tstop   = {rx_slot + 600n}
.csparam tstop_value      = {tstop}
.csparam tx_nominal_start = {tx_slot}
.csparam tx_series_start  = {tx_slot + 200n}
.csparam bt_nominal_start = {bt_slot}
.csparam bt_shunt_start   = {bt_slot + 200n}
.csparam rx_nominal_start = {rx_slot}
.csparam rx_shunt_start   = {rx_slot + 200n}
.csparam rx_source_start  = {rx_slot + 400n}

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
* decoder's output stage. Test mode starts 0.1 us after the operating point.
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
* 75 ns later, from a 100 ohm logic driver. A slot is one source; the slots'
* sources sit in series and each is 0 V outside its slot. Every 2 ns edge is
* the same straight ramp written in eight 0.25 ns pieces, with four flat
* points after it, so that ngspice takes a time point at least every 0.25 ns
* from the start of an edge to 3 ns after it, while the comparator's clock
* inverters switch and the StrongARM regenerates. A step across the whole
* switching of those inverters gave a Newton iterate of NaN (failure notes,
* self-test runs stopped at strobe edges).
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
xslot1 strobe_s sl1 strobe_slot t0={tx_slot}
xslot2 sl1      sl2 strobe_slot t0={tx_slot+200n}
xslot3 sl2      sl3 strobe_slot t0={bt_slot}
xslot4 sl3      sl4 strobe_slot t0={bt_slot+200n}
xslot5 sl4      sl5 strobe_slot t0={rx_slot}
xslot6 sl5      sl6 strobe_slot t0={rx_slot+200n}
xslot7 sl6      0   strobe_slot t0={rx_slot+400n}
rstrobe strobe_s strobe 100
ccmp    cmp vss 5f

* ---- gated tester tones ----
* Cases, one a slot: TX nominal then series-lossy, BT nominal then
* shunt-leaking, RX nominal, shunt-leaking, then nominal again with its
* source 5 % off 50 ohm. The tone of a slot runs from 50 ns to 80 ns, across
* the deciding edge at 75 ns.
vg_tx g_tx 0 pwl(0 0
+ {tx_slot+50n} 0 {tx_slot+51n} 1 {tx_slot+80n} 1 {tx_slot+81n} 0
+ {tx_slot+250n} 0 {tx_slot+251n} 1 {tx_slot+280n} 1 {tx_slot+281n} 0)
vg_bt g_bt 0 pwl(0 0
+ {bt_slot+50n} 0 {bt_slot+51n} 1 {bt_slot+80n} 1 {bt_slot+81n} 0
+ {bt_slot+250n} 0 {bt_slot+251n} 1 {bt_slot+280n} 1 {bt_slot+281n} 0)
vg_rx g_rx 0 pwl(0 0
+ {rx_slot+50n} 0 {rx_slot+51n} 1 {rx_slot+80n} 1 {rx_slot+81n} 0
+ {rx_slot+250n} 0 {rx_slot+251n} 1 {rx_slot+280n} 1 {rx_slot+281n} 0
+ {rx_slot+450n} 0 {rx_slot+451n} 1 {rx_slot+480n} 1 {rx_slot+481n} 0)
btx   e_tx  0 v = {emf} * v(g_tx) * sin(2*pi*{freq}*time)
bbt   e_bt  0 v = {emf} * v(g_bt) * sin(2*pi*{freq}*time)
brx   e_rx  0 v = {emf} * v(g_rx) * sin(2*pi*{freq}*time)
bref  e_ref 0 v = v(e_tx) + v(e_bt) + v(e_rx)
rtx   e_tx  tx_src 50
rbt   e_bt  bt     50
brxs  e_rx  rxo    i = v(e_rx, rxo) / (50 + 2.5 * v(w_source))
rref  e_ref tref   50
rterm tref  vss    50
rant  ant   vss    50

* ---- emulated defects at the pins ----
* One fixed resistor for each case, switched in 50 ns after the previous
* tone and out 50 ns after its own.
vw_ser_tx w_ser_tx 0 pwl(0 0 {tx_slot+130n} 0 {tx_slot+131n} 1 {tx_slot+330n} 1 {tx_slot+331n} 0)
vw_sh_bt  w_sh_bt  0 pwl(0 0 {bt_slot+130n} 0 {bt_slot+131n} 1 {bt_slot+330n} 1 {bt_slot+331n} 0)
vw_sh_rx  w_sh_rx  0 pwl(0 0 {rx_slot+130n} 0 {rx_slot+131n} 1 {rx_slot+330n} 1 {rx_slot+331n} 0)
vw_source w_source 0 pwl(0 0 {rx_slot+330n} 0 {rx_slot+331n} 1)
bser_tx tx_src tx  i = v(tx_src, tx) / (1m + {rser} * v(w_ser_tx))
bsh_bt  bt     vss i = v(bt)  * v(w_sh_bt) / {rshunt}
bsh_rx  rxo    vss i = v(rxo) * v(w_sh_rx) / {rshrx}

* ---- circuit ----
xsw   ant tx bt tx_en tx_enb bt_en bt_enb vdd vss                       sp3t
xrx   ant rxo rx_en rx_enb lna_en byp bypb vb vcas vdd vss              rx_chain
xbias lna_en det_en vdd vss vb vcas ibias                               bias_cgm
xst   ant tref ps0 ps1 ps2 det_en ibias strobe cmp vdd vddd vss         selftest

.save v(ant) v(cmp) v(strobe) v(xst.peaka) v(xst.peakb) v(xst.xcmp.gp) v(xst.xcmp.gn)

* The verdicts need a few mV at the comparator and the losses 0.02 dB, not
* the 1e-4 that sign-off gives every deck. Gear at this tolerance damps the
* 2.45 GHz tone, so the run uses trap. chgtol must stay well below the few
* fC on the comparator's logic nodes, or trap crosses strobe edges in long
* steps and can land the verdict latch in the wrong state. A throw well
* diode's inner node has no capacitance and can need more than the default
* 10 Newton iterations in a time step, so itl4 is 50, and gmin is 1e-11 S
* (100 GOhm across each junction, against 1e-12 S by default), with which
* the run at every corner reaches its end.
.option reltol=1e-3 method=trap abstol=1e-11 chgtol=1e-15 vntol=1e-5 itl4=50 gmin=1e-11

.control
tran 1n $&tstop_value
rusage time

* ---- each case: loss, detector difference and verdict ----
* The ANT amplitude comes from a Fourier sum over the 20 whole cycles that
* end 1 ns before the deciding strobe, and the loss is taken from the
* available power of the port source (emf / 2 = 1 V) to the power in the
* ANT load. The stored difference is read at the end of the storing strobe,
* the decided one 0.5 ns before the deciding edge, and det_diff is their
* change.
let period = 1 / 2.45e9
let wsin = sin(2 * pi * 2.45e9 * time)
let wcos = cos(2 * pi * 2.45e9 * time)
let ant_s = v(ant) * wsin
let ant_c = v(ant) * wcos
let pair = v(xst.peaka) - v(xst.peakb)
let latch = v(xst.xcmp.gp) - v(xst.xcmp.gn)
set cases  = ( tx_nominal tx_series bt_nominal bt_shunt rx_nominal rx_shunt rx_source )
set expect = ( 1 0 1 0 1 0 1 )
set shunt  = ( 0 0 0 1 0 1 0 )
let errors = 0
let shunt_leak_errors = 0
let diff_min = 1e3
let k = 1
foreach case $cases
  let start = {$case}_start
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
* A shunt leak outside the band also counts against the shunt-leak cases,
* because their verdicts then prove nothing. The RX source 5 % off 50 ohm is
* a nominal throw and is printed against RX nominal only.
let margin_min = 1e3
let tx_series_extra = tx_series_loss - tx_nominal_loss
let bt_shunt_extra  = bt_shunt_loss - bt_nominal_loss
let rx_shunt_extra  = rx_shunt_loss - rx_nominal_loss
set shunt = ( 0 1 1 )
let k = 1
foreach defect tx_series bt_shunt rx_shunt
  let extra = {$defect}_extra
  echo "{$defect}_extra_loss_db = $&extra"
  if (extra lt 3.0) | (extra gt 3.3)
    echo "miss: the $defect extra loss is outside 3.0 dB to 3.3 dB"
    let errors = errors + 1
    let shunt_leak_errors = shunt_leak_errors + $shunt[$&k]
  end
  let margin_min = min(margin_min, 0.15 - abs(extra - 3.15))
  let k = k + 1
end
let source_extra = rx_source_loss - rx_nominal_loss
echo "rx_source_extra_loss_db = $&source_extra"
echo "extra_loss_margin_db = $&margin_min"
echo "shunt_leak_errors = $&shunt_leak_errors"
echo "errors = $&errors"
.endc
.end
