* rx_nf: RX chain noise figure at 2.45 GHz, high-gain mode
* ------------------------------------------------------------------------------
* rx_nf.sp           RX chain noise figure from .noise
* ------------------------------------------------------------------------------

.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/rx_chain.spice
.option sparse

* ---- supply and controls ----
Vsupply  vdd    0 {vdd}
Vrx_en   rx_en  0 {vdd}
Vrx_enb  rx_enb 0 0
Vlna_en  lna_en 0 {vdd}
Vbyp     byp    0 0
Vbypb    bypb   0 {vdd}
Vdet_en  det_en 0 0

* ---- circuit ----
Xchain   ant rxo rx_en rx_enb lna_en byp bypb vb vcas vdd 0 rx_chain
Xbias    lna_en det_en vdd 0 vb vcas ibias bias_cgm
Xmirror1 mirror1 ibias 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
Xmirror2 mirror2 ibias 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
Rmirror1 vdd mirror1 100k
Rmirror2 vdd mirror2 100k

* ---- source and load ----
* ngspice-45 takes a resistor's temp= as an offset, so temp=16.85 makes 317 K of
* noise. The source is made noiseless and its 290 K noise is added below instead.
Vsource  source 0 dc 0 ac 1
Rsource  source ant 50 noisy=0
Rload    rxo 0 50 noisy=0

.control
noise v(rxo) Vsource lin 1 2.45e9 2.45e9
setplot noise1
let source_noise = 4*1.380649e-23*290*50
let nf = 10*log10(1 + inoise_spectrum^2/source_noise)
echo "nf_db = $&nf"
.endc

.end
