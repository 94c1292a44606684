TX throw S-parameters at 2.45 GHz
* ----------------------------------------------------------------------------
* tx_sp.sp          TX mode S-parameters through the whole circuit
* ----------------------------------------------------------------------------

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

* ---- mode pins at TX (001) -----------------------------------------------------
Vm2  m2_source 0 0
Vm1  m1_source 0 0
Vm0  m0_source 0 {vdd}
Rm2  m2_source m2 100
Rm1  m1_source m1 100
Rm0  m0_source m0 100

* ---- self-test pins idle -------------------------------------------------------
* The analysis runs at the operating point, where the pwl reset is still low.
Vtest  test_source  0 0
Vclock clock_source 0 0
Vreset reset_source 0 pwl(0 0 50n 0 52n {vddd})
Rtest  test_source  test  100
Rclock clock_source clk   100
Rreset reset_source rst_n 100
Rsdo   sdo 0 1meg

* ---- whole circuit -------------------------------------------------------------
Xdut ant tx bt rxo tref vdd 0 vddd m2 m1 m0 test clk rst_n sdo nitid_throw
Rtref tref 0 50
Rrxo rxo 0 50

* ---- ports -------------------------------------------------------------------
Vport1 tx  0 dc 0 ac 1 portnum 1 z0 50
Vport2 ant 0 dc 0 ac 1 portnum 2 z0 50
Vport3 bt  0 dc 0 ac 1 portnum 3 z0 50

.control
* band edges and centre: 2.40, 2.45 and 2.50 GHz
sp lin 3 2.40e9 2.50e9
let il_band = -db(s_2_1)
let il_low  = il_band[0]
let il_high = il_band[2]
let il  = il_band[1]
let iso = -db(s_3_1[1])
let rl  = -db(s_1_1[1])
let rl_ant = -db(s_2_2[1])
echo "il_db = $&il"
echo "il_2g40_db = $&il_low"
echo "il_2g50_db = $&il_high"
echo "iso_bt_db = $&iso"
echo "rl_db = $&rl"
echo "rl_ant_db = $&rl_ant"
.endc

.end
