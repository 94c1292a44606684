rx_nf: RX chain noise figure through the whole circuit, high-gain mode
* ------------------------------------------------------------------------------
* rx_nf.sp           RX noise figure at 2.45 GHz from .noise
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

* ---- source and load ---------------------------------------------------------
* ngspice-45 takes a resistor's temp= as an offset, so temp=16.85 makes 317 K of
* noise. The source is made noiseless and its 290 K noise is added below instead.
Vsource source 0 dc 0 ac 1
Rsource source ant 50 noisy=0
Rload   rxo 0 50 noisy=0

.option sparse

.control
* One sweep, 1.5 GHz to 3.5 GHz in 50 MHz steps, because the sequencer's
* cosimulation runs once a deck. Point 19 is 2.45 GHz.
noise v(rxo) Vsource lin 41 1.5e9 3.5e9
setplot noise1
let source_noise = 4*1.380649e-23*290*50
let nf_sweep = 10*log10(1 + inoise_spectrum^2/source_noise)
let nf = nf_sweep[19]
let f_centre = frequency[19]
if abs(f_centre - 2.45e9) gt 1e6
  echo "error: point 19 of the sweep is not 2.45 GHz"
  quit 1
end
echo "nf_db = $&nf"
wrdata nf_sweep.dat nf_sweep
.endc

.end
