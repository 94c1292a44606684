TX throw compression at 2.45 GHz
* ----------------------------------------------------------------------------
* tx_p1db.sp        TX throw compression and switch stress
* ----------------------------------------------------------------------------

.include $ROOT/spice/sp3t.spice

.param frequency = 2.45e9
.param amplitude = 1

* ---- supplies ----------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vss    vss    0 0

* ---- TX mode controls ----------------------------------------------------------
Vtx_en  tx_en  0 {vdd}
Vtx_enb tx_enb 0 0
Vbt_en  bt_en  0 0
Vbt_enb bt_enb 0 {vdd}

* ---- source, switch and loads --------------------------------------------------
Vsource source 0 dc 0 sin(0 {amplitude} {frequency})
Rsource source tx 50
Xdut ant tx bt tx_en tx_enb bt_en bt_enb vdd vss sp3t
Rant    ant vss 50
Rbt     bt  vss 50
Crx_off ant vss 150f

.control
save v(ant) v(tx) v(xdut.xbt.arm_ant) v(xdut.xbt.arm_mid1) v(xdut.xbt.arm_mid2) v(xdut.xbt.arm_rf)
+ v(xdut.xbt.gate_series1) v(xdut.xbt.gate_series2) v(xdut.xbt.gate_series3) v(xdut.xbt.gate_shunt1)
+ v(xdut.xbt.gate_shunt2) v(xdut.xbt.gate_shunt3) v(xdut.xbt.shunt_bottom) v(xdut.xbt.shunt_mid1)
+ v(xdut.xbt.shunt_mid2) v(xdut.xbt.shunt_top) v(xdut.xtx.arm_ant) v(xdut.xtx.arm_mid1)
+ v(xdut.xtx.arm_mid2) v(xdut.xtx.arm_rf) v(xdut.xtx.gate_series1) v(xdut.xtx.gate_series2)
+ v(xdut.xtx.gate_series3) v(xdut.xtx.gate_shunt1) v(xdut.xtx.gate_shunt2) v(xdut.xtx.gate_shunt3)
+ v(xdut.xtx.shunt_bottom) v(xdut.xtx.shunt_mid1) v(xdut.xtx.shunt_mid2) v(xdut.xtx.shunt_top)
let period = 1 / 2.45e9
let step = period / 64
let stop = 200 * period

* ---- power steps ---------------------------------------------------------------
* The source amplitude is twice the available voltage, 2 * sqrt(2 * 50 * P).
foreach dbm 10 13 16 19 22 25 28 31
  let volts = 2 * sqrt(100 * 10^(($dbm - 30) / 10))
  alterparam amplitude = $&volts
  reset
  tran $&step $&stop 0 $&step

  if ($dbm = 19) | ($dbm = 22)
    let vgs_max = 0
    let vgd_max = 0
    let stress = vecmax(abs(v(xdut.xtx.gate_series1) - v(xdut.xtx.arm_mid1)))
    if stress > vgs_max
      let vgs_max = stress
    end
    let stress = vecmax(abs(v(xdut.xtx.gate_series1) - v(xdut.xtx.arm_ant)))
    if stress > vgd_max
      let vgd_max = stress
    end
    let stress = vecmax(abs(v(xdut.xtx.gate_series2) - v(xdut.xtx.arm_mid2)))
    if stress > vgs_max
      let vgs_max = stress
    end
    let stress = vecmax(abs(v(xdut.xtx.gate_series2) - v(xdut.xtx.arm_mid1)))
    if stress > vgd_max
      let vgd_max = stress
    end
    let stress = vecmax(abs(v(xdut.xtx.gate_series3) - v(xdut.xtx.arm_rf)))
    if stress > vgs_max
      let vgs_max = stress
    end
    let stress = vecmax(abs(v(xdut.xtx.gate_series3) - v(xdut.xtx.arm_mid2)))
    if stress > vgd_max
      let vgd_max = stress
    end
    let stress = vecmax(abs(v(xdut.xtx.gate_shunt1) - v(xdut.xtx.shunt_mid1)))
    if stress > vgs_max
      let vgs_max = stress
    end
    let stress = vecmax(abs(v(xdut.xtx.gate_shunt1) - v(xdut.xtx.shunt_top)))
    if stress > vgd_max
      let vgd_max = stress
    end
    let stress = vecmax(abs(v(xdut.xtx.gate_shunt2) - v(xdut.xtx.shunt_mid2)))
    if stress > vgs_max
      let vgs_max = stress
    end
    let stress = vecmax(abs(v(xdut.xtx.gate_shunt2) - v(xdut.xtx.shunt_mid1)))
    if stress > vgd_max
      let vgd_max = stress
    end
    let stress = vecmax(abs(v(xdut.xtx.gate_shunt3) - v(xdut.xtx.shunt_bottom)))
    if stress > vgs_max
      let vgs_max = stress
    end
    let stress = vecmax(abs(v(xdut.xtx.gate_shunt3) - v(xdut.xtx.shunt_mid2)))
    if stress > vgd_max
      let vgd_max = stress
    end
    let stress = vecmax(abs(v(xdut.xbt.gate_series1) - v(xdut.xbt.arm_mid1)))
    if stress > vgs_max
      let vgs_max = stress
    end
    let stress = vecmax(abs(v(xdut.xbt.gate_series1) - v(xdut.xbt.arm_ant)))
    if stress > vgd_max
      let vgd_max = stress
    end
    let stress = vecmax(abs(v(xdut.xbt.gate_series2) - v(xdut.xbt.arm_mid2)))
    if stress > vgs_max
      let vgs_max = stress
    end
    let stress = vecmax(abs(v(xdut.xbt.gate_series2) - v(xdut.xbt.arm_mid1)))
    if stress > vgd_max
      let vgd_max = stress
    end
    let stress = vecmax(abs(v(xdut.xbt.gate_series3) - v(xdut.xbt.arm_rf)))
    if stress > vgs_max
      let vgs_max = stress
    end
    let stress = vecmax(abs(v(xdut.xbt.gate_series3) - v(xdut.xbt.arm_mid2)))
    if stress > vgd_max
      let vgd_max = stress
    end
    let stress = vecmax(abs(v(xdut.xbt.gate_shunt1) - v(xdut.xbt.shunt_mid1)))
    if stress > vgs_max
      let vgs_max = stress
    end
    let stress = vecmax(abs(v(xdut.xbt.gate_shunt1) - v(xdut.xbt.shunt_top)))
    if stress > vgd_max
      let vgd_max = stress
    end
    let stress = vecmax(abs(v(xdut.xbt.gate_shunt2) - v(xdut.xbt.shunt_mid2)))
    if stress > vgs_max
      let vgs_max = stress
    end
    let stress = vecmax(abs(v(xdut.xbt.gate_shunt2) - v(xdut.xbt.shunt_mid1)))
    if stress > vgd_max
      let vgd_max = stress
    end
    let stress = vecmax(abs(v(xdut.xbt.gate_shunt3) - v(xdut.xbt.shunt_bottom)))
    if stress > vgs_max
      let vgs_max = stress
    end
    let stress = vecmax(abs(v(xdut.xbt.gate_shunt3) - v(xdut.xbt.shunt_mid2)))
    if stress > vgd_max
      let vgd_max = stress
    end
    echo "sw_vgs_max_{$dbm}dbm = $&vgs_max"
    echo "sw_vgd_max_{$dbm}dbm = $&vgd_max"
  end

  linearize v(ant)
  wrdata p1db_{$dbm}dBm.dat v(ant)
  destroy all
end

rusage elapsed
rusage totiter
.endc

.end
