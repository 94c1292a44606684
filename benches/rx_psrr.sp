rx_psrr: supply tone at the vdd pin against the tone at RXO, whole circuit
* ------------------------------------------------------------------------------
* rx_psrr.sp         supply rejection, 10 MHz to 200 MHz, high-gain mode
* ------------------------------------------------------------------------------

.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/sp3t.spice
.include $ROOT/spice/rx_chain.spice
.include $ROOT/spice/selftest.spice
.include $ROOT/spice/seq.spice
.include $ROOT/spice/nitid_throw.spice

* ---- supplies ----------------------------------------------------------------
* The 50 mV tone reaches the vdd pin through 1 ohm and 1 nH of bond wire.
Vsupply         vdd_source  0    dc {vdd} ac 0.05
Rsupply         vdd_source  bond 1
Lsupply         bond        vdd  1n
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

* ---- whole circuit, every RF port terminated ---------------------------------
Xdut ant tx bt rxo tref vdd 0 vddd m2 m1 m0 test clk rst_n sdo nitid_throw
Rtref tref 0 50
Rtx  tx 0 50
Rbt  bt 0 50
Rant ant 0 50
Rrxo rxo 0 50

.control
ac dec 50 1e6 1e9
let rejection = db(v(vdd)) - db(v(rxo))
let lna_en_ripple_db = db(v(xdut.lna_en)/v(vdd))
let rx_en_ripple_db  = db(v(xdut.rx_en)/v(vdd))
let byp_ripple_db    = db(v(xdut.byp)/v(vdd))
let vb_ripple_db     = db(v(xdut.vb)/v(vdd))
meas ac rej_10mhz_db  find rejection at=10e6
meas ac rej_50mhz_db  find rejection at=50e6
meas ac rej_100mhz_db find rejection at=100e6
meas ac rej_200mhz_db find rejection at=200e6
meas ac lna_en_100mhz_db find lna_en_ripple_db at=100e6
meas ac rx_en_100mhz_db  find rx_en_ripple_db  at=100e6
meas ac byp_100mhz_db    find byp_ripple_db    at=100e6
meas ac vb_100mhz_db     find vb_ripple_db     at=100e6
echo "rej_10mhz_db = $&rej_10mhz_db"
echo "rej_50mhz_db = $&rej_50mhz_db"
echo "rej_100mhz_db = $&rej_100mhz_db"
echo "rej_200mhz_db = $&rej_200mhz_db"
echo "lna_en_100mhz_db = $&lna_en_100mhz_db"
echo "rx_en_100mhz_db = $&rx_en_100mhz_db"
echo "byp_100mhz_db = $&byp_100mhz_db"
echo "vb_100mhz_db = $&vb_100mhz_db"
.endc

.end
