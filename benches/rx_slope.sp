rx_slope: detector difference against the ANT level at the RX step
* ----------------------------------------------------------------------------
* rx_slope.sp        RX detector slope and threshold
* ----------------------------------------------------------------------------

.param freq  = 2.45e9
.param tedge = 2n
.param det_on = 100n
.param first = 1600n

* ---- levels ----
* Seven ANT levels, in dB below the port's 1 V of available voltage, from
* the nominal RX loss across the RX threshold.
.param level1 = 9.8
.param level2 = 10.2
.param level3 = 10.6
.param level4 = 11.0
.param level5 = 11.4
.param level6 = 11.8
.param level7 = 12.2
.param tstop = {first + 7 * 200n}
.csparam tstop_value = {tstop}
.csparam first_start = {first}

.include $ROOT/spice/selftest.spice

* ---- supplies ----
vground vss    0    0
vsup    vdd_s  0    {vdd}
rsup    vdd_s  vdd  0.2
vsupd   vddd_s 0    {vddd}
rsupd   vddd_s vddd 0.5

* ---- RX step of the self-test ----
vlna_en lna_en 0 0
vdet_en det_en_s 0 pwl(0 0 {det_on} 0 {det_on+tedge} {vdd})
vps2    ps2_s    0 pwl(0 0 {det_on} 0 {det_on+tedge} {vdd})
rdet_en det_en_s det_en 1k
rps2    ps2_s    ps2    1k
rps0    ps0      vss    1k
rps1    ps1      vss    1k

* ---- strobes ----
* Storing strobe at the start of each 200 ns slot, deciding strobe 75 ns
* later, 2 ns edges in 0.25 ns pieces as in selftest_mc.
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
xslot1 strobe_s sl1 strobe_slot t0={first}
xslot2 sl1      sl2 strobe_slot t0={first+200n}
xslot3 sl2      sl3 strobe_slot t0={first+400n}
xslot4 sl3      sl4 strobe_slot t0={first+600n}
xslot5 sl4      sl5 strobe_slot t0={first+800n}
xslot6 sl5      sl6 strobe_slot t0={first+1000n}
xslot7 sl6      0   strobe_slot t0={first+1200n}
rstrobe strobe_s strobe 100
ccmp    cmp vss 5f

* ---- tones ----
* ANT is driven from 50 ohm with the emf that puts each level on ANT, and
* tref from 50 ohm at the port's available power into its 50 ohm
* termination. Both tones run from 50 ns to 80 ns of every slot. The level
* is read back from ANT, so the source impedance does not enter the slope.
.subckt tone_gate g t0=0
vgate g 0 pwl(0 0 {t0+50n} 0 {t0+51n} 1 {t0+80n} 1 {t0+81n} 0)
.ends tone_gate
xg1 g1 tone_gate t0={first}
xg2 g2 tone_gate t0={first+200n}
xg3 g3 tone_gate t0={first+400n}
xg4 g4 tone_gate t0={first+600n}
xg5 g5 tone_gate t0={first+800n}
xg6 g6 tone_gate t0={first+1000n}
xg7 g7 tone_gate t0={first+1200n}
bant e_ant 0 v = 2 * sin(2*pi*{freq}*time) * (v(g1) * pow(10, -{level1}/20)
+ + v(g2) * pow(10, -{level2}/20) + v(g3) * pow(10, -{level3}/20)
+ + v(g4) * pow(10, -{level4}/20) + v(g5) * pow(10, -{level5}/20)
+ + v(g6) * pow(10, -{level6}/20) + v(g7) * pow(10, -{level7}/20))
rsrc e_ant ant 50
rant ant   vss 50
bref e_ref 0 v = 2 * sin(2*pi*{freq}*time)
+ * (v(g1) + v(g2) + v(g3) + v(g4) + v(g5) + v(g6) + v(g7))
rref  e_ref tref 50
rterm tref  vss  50

* ---- decision path ----
xbias lna_en det_en vdd vss vb vcas ibias                               bias_cgm
xst   ant tref ps0 ps1 ps2 det_en ibias strobe cmp vdd vddd vss         selftest

.save v(ant) v(cmp) v(xst.peaka) v(xst.peakb)

* Tolerances as in selftest_mc.
.option reltol=1e-3 method=trap abstol=1e-11 chgtol=1e-15 vntol=1e-5 itl4=50

.control
tran 1n $&tstop_value 0 5n
rusage time

* ---- each level: ANT level, detector difference, common mode ----
* ANT amplitude from a Fourier sum over the 20 cycles that end 1 ns before
* the deciding strobe. The difference is the change of peaka - peakb from
* the end of the storing strobe to 0.5 ns before the deciding edge.
let period = 1 / 2.45e9
let wsin = sin(2 * pi * 2.45e9 * time)
let wcos = cos(2 * pi * 2.45e9 * time)
let ant_s = v(ant) * wsin
let ant_c = v(ant) * wcos
let pair = v(xst.peaka) - v(xst.peakb)
let mean = (v(xst.peaka) + v(xst.peakb)) / 2
let loss = vector(7)
let diff = vector(7)
let cm_store = vector(7)
let cm_decide = vector(7)
let k = 0
while k < 7
  let start = first_start + k * 200e-9
  let stored = start + 38e-9
  let decide = start + 75e-9
  let t2 = decide - 1e-9
  let t1 = t2 - 20 * period
  let t3 = decide - 0.5e-9
  meas tran is_ant integ ant_s from=$&t1 to=$&t2
  meas tran ic_ant integ ant_c from=$&t1 to=$&t2
  meas tran pair_stored find pair at=$&stored
  meas tran pair_decided find pair at=$&t3
  meas tran mean_stored find mean at=$&stored
  meas tran mean_decided find mean at=$&t3
  let ant_v = 2 * sqrt(is_ant^2 + ic_ant^2) / (t2 - t1)
  let level_loss = -20 * log10(ant_v)
  let level_diff = 1000 * (pair_decided - pair_stored)
  let level_store = 1000 * mean_stored
  let level_decide = 1000 * mean_decided
  let loss[k] = level_loss
  let diff[k] = level_diff
  let cm_store[k] = level_store
  let cm_decide[k] = level_decide
  let n = k + 1
  echo "level{$&n}_loss_db = $&level_loss"
  echo "level{$&n}_det_diff_mv = $&level_diff"
  echo "level{$&n}_cm_store_mv = $&level_store"
  echo "level{$&n}_cm_decide_mv = $&level_decide"
  let k = k + 1
end

* ---- threshold and slope ----
* The threshold is where the difference crosses zero, by straight line
* between the two levels around it, and the slope is theirs. The nominal
* slope is that of the first two levels.
let found = 0
let k = 0
while k < 6
  let n = k + 1
  if (found eq 0) & (diff[k] ge 0) & (diff[n] lt 0)
    let slope = (diff[k] - diff[n]) / (loss[n] - loss[k])
    let threshold = loss[k] + diff[k] / slope
    let cm = cm_decide[k] + (cm_decide[n] - cm_decide[k]) * (threshold - loss[k]) / (loss[n] - loss[k])
    let found = 1
  end
  let k = k + 1
end
if found eq 0
  echo "miss: the detector difference does not cross zero between the levels"
  let slope = 0
  let threshold = 0
  let cm = 0
end
let nominal_slope = (diff[0] - diff[1]) / (loss[1] - loss[0])
echo "rx_threshold_db = $&threshold"
echo "rx_slope_mv_per_db = $&slope"
echo "rx_nominal_slope_mv_per_db = $&nominal_slope"
echo "rx_cm_mv = $&cm"
.endc
.end
