rx_sp: RX chain S-parameters through the whole circuit, high-gain mode
* ------------------------------------------------------------------------------
* rx_sp.sp           RX gain and stability, 0.1 to 10 GHz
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
Vreset reset_source 0 {vddd}
Rtest  test_source  test  100
Rclock clock_source clk   100
Rreset reset_source rst_n 100
Rsdo   sdo 0 1meg

* ---- whole circuit, idle throws terminated -----------------------------------
Xdut ant tx bt rxo tref vdd 0 vddd m2 m1 m0 test clk rst_n sdo nitid_throw
Rtref tref 0 50
Rtx  tx 0 50
Rbt  bt 0 50

* ---- ports -------------------------------------------------------------------
Vport1 ant 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rxo 0 dc 0 ac 1 portnum 2 z0 50

.control
sp dec 100 0.1e9 10e9
let s21     = db(s_2_1)
let s11     = db(s_1_1)
let s22     = db(s_2_2)
let delta   = mag(s_1_1*s_2_2 - s_1_2*s_2_1)
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + delta^2)/(2*mag(s_1_2*s_2_1))
meas sp gain_db   find s21 at=2.45e9
meas sp s11_db    find s11 at=2.45e9
meas sp s22_db    find s22 at=2.45e9
meas sp k_min     min rollett
meas sp delta_max max delta
echo "gain_db = $&gain_db"
echo "s11_db = $&s11_db"
echo "s22_db = $&s22_db"
echo "k_min = $&k_min"
echo "delta_max = $&delta_max"
wrdata rx_sweep.dat s21 rollett
.endc

.end
