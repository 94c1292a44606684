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
* One sweep, 1 GHz to 4 GHz in 50 MHz steps, because the sequencer's
* cosimulation runs once a deck. Points 28 to 30 are the band edges and
* centre, 2.40, 2.45 and 2.50 GHz.
sp lin 61 1e9 4e9
let il_sweep  = -db(s_2_1)
let iso_sweep = -db(s_3_1)
let il_low  = il_sweep[28]
let il      = il_sweep[29]
let il_high = il_sweep[30]
let iso     = iso_sweep[29]
let rl      = -db(s_1_1[29])
let rl_ant  = -db(s_2_2[29])
let f_centre = frequency[29]
if abs(f_centre - 2.45e9) gt 1e6
  echo "error: point 29 of the sweep is not 2.45 GHz"
  quit 1
end
echo "il_db = $&il"
echo "il_2g40_db = $&il_low"
echo "il_2g50_db = $&il_high"
echo "iso_bt_db = $&iso"
echo "rl_db = $&rl"
echo "rl_ant_db = $&rl_ant"
wrdata tx_sweep.dat il_sweep iso_sweep
.endc

.end
