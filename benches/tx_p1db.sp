TX throw compression at 2.45 GHz
* ----------------------------------------------------------------------------
* tx_p1db.sp        TX mode compression and device stress
* ----------------------------------------------------------------------------

.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/sp3t.spice
.include $ROOT/spice/rx_chain.spice
.include $ROOT/spice/selftest.spice
.include $ROOT/spice/seq.spice
.include $ROOT/spice/nitid_core.spice
.include $ROOT/spice/nitid_throw.spice

* ---- power steps ---------------------------------------------------------------
* Eight steps of 200 cycles in one transient, because the sequencer's
* co-simulation can't be restarted for a second analysis. Each step ramps
* from the previous amplitude over its first 10 cycles. The source amplitude
* is twice the available voltage, 2 * sqrt(2 * 50 * P).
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
Vsupply         vdd_source  0    {vdd}
Rsupply         vdd_source  vdd  0.2
Vsupply_digital vddd_source 0    {vddd}
Rsupply_digital vddd_source vddd 0.5

* ---- mode pins at TX (001) -----------------------------------------------------
Vm2  m2_source 0 0
Vm1  m1_source 0 0
Vm0  m0_source 0 {vdd}
Rm2  m2_source m2 100
Rm1  m1_source m1 100
Rm0  m0_source m0 100

* ---- self-test pins idle -------------------------------------------------------
Vtest  test_source  0 0
Vclock clock_source 0 0
Vreset reset_source 0 pwl(0 0 50n 0 52n {vddd})
Rtest  test_source  test  100
Rclock clock_source clk   100
Rreset reset_source rst_n 100
Rsdo   sdo 0 1meg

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

* ---- whole circuit and loads ---------------------------------------------------
Xdut ant tx bt rxo vdd 0 vddd m2 m1 m0 test clk rst_n sdo nitid_throw
Rant ant 0 50
Rbt  bt  0 50
Rrxo rxo 0 50

* The kit's isolbox diodes stall the timestep on the on arm's well at the
* 28 dBm ramp. Trapezoidal integration at reltol=1e-3 takes the throw alone
* through every step, so this deck alone runs with it.
.option reltol=1e-3 method=trap

.control
set throw = xdut.xcore.xsw
set rxthrow = xdut.xcore.xrx.xthrow
set st = xdut.xcore.xst

* ---- device terminals ----------------------------------------------------------
* Each switch device is listed by gate, drain and source, in three parallel lists.
set gates   = ( xtx.gate_series1 xtx.gate_series2 xtx.gate_series3 xtx.gate_shunt1 xtx.gate_shunt2 xtx.gate_shunt3
+               xbt.gate_series1 xbt.gate_series2 xbt.gate_series3 xbt.gate_shunt1 xbt.gate_shunt2 xbt.gate_shunt3 )
set drains  = ( xtx.arm_ant xtx.arm_mid1 xtx.arm_mid2 xtx.shunt_top xtx.shunt_mid1 xtx.shunt_mid2
+               xbt.arm_ant xbt.arm_mid1 xbt.arm_mid2 xbt.shunt_top xbt.shunt_mid1 xbt.shunt_mid2 )
set sources = ( xtx.arm_mid1 xtx.arm_mid2 xtx.arm_rf xtx.shunt_mid1 xtx.shunt_mid2 xtx.shunt_bottom
+               xbt.arm_mid1 xbt.arm_mid2 xbt.arm_rf xbt.shunt_mid1 xbt.shunt_mid2 xbt.shunt_bottom )
set rxgates   = ( gs1 gs2 gs3 gh1 gh2 gh3 )
set rxdrains  = ( a n1 n2 t h1 h2 )
set rxsources = ( n1 n2 r h1 h2 b )

save v(ant) v(tx)
foreach node $gates $drains $sources
  save v({$throw}.$node)
end
foreach node $rxgates $rxdrains $rxsources
  save v({$rxthrow}.$node)
end
save v({$st}.outa) v({$st}.outb) v({$st}.peaka) v({$st}.peakb)
+    v({$st}.xdeta.gate) v({$st}.xdeta.supply) v({$st}.xdetb.gate) v({$st}.xdetb.supply)

* ---- transient -----------------------------------------------------------------
let period = 1 / 2.45e9
let step = period / 32
let stop = 1600 * period
tran $&step $&stop 0 $&step
rusage time
rusage totalcputime
rusage totiter
linearize
set base = $curplot

* ---- step waveforms and stress -------------------------------------------------
* A step's window holds its last 190 cycles, after the ramp.
let index = 0
foreach dbm 10 13 16 19 22 25 28 31
  let first = (index * 200 + 10) * 32
  let last = (index * 200 + 200) * 32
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

    let det_max = 0
    foreach det a b
      let vin = v({$st}.out{$det})
      let vgs = v({$st}.xdet{$det}.gate) - v({$st}.peak{$det})
      let vgd = v({$st}.xdet{$det}.gate) - v({$st}.xdet{$det}.supply)
      let det_max = max(det_max, vecmax(abs(vin[$first,$last])))
      let det_max = max(det_max, vecmax(abs(vgs[$first,$last])))
      let det_max = max(det_max, vecmax(abs(vgd[$first,$last])))
    end
    let cmp_a = v({$st}.peaka)
    let cmp_b = v({$st}.peakb)
    let cmp_max = max(vecmax(abs(cmp_a[$first,$last])), vecmax(abs(cmp_b[$first,$last])))
    echo "det_vin_max_{$dbm}dbm = $&det_max"
    echo "cmp_in_max_{$dbm}dbm = $&cmp_max"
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
