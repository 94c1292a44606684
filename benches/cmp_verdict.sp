cmp_verdict: comparator verdicts at 0.15 dB of the RX detector slope
* ----------------------------------------------------------------------------
* cmp_verdict.sp     comparator verdicts and offset after the auto-zero
* ----------------------------------------------------------------------------

* ---- RX detector figures by corner ----
* From benches/rx_slope.sp at each corner on the drawn tap, pads and
* detector pair of commit 5607880 (make slope, run folders
* build/slope/spec/rx_slope/CORNER). The slope is taken between the two ANT
* levels around the RX threshold, and the common mode of peaka and peakb at
* the end of the storing strobe and at the deciding strobe, with the tone
* at the threshold.
*
*   corner    threshold   slope     common mode    common mode
*             dB          mV/dB     stored mV      decided mV
*   tt        10.99       9.42      525.6          573.4
*   ss_cold   11.02       11.56     562.4          618.4
*   ss_hot    11.17       6.11      518.4          547.1
*   ff_hot    10.89       8.46      511.5          551.9
.param slope_tt      = 9.42   store_tt      = 0.5256  decide_tt      = 0.5734
.param slope_ss_cold = 11.56  store_ss_cold = 0.5624  decide_ss_cold = 0.6184
.param slope_ss_hot  = 6.11   store_ss_hot  = 0.5184  decide_ss_hot  = 0.5471
.param slope_ff_hot  = 8.46   store_ff_hot  = 0.5115  decide_ff_hot  = 0.5519
.param share_db = 0.15
.csparam share_value = {share_db}

* ---- timing ----
* Slots of 200 ns as in the self-test: storing strobe at the start, the
* detectors' rise from 50 ns, deciding strobe at 75 ns. The first two slots
* take +d and -d. The next six search for the input at which the verdict
* flips, each moving the input by half the last step against its verdict.
.param tedge = 2n
.param first = 200n
.param slots = 8
.param tstop = {first + slots * 200n}
.csparam tstop_value = {tstop}
.csparam first_start = {first}
.param step0 = 1m

* ---- supplies ----
vground vss    0    0
vsupd   vddd_s 0    {vddd}
rsupd   vddd_s vddd 0.5
xdecap  vddd   vss  cap_cmim w=55e-6 l=55e-6 m=1

* ---- corner ----
* The corner is told by vdd, vddd and the temperature, which the four
* corners set apart.
bslope slope 0 v = {vdd} > 3.45 ? {slope_ff_hot} : ({vddd} > 1.14 ? {slope_tt}
+ : (temper > 20 ? {slope_ss_hot} : {slope_ss_cold}))
bstore cm_store 0 v = {vdd} > 3.45 ? {store_ff_hot} : ({vddd} > 1.14 ? {store_tt}
+ : (temper > 20 ? {store_ss_hot} : {store_ss_cold}))
bdecide cm_decide 0 v = {vdd} > 3.45 ? {decide_ff_hot} : ({vddd} > 1.14 ? {decide_tt}
+ : (temper > 20 ? {decide_ss_hot} : {decide_ss_cold}))
rslope  slope     0 1meg
rstore  cm_store  0 1meg
rdecide cm_decide 0 1meg

* ---- strobes ----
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
xslot1  strobe_s s1 strobe_slot t0={first}
xslot2  s1 s2 strobe_slot t0={first+200n}
xslot3  s2 s3 strobe_slot t0={first+400n}
xslot4  s3 s4 strobe_slot t0={first+600n}
xslot5  s4 s5 strobe_slot t0={first+800n}
xslot6  s5 s6 strobe_slot t0={first+1000n}
xslot7  s6 s7 strobe_slot t0={first+1200n}
xslot8  s7 0  strobe_slot t0={first+1400n}
rstrobe strobe_s strobe 100
ccmp    cmp vss 5f

* ---- detector outputs ----
* rise is 0 outside the tones and 1 from 60 ns to 80 ns of each slot, with
* 10 ns ramps. sign is +1 in the first slot, -1 in the second and 0 after.
vrise rise 0 pwl(0 0
+ {first+50n} 0 {first+60n} 1 {first+80n} 1 {first+90n} 0
+ {first+250n} 0 {first+260n} 1 {first+280n} 1 {first+290n} 0
+ {first+450n} 0 {first+460n} 1 {first+480n} 1 {first+490n} 0
+ {first+650n} 0 {first+660n} 1 {first+680n} 1 {first+690n} 0
+ {first+850n} 0 {first+860n} 1 {first+880n} 1 {first+890n} 0
+ {first+1050n} 0 {first+1060n} 1 {first+1080n} 1 {first+1090n} 0
+ {first+1250n} 0 {first+1260n} 1 {first+1280n} 1 {first+1290n} 0
+ {first+1450n} 0 {first+1460n} 1 {first+1480n} 1 {first+1490n} 0)
vsign sign 0 pwl(0 1 {first+190n} 1 {first+200n} -1 {first+390n} -1 {first+400n} 0)

* ---- search ----
* search holds the input difference of the search slots. From 150 ns to
* 160 ns of each search slot it moves by the slot's step, down after a
* high verdict and up after a low one. The steps halve from step0.
vpace pace 0 pwl(0 0
+ {first+550n} 0 {first+551n} 1 {first+559n} 1 {first+560n} 0
+ {first+750n} 0 {first+751n} 0.5 {first+759n} 0.5 {first+760n} 0
+ {first+950n} 0 {first+951n} 0.25 {first+959n} 0.25 {first+960n} 0
+ {first+1150n} 0 {first+1151n} 0.125 {first+1159n} 0.125 {first+1160n} 0
+ {first+1350n} 0 {first+1351n} 0.0625 {first+1359n} 0.0625 {first+1360n} 0
+ {first+1550n} 0 {first+1551n} 0.03125 {first+1559n} 0.03125 {first+1560n} 0)
* A current of step / 9 ns into 1 pF flows into search during each window,
* and twice that current is steered out of it by switches while the
* verdict is high. The switches read the verdict, because a B source that
* read it stopped the operating point at ff_hot, where one Newton iterate
* put the verdict at infinity.
bup   0    search i = 1e-12 * {step0} / 9e-9 * v(pace)
bdown sink 0      i = 2e-12 * {step0} / 9e-9 * v(pace)
sdown search sink cmp 0 steer
sdump 0      sink vddd cmp steer
.model steer sw vt={vddd/2} vh=0 ron=10 roff=1e12
csearch search 0 1p
rsearch search 0 1e12
rsink   sink   0 1e9

* ---- detector outputs as the comparator sees them ----
* Each peak detector's output is its follower's source, about 6.8 kOhm at
* the 5 uA bleed in weak inversion, with the 0.4 pF hold capacitor and the
* wire to the comparator on it, so the StrongARM's kickback reaches a node
* of the self-test's impedance rather than an ideal source.
bpeaka peaka_emf 0 v = v(cm_store) + v(rise) * (v(cm_decide) - v(cm_store)
+ + 0.5 * (v(sign) * {share_db} * v(slope) * 1e-3 + v(search)))
bpeakb peakb_emf 0 v = v(cm_store) + v(rise) * (v(cm_decide) - v(cm_store)
+ - 0.5 * (v(sign) * {share_db} * v(slope) * 1e-3 + v(search)))
rfollow_a peaka_emf peaka 6.8k
rfollow_b peakb_emf peakb 6.8k
chold_a   peaka     vss   0.4p
chold_b   peakb     vss   0.4p
cwire_a   peaka     vss   10f
cwire_b   peakb     vss   10f

* ---- comparator, as in the self-test ----
xcmp  peaka peakb strobe cmp vddd vss cmp_sa

.save v(cmp) v(search) v(slope) v(peaka) v(peakb) v(xcmp.gp) v(xcmp.gn)

* Tolerances as in selftest_mc, whose comparator this is, but gear, because
* trap stopped one ss_hot sample on a deciding edge with the search near its
* flip point ("timestep too small" on vddd), and no tone runs here. KLU,
* because the sparse solver spent six times as long factoring the
* extracted netlist.
.option klu reltol=1e-3 method=gear abstol=1e-11 chgtol=1e-15 vntol=1e-5 itl4=50

.control
tran 1n $&tstop_value 0 5n
rusage time

* ---- verdicts at +d and -d ----
* Each verdict is read 190 ns into its slot. q high is a pass, so +d
* must give 1 and -d must give 0.
meas tran slope_used find v(slope) at=10n
let d_mv = share_value * slope_used
let t_plus = first_start + 190e-9
let t_minus = first_start + 390e-9
meas tran q_plus find v(cmp) at=$&t_plus
meas tran q_minus find v(cmp) at=$&t_minus
let wrong = (q_plus lt 0.6) + (q_minus gt 0.6)
if q_plus lt 0.6
  echo "miss: +$&d_mv mV gives a low verdict"
end
if q_minus gt 0.6
  echo "miss: -$&d_mv mV gives a high verdict"
end

* ---- offset after the auto-zero ----
* The input at which the verdict flips, after the six search steps,
* within 31 uV. A search that reaches either end of its range (+-2 mV)
* counts as a wrong decision.
let t_end = first_start + 1590e-9
meas tran search_end find v(search) at=$&t_end
let offset_mv = 1000 * search_end
if abs(offset_mv) gt 1.95
  echo "miss: the offset search ended at the edge of its range"
  let wrong = wrong + 1
end
echo "slope_mv_per_db = $&slope_used"
echo "input_mv = $&d_mv"
echo "offset_mv = $&offset_mv"
echo "wrong_decisions = $&wrong"
.endc
.end
