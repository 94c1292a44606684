* rx_psrr: supply tone at the vdd pin against the tone at RXO
* ------------------------------------------------------------------------------
* rx_psrr.sp         supply rejection, 10 MHz to 200 MHz, high-gain mode
* ------------------------------------------------------------------------------

.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/rx_chain.spice

* ---- supply with bond wire and 50 mV tone ----
Vsupply  supply 0 dc {vdd} ac 0.05
Rbond    supply bond 1
Lbond    bond   vdd  1n

* ---- controls ----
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

* ---- terminations ----
Rant     ant 0 50
Rrxo     rxo 0 50

.control
ac dec 50 1e6 1e9
let rejection = db(v(vdd)) - db(v(rxo))
meas ac rej_10mhz_db  find rejection at=10e6
meas ac rej_50mhz_db  find rejection at=50e6
meas ac rej_100mhz_db find rejection at=100e6
meas ac rej_200mhz_db find rejection at=200e6
echo "rej_10mhz_db = $&rej_10mhz_db"
echo "rej_50mhz_db = $&rej_50mhz_db"
echo "rej_100mhz_db = $&rej_100mhz_db"
echo "rej_200mhz_db = $&rej_200mhz_db"
.endc

.end
