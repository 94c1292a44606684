rx_power: RX high-gain supply power through the whole circuit, tone off
* ------------------------------------------------------------------------------
* rx_power.sp        supply power in RX high-gain mode from a transient
* ------------------------------------------------------------------------------

.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/sp3t.spice
.include $ROOT/spice/rx_chain.spice
.include $ROOT/spice/selftest.spice
.include $ROOT/spice/seq.spice
.include $ROOT/spice/nitid_throw.spice

* ---- supplies ----------------------------------------------------------------
Vsupply         vdd_source  0    {vdd}
Rsupply         vdd_source  vdd  0.2
Vsupply_digital vddd_source 0    {vddd}
Rsupply_digital vddd_source vddd 0.5

* ---- mode pins at RX high gain (011) -----------------------------------------
Vm2  m2_source 0 0
Vm1  m1_source 0 {vdd}
Vm0  m0_source 0 {vdd}
Rm2  m2_source m2 100
Rm1  m1_source m1 100
Rm0  m0_source m0 100

* ---- self-test pins idle -----------------------------------------------------
Vtest  test_source  0 0
Vclock clock_source 0 0
Vreset reset_source 0 pwl(0 0 50n 0 52n {vddd})
Rtest  test_source  test  100
Rclock clock_source clk   100
Rreset reset_source rst_n 100
Rsdo   sdo 0 1meg

* ---- whole circuit, every RF port terminated ---------------------------------
Xdut ant tx bt rxo tref vdd 0 vddd m2 m1 m0 test clk rst_n sdo nitid_throw
Rtref tref 0 50
Rtx  tx 0 50
Rbt  bt 0 50
Rant ant 0 50
Rrxo rxo 0 50

.control
save vdd vddd vdd_source vddd_source i(Vsupply) i(Vsupply_digital)
tran 1n 2u
let analog  = -v(vdd_source)*i(Vsupply)
let digital = -v(vddd_source)*i(Vsupply_digital)
meas tran analog_w  avg analog  from=1u to=2u
meas tran digital_w avg digital from=1u to=2u
let power_mw = (analog_w + digital_w)*1e3
let vdd_mw   = analog_w*1e3
let vddd_mw  = digital_w*1e3
echo "power_mw = $&power_mw"
echo "vdd_mw = $&vdd_mw"
echo "vddd_mw = $&vddd_mw"
rusage time
.endc

.end
