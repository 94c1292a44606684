* rx_sp: RX chain S-parameters, high-gain mode
* ------------------------------------------------------------------------------
* rx_sp.sp           RX chain gain and stability, 0.1 to 10 GHz
* ------------------------------------------------------------------------------

.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/rx_chain.spice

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

* ---- ports ----
Vant     ant 0 dc 0 ac 1 portnum 1 z0 50
Vrxo     rxo 0 dc 0 ac 1 portnum 2 z0 50

.control
sp dec 100 0.1e9 10e9
let s21   = db(s_2_1)
let delta = mag(s_1_1*s_2_2 - s_1_2*s_2_1)
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + delta^2)/(2*mag(s_1_2*s_2_1))
meas sp gain_db   find s21 at=2.45e9
meas sp k_min     min rollett
meas sp delta_max max delta
echo "gain_db = $&gain_db"
echo "k_min = $&k_min"
echo "delta_max = $&delta_max"
.endc

.end
