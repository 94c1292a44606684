lna_core_gain: RX gain through the whole circuit with the LNA core extracted
* ------------------------------------------------------------------------------
* lna_core_gain.sp   RX gain at 2.45 GHz, drawn LNA core
* ------------------------------------------------------------------------------

* ---- levels above the leaves ----
.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/sp3t.spice
.include $ROOT/spice/rx_chain.spice
.include $ROOT/spice/selftest.spice
.include $ROOT/spice/seq.spice
.include $ROOT/spice/nitid_throw.spice

* ---- other leaves ----
* Only lna_core is supplied by the configuration. The TX and BT throw is its
* merged-finger extraction, as in the whole-circuit testbenches, because the
* ANT inductor of sp3t is set for the drawn throw's DC blocks.
.include $ROOT/build/layout/sw_throw_merged.spice
.include $ROOT/build/xschem/sw_throw_rx.spice
.include $ROOT/build/xschem/bypass.spice
.include $ROOT/build/xschem/bias_cgm.spice
.include $ROOT/build/xschem/decoder.spice
.include $ROOT/build/xschem/lshift.spice
.include $ROOT/build/xschem/pkdet_pair.spice
.include $ROOT/build/xschem/refpads.spice
.include $ROOT/build/xschem/cmp_sa.spice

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
sp lin 1 2.45e9 2.45e9
let gain  = db(s_2_1)
let match = db(s_1_1)
echo "gain_db = $&gain"
echo "s11_db = $&match"
.endc

.end
