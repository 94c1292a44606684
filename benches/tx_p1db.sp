TX throw compression at 2.45 GHz
* ----------------------------------------------------------------------------
* tx_p1db.sp        TX mode compression and device stress
* ----------------------------------------------------------------------------

.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/sp3t.spice
.include $ROOT/spice/rx_chain.spice
.include $ROOT/spice/selftest.spice

* ---- power steps ---------------------------------------------------------------
* Eight steps of 200 cycles in one transient. Each step ramps from the
* previous amplitude over its first 10 cycles. The source amplitude is twice
* the available voltage, 2 * sqrt(2 * 50 * P).
.param frequency = 2.45e9
.param period    = {1 / frequency}
.param dwell     = {200 * period}
.param ramp      = {10 * period}
.param a10 = {2 * sqrt(100 * 10**((10 - 30) / 10))}
.param a13 = {2 * sqrt(100 * 10**((13 - 30) / 10))}
.param a16 = {2 * sqrt(100 * 10**((16 - 30) / 10))}
.param a19 = {2 * sqrt(100 * 10**((19 - 30) / 10))}
.param a22 = {2 * sqrt(100 * 10**((22 - 30) / 10))}
.param a25 = {2 * sqrt(100 * 10**((25 - 30) / 10))}
.param a28 = {2 * sqrt(100 * 10**((28 - 30) / 10))}
.param a31 = {2 * sqrt(100 * 10**((31 - 30) / 10))}

* ---- supplies ----------------------------------------------------------------
Vground         vss         0    0
Vsupply         vdd_source  0    {vdd}
Rsupply         vdd_source  vdd  0.2
Vsupply_digital vddd_source 0    {vddd}
Rsupply_digital vddd_source vddd 0.5

* ---- TX mode controls ----------------------------------------------------------
* The DUT is everything that loads ANT and the TX path. The decoder, level
* shifters and sequencer are left out because the whole circuit costs about
* 4 ms an iteration and would not fit the run time. Each control is set at
* its TX mode level behind 1 kOhm, which stands for the output stage of the
* decoder (or of the sequencer, for the idle strobe). tx_sp and frontend
* cover the path through the decoder.
Vtx_en   tx_en_source   0 {vdd}
Vtx_enb  tx_enb_source  0 0
Vbt_en   bt_en_source   0 0
Vbt_enb  bt_enb_source  0 {vdd}
Vrx_en   rx_en_source   0 0
Vrx_enb  rx_enb_source  0 {vdd}
Vlna_en  lna_en_source  0 0
Vbyp     byp_source     0 0
Vbypb    bypb_source    0 {vdd}
Vdet_en  det_en_source  0 0
Vps0     ps0_source     0 0
Vps1     ps1_source     0 0
Vps2     ps2_source     0 0
Vstrobe  strobe_source  0 0
Rtx_en   tx_en_source   tx_en   1k
Rtx_enb  tx_enb_source  tx_enb  1k
Rbt_en   bt_en_source   bt_en   1k
Rbt_enb  bt_enb_source  bt_enb  1k
Rrx_en   rx_en_source   rx_en   1k
Rrx_enb  rx_enb_source  rx_enb  1k
Rlna_en  lna_en_source  lna_en  1k
Rbyp     byp_source     byp     1k
Rbypb    bypb_source    bypb    1k
Rdet_en  det_en_source  det_en  1k
Rps0     ps0_source     ps0     1k
Rps1     ps1_source     ps1     1k
Rps2     ps2_source     ps2     1k
Rstrobe  strobe_source  strobe  1k

* ---- tester tone ---------------------------------------------------------------
Venvelope envelope 0 pwl(0 0
+ {ramp}           {a10} {dwell}             {a10}
+ {dwell+ramp}     {a13} {2*dwell}           {a13}
+ {2*dwell+ramp}   {a16} {3*dwell}           {a16}
+ {3*dwell+ramp}   {a19} {4*dwell}           {a19}
+ {4*dwell+ramp}   {a22} {5*dwell}           {a22}
+ {5*dwell+ramp}   {a25} {6*dwell}           {a25}
+ {6*dwell+ramp}   {a28} {7*dwell}           {a28}
+ {7*dwell+ramp}   {a31} {8*dwell}           {a31})
Bsource source 0 v = v(envelope) * sin(2 * pi * frequency * time)
Rsource source tx 50

* ---- DUT -----------------------------------------------------------------------
xsw   ant tx bt tx_en tx_enb bt_en bt_enb vdd vss                       sp3t
xrx   ant rxo rx_en rx_enb lna_en byp bypb vb vcas vdd vss              rx_chain
xbias lna_en det_en vdd vss vb vcas ibias                               bias_cgm
xst   ant tref ps0 ps1 ps2 det_en ibias strobe cmp vdd vddd vss       selftest

* ---- loads ---------------------------------------------------------------------
* Ccmp is the sequencer's input, Rtref the load board's termination.
Rant  ant vss 50
Rtref tref vss 50
Rbt   bt  vss 50
Rrxo  rxo vss 50
Ccmp  cmp vss 5f

* Trap at 24 points a cycle reads the small-signal gain 0.07 dB below tx_sp
* at tt. Gear at 32 points gives the same figures within 0.03 dB and 0.015 V
* there, for 16 % more CPU. KLU gives the figures of the sparse solver to
* five digits at tt and ss_cold in 45 % to 65 % of its CPU.
.option reltol=1e-3 method=trap klu

.control
set throw = xsw
set rxthrow = xrx.xthrow

* ---- device terminals ----------------------------------------------------------
* Each device is listed by gate, drain and source, in three parallel lists.
set gates   = ( xtx.gate_series1 xtx.gate_series2 xtx.gate_series3 xtx.gate_shunt1 xtx.gate_shunt2 xtx.gate_shunt3
+               xbt.gate_series1 xbt.gate_series2 xbt.gate_series3 xbt.gate_shunt1 xbt.gate_shunt2 xbt.gate_shunt3 )
set drains  = ( xtx.arm_ant xtx.arm_mid1 xtx.arm_mid2 xtx.shunt_top xtx.shunt_mid1 xtx.shunt_mid2
+               xbt.arm_ant xbt.arm_mid1 xbt.arm_mid2 xbt.shunt_top xbt.shunt_mid1 xbt.shunt_mid2 )
set sources = ( xtx.arm_mid1 xtx.arm_mid2 xtx.arm_rf xtx.shunt_mid1 xtx.shunt_mid2 xtx.shunt_bottom
+               xbt.arm_mid1 xbt.arm_mid2 xbt.arm_rf xbt.shunt_mid1 xbt.shunt_mid2 xbt.shunt_bottom )
set rxgates   = ( gs1 gs2 gs3 gh1 gh2 gh3 )
set rxdrains  = ( a n1 n2 t h1 h2 )
set rxsources = ( n1 n2 r h1 h2 b )

* Detector follower, its gate reset and the reset's drive, supply switch and
* hold reset, then the tap and pad select switches and the dummy at A.
set detgates   = ( xst.xdet.gatea   xst.xdet.rstga xst.xdet.enba  xst.xdet.enba    xst.xdet.rstga
+                  xst.xdet.gateb   xst.xdet.rstgb xst.xdet.enbb  xst.xdet.enbb    xst.xdet.rstgb
+                  det_en           ps0            ps1            ps2              vss )
set detdrains  = ( xst.xdet.supplya xst.xdet.gatea vdd            xst.xdet.supplya xst.peaka
+                  xst.xdet.supplyb xst.xdet.gateb vdd            xst.xdet.supplyb xst.peakb
+                  xst.xpads.a_mid  xst.xpads.tx_mid xst.xpads.bt_mid xst.xpads.rx_mid xst.bias )
set detsources = ( xst.peaka        vss            xst.xdet.rstga vdd              vss
+                  xst.peakb        vss            xst.xdet.rstgb vdd              vss
+                  xst.outa         xst.outb       xst.outb       xst.outb         xst.outa )

save v(ant) v(tx) v(vss) v(vdd) v(vddd)
foreach node $gates $drains $sources
  save v({$throw}.$node)
end
foreach node $rxgates $rxdrains $rxsources
  save v({$rxthrow}.$node)
end
foreach node $detgates $detdrains $detsources
  save v($node)
end

* ---- transient -----------------------------------------------------------------
let period = 1 / 2.45e9
let points = 24
let step = period / points
let stop = 1600 * period
tran $&step $&stop 0 $&step
rusage time
rusage totiter
linearize
set base = $curplot

* ---- step waveforms and stress -------------------------------------------------
* A step's window holds its last 190 cycles, after the ramp.
let index = 0
foreach dbm 10 13 16 19 22 25 28 31
  let first = (index * 200 + 10) * points
  let last = (index * 200 + 200) * points
  set first = $&first
  set last = $&last

  if ($dbm = 19) | ($dbm = 22)
    let vgs_max = 0
    let vgd_max = 0
    let swing_max = 0
    let k = 1
    foreach gate $gates
      set drain = $drains[$&k]
      set source = $sources[$&k]
      let vgs = v({$throw}.$gate) - v({$throw}.$source)
      let vgd = v({$throw}.$gate) - v({$throw}.$drain)
      let vgs_max = max(vgs_max, vecmax(abs(vgs[$first,$last])))
      let vgd_max = max(vgd_max, vecmax(abs(vgd[$first,$last])))
      let swing_max = max(swing_max, vecmax(abs(vgs[$first,$last] - vgs[0])))
      let swing_max = max(swing_max, vecmax(abs(vgd[$first,$last] - vgd[0])))
      let k = k + 1
    end
    echo "sw_vgs_max_{$dbm}dbm = $&vgs_max"
    echo "sw_vgd_max_{$dbm}dbm = $&vgd_max"
    echo "sw_swing_max_{$dbm}dbm = $&swing_max"

    let rx_max = 0
    let rx_swing_max = 0
    let k = 1
    foreach gate $rxgates
      set drain = $rxdrains[$&k]
      set source = $rxsources[$&k]
      let vgs = v({$rxthrow}.$gate) - v({$rxthrow}.$source)
      let vgd = v({$rxthrow}.$gate) - v({$rxthrow}.$drain)
      let rx_max = max(rx_max, max(vecmax(abs(vgs[$first,$last])), vecmax(abs(vgd[$first,$last]))))
      let rx_swing_max = max(rx_swing_max, vecmax(abs(vgs[$first,$last] - vgs[0])))
      let rx_swing_max = max(rx_swing_max, vecmax(abs(vgd[$first,$last] - vgd[0])))
      let k = k + 1
    end
    echo "rxsw_vg_max_{$dbm}dbm = $&rx_max"
    echo "rxsw_swing_max_{$dbm}dbm = $&rx_swing_max"

    let vin_a = v(xst.outa)
    let vin_b = v(xst.outb)
    let vin_max = max(vecmax(abs(vin_a[$first,$last])), vecmax(abs(vin_b[$first,$last])))
    let det_max = 0
    let k = 1
    foreach gate $detgates
      set drain = $detdrains[$&k]
      set source = $detsources[$&k]
      let vgs = v($gate) - v($source)
      let vgd = v($gate) - v($drain)
      let det_max = max(det_max, max(vecmax(abs(vgs[$first,$last])), vecmax(abs(vgd[$first,$last]))))
      let k = k + 1
    end
    let cmp_a = v(xst.peaka)
    let cmp_b = v(xst.peakb)
    let cmp_max = max(vecmax(cmp_a[$first,$last]), vecmax(cmp_b[$first,$last]))
    let vddd_level = vecmin(v(vddd)[$first,$last])
    let cmp_margin = vddd_level + 0.1 - cmp_max
    let det_margin = 3.6 - det_max
    echo "det_vin_max_{$dbm}dbm = $&vin_max"
    echo "det_stress_max_{$dbm}dbm = $&det_max"
    echo "cmp_in_max_{$dbm}dbm = $&cmp_max"
    echo "cmp_in_margin_{$dbm}dbm_v = $&cmp_margin"
    echo "det_stress_margin_{$dbm}dbm_v = $&det_margin"
  end

  setplot new
  let time_step = {$base}.time[$first,$last]
  let ant_step = {$base}.v(ant)[$first,$last]
  setscale time_step
  wrdata p1db_{$dbm}dBm.dat ant_step
  setplot $base
  let index = index + 1
end
.endc

.end
