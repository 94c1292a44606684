model_two_tone: RX chain two-tone intermodulation through the whole circuit, high-gain mode
* ------------------------------------------------------------------------------
* model_two_tone.sp  third-order products of two tones about 2.45 GHz
* ------------------------------------------------------------------------------

.param f_low    = 2.45e9
.param f_high   = 2.46e9
* available power per tone; model-check runs -20 dBm and -26 dBm
.param tone_dbm = -20
.param emf      = {sqrt(400 * 1e-3 * pow(10, tone_dbm / 10))}
.csparam tone_dbm_value = {tone_dbm}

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

* ---- two tones from 50 ohm, 50 ohm load ----------------------------------------
Vlow   tone_low  0        dc 0 sin(0 {emf} {f_low})
Vhigh  tone_both tone_low dc 0 sin(0 {emf} {f_high})
Rsource tone_both ant 50
Rload   rxo 0 50

.save v(rxo)
.option method=trap

.control
* 32 points a cycle of the upper product at 2.47 GHz; the last 100 ns are one
* whole period of the 10 MHz spacing. At 16 points the products at -26 dBm
* read up to 3 dB off, because the Fourier sum on uneven steps leaks the tones.
echo "tone_dbm = $&tone_dbm_value"
tran 12.5p 130n 0 12.5p
rusage time
wrdata two_tone.dat v(rxo)
.endc

.end
