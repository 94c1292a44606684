* rx_power: RX high-gain supply power from a transient
* ------------------------------------------------------------------------------
* rx_power.sp        supply power in RX high-gain mode, tone off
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

* ---- terminations, tone off ----
Rant     ant 0 50
Rrxo     rxo 0 50

.control
save vdd rx_en lna_en bypb i(Vsupply) i(Vrx_en) i(Vlna_en) i(Vbypb) i(Vrx_enb) i(Vbyp) i(Vdet_en)
tran 2n 3u
let supply = -(v(vdd)*i(Vsupply) + v(rx_en)*i(Vrx_en) + v(lna_en)*i(Vlna_en) + v(bypb)*i(Vbypb))
meas tran power_w avg supply from=2u to=3u
let power_mw = power_w*1e3
echo "power_mw = $&power_mw"
rusage time
.endc

.end
