selftest_mc: tap, pads, detectors and comparator behind the throws' source at ANT
* ----------------------------------------------------------------------------
* selftest_mc.sp     self-test decisions from a Thevenin source at ANT
* ----------------------------------------------------------------------------

.param freq   = 2.45e9
.param emf    = 2
.param tedge  = 2n
.param rser   = 39.5
.param rserrx = 38.3
.csparam rser_value   = {rser}
.csparam rserrx_value = {rserrx}

* ---- phase ----
* The deck is read twice. With throws = 1 it holds the throw paths for the
* .ac that sets the stand-in sources, with throws = 0 the stand-in sources
* for the transient. The decision path comes first in both, so that its
* mismatch draws stay the same across the reset.
.param throws = 1

* ---- stand-in sources, set by the .ac of the throw paths ----
.param tx_nominal_emf = 0  tx_nominal_phase = 0  tx_nominal_r = 50  tx_nominal_l = 1n  tx_nominal_c = 1p
.param tx_lossy_emf   = 0  tx_lossy_phase   = 0  tx_lossy_r   = 50  tx_lossy_l   = 1n  tx_lossy_c   = 1p
.param bt_nominal_emf = 0  bt_nominal_phase = 0  bt_nominal_r = 50  bt_nominal_l = 1n  bt_nominal_c = 1p
.param bt_lossy_emf   = 0  bt_lossy_phase   = 0  bt_lossy_r   = 50  bt_lossy_l   = 1n  bt_lossy_c   = 1p
.param rx_nominal_emf = 0  rx_nominal_phase = 0  rx_nominal_r = 50  rx_nominal_l = 1n  rx_nominal_c = 1p
.param rx_lossy_emf   = 0  rx_lossy_phase   = 0  rx_lossy_r   = 50  rx_lossy_l   = 1n  rx_lossy_c   = 1p

* ---- timing ----
* Each case slot is 200 ns: storing strobe at its start, tone from 50 ns to
* 80 ns, deciding strobe at 75 ns. The first store comes 1.5 us after the
* detectors turn on, as in the sequence. The pads change as a throw's second
* slot ends, and the next throw's first slot starts 300 ns later, because
* no throw has to settle here. With 1.35 us the detector differences moved
* by under 0.7 mV, which is the spread between runs of different steps.
.param tx_on     = 100n
.param tx_slot   = 1600n
.param pad_settle = 300n
.param bt_pad    = {tx_slot + 400n}
.param bt_slot   = {bt_pad + pad_settle}
.param rx_pad    = {bt_slot + 400n}
.param rx_slot   = {rx_pad + pad_settle}
.param tstop     = {rx_slot + 400n}
.csparam tstop_value = {tstop}
.csparam tx_nominal_start = {tx_slot}
.csparam tx_lossy_start   = {tx_slot + 200n}
.csparam bt_nominal_start = {bt_slot}
.csparam bt_lossy_start   = {bt_slot + 200n}
.csparam rx_nominal_start = {rx_slot}
.csparam rx_lossy_start   = {rx_slot + 200n}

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

* ---- test mode controls ----
* The detectors are on at the operating point of the .ac, so that the tap
* loads ANT as it does during a test, and turn on at tx_on in the transient.
vlna_en lna_en_s 0 0
vdet_en det_en_s 0 pwl(0 {vdd*throws} {tx_on} {vdd*throws} {tx_on+tedge} {vdd})
vps0    ps0_s    0 pwl(0 0 {tx_on} 0 {tx_on+tedge} {vdd} {bt_pad} {vdd} {bt_pad+tedge} 0)
vps1    ps1_s    0 pwl(0 0 {bt_pad+10n} 0 {bt_pad+10n+tedge} {vdd} {rx_pad} {vdd} {rx_pad+tedge} 0)
vps2    ps2_s    0 pwl(0 0 {rx_pad+10n} 0 {rx_pad+10n+tedge} {vdd})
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
xslot6 sl5      0   strobe_slot t0={rx_slot+200n}
rstrobe strobe_s strobe 100
ccmp    cmp vss 5f

* ---- tref side ----
* A 50 ohm source of the same available power as the port's, into the
* board's 50 ohm termination, during every tone.
vg_ref g_ref 0 pwl(0 0
+ {tx_slot+50n} 0 {tx_slot+51n} 1 {tx_slot+80n} 1 {tx_slot+81n} 0
+ {tx_slot+250n} 0 {tx_slot+251n} 1 {tx_slot+280n} 1 {tx_slot+281n} 0
+ {bt_slot+50n} 0 {bt_slot+51n} 1 {bt_slot+80n} 1 {bt_slot+81n} 0
+ {bt_slot+250n} 0 {bt_slot+251n} 1 {bt_slot+280n} 1 {bt_slot+281n} 0
+ {rx_slot+50n} 0 {rx_slot+51n} 1 {rx_slot+80n} 1 {rx_slot+81n} 0
+ {rx_slot+250n} 0 {rx_slot+251n} 1 {rx_slot+280n} 1 {rx_slot+281n} 0)
bref  e_ref 0 v = {emf} * v(g_ref) * sin(2*pi*{freq}*time)
rref  e_ref tref 50
rterm tref  vss  50

* ---- decision path ----
xbias lna_en det_en vdd vss vb vcas ibias                               bias_cgm
xst   ant tref ps0 ps1 ps2 det_en ibias strobe cmp vdd vddd vss         selftest
rant  ant vss 50

.if (throws == 1)

* ---- throw paths for the .ac ----
* The throws' ANT is a node of its own here, so that each path is taken as a
* two-port from its port pin to ANT. Test currents drive the pins, the
* throws' ANT and the detector side of ANT (rant and the tap).
vsel_tx sel_tx 0 0
vsel_bt sel_bt 0 0
vsel_rx sel_rx 0 0
btx_en  tx_en_s  0 v = v(vdd_s) * v(sel_tx)
btx_enb tx_enb_s 0 v = v(vdd_s) * (1 - v(sel_tx))
bbt_en  bt_en_s  0 v = v(vdd_s) * v(sel_bt)
bbt_enb bt_enb_s 0 v = v(vdd_s) * (1 - v(sel_bt))
brx_en  rx_en_s  0 v = v(vdd_s) * v(sel_rx)
brx_enb rx_enb_s 0 v = v(vdd_s) * (1 - v(sel_rx))
rtx_en  tx_en_s  tx_en  1k
rtx_enb tx_enb_s tx_enb 1k
rbt_en  bt_en_s  bt_en  1k
rbt_enb bt_enb_s bt_enb 1k
rrx_en  rx_en_s  rx_en  1k
rrx_enb rx_enb_s rx_enb 1k
rbyp    rx_en_s  byp    1k
rbypb   rx_enb_s bypb   1k

xsw ant_thr tx bt tx_en tx_enb bt_en bt_enb vdd vss                     sp3t
xrx ant_thr rxo rx_en rx_enb lna_en byp bypb vb vcas vdd vss            rx_chain

rport_tx tx  vss 50
rport_bt bt  vss 50
rport_rx rxo vss 50
itest_tx vss tx      dc 0 ac 0
itest_bt vss bt      dc 0 ac 0
itest_rx vss rxo     dc 0 ac 0
itest_thr vss ant_thr dc 0 ac 0
itest_ant vss ant    dc 0 ac 0

.save v(tx) v(bt) v(rxo) v(ant_thr) v(ant)

.else

* ---- stand-in for the throws at ANT ----
* Each case has its own source: the throw path's open-circuit voltage at
* ANT behind its source impedance, both from the .ac at 2.45 GHz. The
* impedance is a resistor in series with an inductor and a capacitor whose
* reactances add up to the path's at 2.45 GHz. The source is connected 70 ns
* before its slot and left 130 ns into it, and carries its tone from 50 ns
* to 80 ns. Outside its slot it is open, so ANT then sees rant and the tap.
.subckt throw_source ant vss t0=0 emf=0 phase=0 r=50 l=1n c=1p
vgate gate 0 pwl(0 0 {t0+50n} 0 {t0+51n} 1 {t0+80n} 1 {t0+81n} 0)
vconn conn 0 pwl(0 0 {t0-70n} 0 {t0-69n} 1 {t0+130n} 1 {t0+131n} 0)
btone tone vss v = {emf} * v(gate) * sin(2*pi*{freq}*time + {phase})
bconn tone mid i = v(tone, mid) / ({r} + 1e9 * (1 - v(conn)))
lsrc  mid inner {l}
csrc  inner ant {c}
.ends throw_source
xtx_nominal ant vss throw_source t0={tx_slot}      emf={emf*tx_nominal_emf} phase={tx_nominal_phase}
+ r={tx_nominal_r} l={tx_nominal_l} c={tx_nominal_c}
xtx_lossy   ant vss throw_source t0={tx_slot+200n} emf={emf*tx_lossy_emf}   phase={tx_lossy_phase}
+ r={tx_lossy_r}   l={tx_lossy_l}   c={tx_lossy_c}
xbt_nominal ant vss throw_source t0={bt_slot}      emf={emf*bt_nominal_emf} phase={bt_nominal_phase}
+ r={bt_nominal_r} l={bt_nominal_l} c={bt_nominal_c}
xbt_lossy   ant vss throw_source t0={bt_slot+200n} emf={emf*bt_lossy_emf}   phase={bt_lossy_phase}
+ r={bt_lossy_r}   l={bt_lossy_l}   c={bt_lossy_c}
xrx_nominal ant vss throw_source t0={rx_slot}      emf={emf*rx_nominal_emf} phase={rx_nominal_phase}
+ r={rx_nominal_r} l={rx_nominal_l} c={rx_nominal_c}
xrx_lossy   ant vss throw_source t0={rx_slot+200n} emf={emf*rx_lossy_emf}   phase={rx_lossy_phase}
+ r={rx_lossy_r}   l={rx_lossy_l}   c={rx_lossy_c}

.save v(ant) v(cmp) v(strobe) v(xst.peaka) v(xst.peakb) v(xst.xcmp.gp) v(xst.xcmp.gn)
+     v(xst.xcmp.prep) v(xst.xcmp.prem) v(xst.bias) v(ibias) v(tref)

.endif

* The verdicts need a few mV, not the 1e-4 that sign-off gives every deck.
* Trap, because gear at this tolerance damps the 2.45 GHz tone.
* chgtol must stay well below the few fC on the comparator's logic nodes, or
* trap crosses strobe edges in long steps, rings on a metastable StrongARM
* and can land the verdict latch in the wrong state. abstol is 1e-11,
* because at 1e-10 with this chgtol one sample stopped at a strobe edge.
* The first Newton pass of every operating point fails before gmin stepping
* finds it, so noopiter skips that pass. It saves about 5 s of the .ac
* phase and moves no printed figure.
.option reltol=1e-3 method=trap abstol=1e-11 chgtol=1e-15 vntol=1e-5 itl4=50 noopiter

.control

* ---- throw paths at 2.45 GHz ----
* One .ac drives 1 A into the port pin, with the other ports in 50 ohm and
* ANT open, the second 1 A into the throws' ANT and 1 A into the detector
* side of ANT. The two-port from the pin to ANT then gives the source at
* ANT for the tester's 50 ohm source (nominal) and for that source with the
* series defect (lossy): its open-circuit voltage for 1 V of emf and its
* source impedance. The level is the loss from the available power at the
* port to the power in the ANT load with the tap on it.
let omega = 2 * pi * 2.45e9
set ac_errors = 0
set levels = ( )
set throw_list  = ( tx bt rx )
set pin_list    = ( tx bt rxo )
set defect_list = ( rser_value rser_value rserrx_value )
set k = 1
foreach throw $throw_list
  set pin = $pin_list[$k]
  set defect = $defect_list[$k]
  alter vsel_{$throw} dc = 1
  alter rport_{$throw} = 1e12
  alter itest_{$throw} ac = 1
  ac lin 1 2.45g 2.45g
  set pin_plot = $curplot
  alter itest_{$throw} ac = 0
  alter itest_thr ac = 1
  alter itest_ant ac = 1
  ac lin 1 2.45g 2.45g
  alter itest_thr ac = 0
  alter itest_ant ac = 0
  alter rport_{$throw} = 50
  alter vsel_{$throw} dc = 0
  let z11 = {$pin_plot}.v($pin)
  let z21 = {$pin_plot}.v(ant_thr)
  let z12 = v($pin)
  let z22 = v(ant_thr)
  let zload = v(ant)
  let nominal_loss = 0
  let j = 0
  foreach level nominal lossy
    let zgen = 50 + j * $defect
    let zsrc = z22 - z12 * z21 / (z11 + zgen)
    let voc = z21 / (z11 + zgen)
    let vant = voc * zload / (zsrc + zload)
    let loss = -20 * log10(2 * mag(vant))
    let ant_dbm = 10 - loss
    let voc_mag = mag(voc)
    let voc_phase = ph(voc)
    let rsrc = real(zsrc)
    let xsrc = imag(zsrc)
    let inductive = xsrc gt 0
    let lsrc = inductive * (xsrc + 1 / (omega * 1e-6)) / omega + (1 - inductive) * 1e-12
    let csrc = 1 / (omega * (omega * lsrc - xsrc))
    set levels = ( $levels "$&loss" )
    echo "{$throw}_{$level}_loss_db = $&loss"
    echo "{$throw}_{$level}_ant_dbm = $&ant_dbm"
    echo "{$throw}_{$level}_zsrc_re_ohm = $&rsrc"
    echo "{$throw}_{$level}_zsrc_im_ohm = $&xsrc"
    alterparam {$throw}_{$level}_emf = $&voc_mag
    alterparam {$throw}_{$level}_phase = $&voc_phase
    alterparam {$throw}_{$level}_r = $&rsrc
    alterparam {$throw}_{$level}_l = $&lsrc
    alterparam {$throw}_{$level}_c = $&csrc
    if j eq 0
      let nominal_loss = loss
    end
    let j = j + 1
  end
  let extra = loss - nominal_loss
  echo "{$throw}_extra_loss_db = $&extra"
  if (extra lt 3.0) | (extra gt 3.3)
    echo "miss: the {$throw} lossy level is outside 3.0 dB to 3.3 dB below nominal"
    let count = $ac_errors + 1
    set ac_errors = "$&count"
  end
  let margin = 0.15 - abs(extra - 3.15)
  set margin_{$throw} = "$&margin"
  let next = $k + 1
  set k = "$&next"
end

* ---- decision path alone ----
* The step limit is 5 ns. The 1 ns that the throws' well diodes needed
* bought nothing here: the detector differences moved by under 0.3 mV.
alterparam throws = 0
reset
tran 1n $&tstop_value 0 5n
rusage time

* ---- each case: ANT level, detector difference and verdict ----
* The ANT amplitude comes from a Fourier sum over the 20 whole cycles that
* end 1 ns before the deciding strobe, in dB below the port's 1 V of
* available voltage. The stored difference is read at the end of the
* storing strobe, the decided one 0.5 ns before the deciding edge, and
* det_diff is their change.
let period = 1 / 2.45e9
let wsin = sin(2 * pi * 2.45e9 * time)
let wcos = cos(2 * pi * 2.45e9 * time)
let ant_s = v(ant) * wsin
let ant_c = v(ant) * wcos
let pair = v(xst.peaka) - v(xst.peakb)
let latch = v(xst.xcmp.gp) - v(xst.xcmp.gn)
set cases  = ( tx_nominal tx_lossy bt_nominal bt_lossy rx_nominal rx_lossy )
set expect = ( 1 0 1 0 1 0 )
let errors = $ac_errors
let diff_min = 1e3
let standin_max = 0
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
  let ant_loss = -20 * log10(ant_v)
  let standin = abs(ant_loss - $levels[$&k])
  let diff_mv = 1000 * (pair_decided - pair_stored)
  let stored_mv = 1000 * pair_stored
  let latch_mv = 1000 * latch_in
  let got = verdict gt 0.6
  let wrong = abs(got - $expect[$&k])
  echo "{$case}_ant_loss_db = $&ant_loss"
  echo "{$case}_det_diff_mv = $&diff_mv"
  echo "{$case}_stored_mv = $&stored_mv"
  echo "{$case}_latch_mv = $&latch_mv"
  if wrong > 0
    echo "miss: $case gives verdict $&got, expected $expect[$&k]"
  end
  let errors = errors + wrong
  let diff_min = min(diff_min, abs(diff_mv))
  let standin_max = max(standin_max, standin)
  let k = k + 1
end
echo "det_diff_min_mv = $&diff_min"

* ---- stand-in against the .ac ----
* The ANT level of each transient case must come within 0.25 dB of the level
* that the .ac gives for it. A small tone meets it within 0.01 dB at reltol
* 1e-4; the 10 dBm tone reads about 0.1 dB lower loss, from the detector's
* large-signal load on the tap and the step of reltol 1e-3.
echo "standin_error_db = $&standin_max"
if standin_max gt 0.25
  echo "miss: a transient ANT level is more than 0.25 dB from its .ac level"
  let errors = errors + 1
end
let margin_min = min(min($margin_tx, $margin_bt), $margin_rx)
echo "extra_loss_margin_db = $&margin_min"
echo "errors = $&errors"
.endc
.end
