truth: mode decoder and level shifters on transistors
* ----------------------------------------------------------------------------
* truth.sp           mode decoder and level shifters against the table
* ----------------------------------------------------------------------------

* supplies
vvdd  vdd  0 pwl(0 0 10u {vdd})
vvddd vddd 0 pwl(0 0 20u 0 30u {vddd})
vvss  vss  0 0

* stimulus bits, scaled to their own rail behind 100 ohm
vm2 bit_m2 0 pwl(0 0 1.6e-05 0 1.6002e-05 1 2.4e-05 1 2.4002e-05 0 3.5e-05 0 3.5002e-05 1 3.6e-05 1 3.6002e-05 0 3.7e-05 0 3.7002e-05 1 3.8e-05 1 3.8002e-05 0 3.9e-05 0 3.9002e-05 1 4e-05 1 4.0002e-05 0 4.1e-05 0 4.1002e-05 1 4.2e-05 1 4.2002e-05 0 4.3e-05 0 4.3002e-05 1)
vm1 bit_m1 0 pwl(0 1 1.2e-05 1 1.2002e-05 0 2.4e-05 0 2.4002e-05 1 3.4e-05 1 3.4002e-05 0 3.45e-05 0 3.4502e-05 1 3.5e-05 1 3.5002e-05 0 3.55e-05 0 3.5502e-05 1 3.6e-05 1 3.6002e-05 0 3.65e-05 0 3.6502e-05 1 3.7e-05 1 3.7002e-05 0 3.75e-05 0 3.7502e-05 1 3.8e-05 1 3.8002e-05 0 3.85e-05 0 3.8502e-05 1 3.9e-05 1 3.9002e-05 0 3.95e-05 0 3.9502e-05 1 4e-05 1 4.0002e-05 0 4.05e-05 0 4.0502e-05 1 4.1e-05 1 4.1002e-05 0 4.15e-05 0 4.1502e-05 1 4.2e-05 1 4.2002e-05 0 4.25e-05 0 4.2502e-05 1 4.3e-05 1 4.3002e-05 0 4.35e-05 0 4.3502e-05 1)
vm0 bit_m0 0 pwl(0 1 1.6e-05 1 1.6002e-05 0 2.8e-05 0 2.8002e-05 1 3.4e-05 1 3.4002e-05 0 3.425e-05 0 3.4252e-05 1 3.45e-05 1 3.4502e-05 0 3.475e-05 0 3.4752e-05 1 3.5e-05 1 3.5002e-05 0 3.525e-05 0 3.5252e-05 1 3.55e-05 1 3.5502e-05 0 3.575e-05 0 3.5752e-05 1 3.6e-05 1 3.6002e-05 0 3.625e-05 0 3.6252e-05 1 3.65e-05 1 3.6502e-05 0 3.675e-05 0 3.6752e-05 1 3.7e-05 1 3.7002e-05 0 3.725e-05 0 3.7252e-05 1 3.75e-05 1 3.7502e-05 0 3.775e-05 0 3.7752e-05 1 3.8e-05 1 3.8002e-05 0 3.825e-05 0 3.8252e-05 1 3.85e-05 1 3.8502e-05 0 3.875e-05 0 3.8752e-05 1 3.9e-05 1 3.9002e-05 0 3.925e-05 0 3.9252e-05 1 3.95e-05 1 3.9502e-05 0 3.975e-05 0 3.9752e-05 1 4e-05 1 4.0002e-05 0 4.025e-05 0 4.0252e-05 1 4.05e-05 1 4.0502e-05 0 4.075e-05 0 4.0752e-05 1 4.1e-05 1 4.1002e-05 0 4.125e-05 0 4.1252e-05 1 4.15e-05 1 4.1502e-05 0 4.175e-05 0 4.1752e-05 1 4.2e-05 1 4.2002e-05 0 4.225e-05 0 4.2252e-05 1 4.25e-05 1 4.2502e-05 0 4.275e-05 0 4.2752e-05 1 4.3e-05 1 4.3002e-05 0 4.325e-05 0 4.3252e-05 1 4.35e-05 1 4.3502e-05 0 4.375e-05 0 4.3752e-05 1)
vtm bit_tm 0 pwl(0 0 3.6e-05 0 3.6002e-05 1)
vts1 bit_ts1 0 pwl(0 1 3.6e-05 1 3.6002e-05 0 4e-05 0 4.0002e-05 1)
vts0 bit_ts0 0 pwl(0 1 3.6e-05 1 3.6002e-05 0 3.8e-05 0 3.8002e-05 1 4e-05 1 4.0002e-05 0 4.2e-05 0 4.2002e-05 1)
bm2 drive_m2 0 v=v(vdd)*v(bit_m2)
rm2 drive_m2 m2 100
bm1 drive_m1 0 v=v(vdd)*v(bit_m1)
rm1 drive_m1 m1 100
bm0 drive_m0 0 v=v(vdd)*v(bit_m0)
rm0 drive_m0 m0 100
btm drive_tm 0 v=v(vddd)*v(bit_tm)
rtm drive_tm tm_l 100
bts1 drive_ts1 0 v=v(vddd)*v(bit_ts1)
rts1 drive_ts1 ts1_l 100
bts0 drive_ts0 0 v=v(vddd)*v(bit_ts0)
rts0 drive_ts0 ts0_l 100

* level shifters and decoder
xltm  tm_l  tm_h  tm_hb  vddd vdd vss lshift
xlts1 ts1_l ts1_h ts1_hb vddd vdd vss lshift
xlts0 ts0_l ts0_h ts0_hb vddd vdd vss lshift
xdec m2 m1 m0 tm_h ts1_h ts0_h vddd tx_en tx_enb bt_en bt_enb rx_en rx_enb lna_en byp bypb
+ det_en ps0 ps1 ps2 vdd vss decoder

* throw gate and cross-bias networks
rload_tx_en tx_en gate_tx_en 10k
cload_tx_en gate_tx_en 0 300f
rload_tx_enb tx_enb gate_tx_enb 10k
cload_tx_enb gate_tx_enb 0 300f
rload_bt_en bt_en gate_bt_en 10k
cload_bt_en gate_bt_en 0 300f
rload_bt_enb bt_enb gate_bt_enb 10k
cload_bt_enb gate_bt_enb 0 300f
rload_rx_en rx_en gate_rx_en 10k
cload_rx_en gate_rx_en 0 300f
rload_rx_enb rx_enb gate_rx_enb 10k
cload_rx_enb gate_rx_enb 0 300f
rload_byp byp gate_byp 10k
cload_byp gate_byp 0 300f
rload_bypb bypb gate_bypb 10k
cload_bypb gate_bypb 0 300f
cload_lna_en lna_en 0 50f
cload_det_en det_en 0 50f
cload_ps0 ps0 0 50f
cload_ps1 ps1 0 50f
cload_ps2 ps2 0 50f

.control
tran 10n 4.4e-05
rusage time

* two throws on: a gate above half of vdd and above 0.8 V
let on_tx = (v(gate_tx_en) gt 0.5*v(vdd)) and (v(gate_tx_en) gt 0.8)
let on_bt = (v(gate_bt_en) gt 0.5*v(vdd)) and (v(gate_bt_en) gt 0.8)
let on_rx = (v(gate_rx_en) gt 0.5*v(vdd)) and (v(gate_rx_en) gt 0.8)
let on_count = on_tx + on_bt + on_rx
let max_on = maximum(on_count)
set max_on = "$&max_on"

linearize v(tx_en) v(tx_enb) v(bt_en) v(bt_enb) v(rx_en) v(rx_enb) v(lna_en) v(byp) v(bypb) v(det_en) v(ps0) v(ps1) v(ps2) v(tm_h) v(ts1_h) v(ts0_h) v(vdd)
compose sample_time values 1.15e-05 1.55e-05 1.95e-05 2.55e-05 2.95e-05 3.15e-05 3.424e-05 3.449e-05 3.474e-05 3.499e-05 3.524e-05 3.549e-05 3.574e-05 3.599e-05 3.624e-05 3.649e-05 3.674e-05 3.699e-05 3.724e-05 3.749e-05 3.774e-05 3.799e-05 3.824e-05 3.849e-05 3.874e-05 3.899e-05 3.924e-05 3.949e-05 3.974e-05 3.999e-05 4.024e-05 4.049e-05 4.074e-05 4.099e-05 4.124e-05 4.149e-05 4.174e-05 4.199e-05 4.224e-05 4.249e-05 4.274e-05 4.299e-05 4.324e-05 4.349e-05 4.374e-05 4.399e-05
compose want_tx_en values 0 1 0 0 0 0 0 1 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose want_tx_enb values 1 0 1 1 1 1 1 0 1 1 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose want_bt_en values 0 0 0 1 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose want_bt_enb values 1 1 1 0 1 1 1 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose want_rx_en values 1 0 1 0 1 1 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0
compose want_rx_enb values 0 1 0 1 0 0 1 1 1 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1
compose want_lna_en values 1 0 0 0 1 1 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose want_byp values 0 0 1 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0
compose want_bypb values 1 1 0 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1
compose want_det_en values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose want_ps0 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose want_ps1 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose want_ps2 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0
compose want_tm_h values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose want_ts1_h values 0 0 0 2 2 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose want_ts0_h values 0 0 0 2 2 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1
let errors = 0
let worst_level_v = 10
let k = 0
while k < length(sample_time)
  let i = floor(sample_time[k]/10n + 0.5)
  let half = 0.5*v(vdd)[i]
  if want_tx_en[k] lt 2
    let margin = (2*want_tx_en[k] - 1)*(v(tx_en)[i] - half)
    let errors = errors + (margin lt 0)
    let worst_level_v = (margin lt worst_level_v)*margin + (margin ge worst_level_v)*worst_level_v
  end
  if want_tx_enb[k] lt 2
    let margin = (2*want_tx_enb[k] - 1)*(v(tx_enb)[i] - half)
    let errors = errors + (margin lt 0)
    let worst_level_v = (margin lt worst_level_v)*margin + (margin ge worst_level_v)*worst_level_v
  end
  if want_bt_en[k] lt 2
    let margin = (2*want_bt_en[k] - 1)*(v(bt_en)[i] - half)
    let errors = errors + (margin lt 0)
    let worst_level_v = (margin lt worst_level_v)*margin + (margin ge worst_level_v)*worst_level_v
  end
  if want_bt_enb[k] lt 2
    let margin = (2*want_bt_enb[k] - 1)*(v(bt_enb)[i] - half)
    let errors = errors + (margin lt 0)
    let worst_level_v = (margin lt worst_level_v)*margin + (margin ge worst_level_v)*worst_level_v
  end
  if want_rx_en[k] lt 2
    let margin = (2*want_rx_en[k] - 1)*(v(rx_en)[i] - half)
    let errors = errors + (margin lt 0)
    let worst_level_v = (margin lt worst_level_v)*margin + (margin ge worst_level_v)*worst_level_v
  end
  if want_rx_enb[k] lt 2
    let margin = (2*want_rx_enb[k] - 1)*(v(rx_enb)[i] - half)
    let errors = errors + (margin lt 0)
    let worst_level_v = (margin lt worst_level_v)*margin + (margin ge worst_level_v)*worst_level_v
  end
  if want_lna_en[k] lt 2
    let margin = (2*want_lna_en[k] - 1)*(v(lna_en)[i] - half)
    let errors = errors + (margin lt 0)
    let worst_level_v = (margin lt worst_level_v)*margin + (margin ge worst_level_v)*worst_level_v
  end
  if want_byp[k] lt 2
    let margin = (2*want_byp[k] - 1)*(v(byp)[i] - half)
    let errors = errors + (margin lt 0)
    let worst_level_v = (margin lt worst_level_v)*margin + (margin ge worst_level_v)*worst_level_v
  end
  if want_bypb[k] lt 2
    let margin = (2*want_bypb[k] - 1)*(v(bypb)[i] - half)
    let errors = errors + (margin lt 0)
    let worst_level_v = (margin lt worst_level_v)*margin + (margin ge worst_level_v)*worst_level_v
  end
  if want_det_en[k] lt 2
    let margin = (2*want_det_en[k] - 1)*(v(det_en)[i] - half)
    let errors = errors + (margin lt 0)
    let worst_level_v = (margin lt worst_level_v)*margin + (margin ge worst_level_v)*worst_level_v
  end
  if want_ps0[k] lt 2
    let margin = (2*want_ps0[k] - 1)*(v(ps0)[i] - half)
    let errors = errors + (margin lt 0)
    let worst_level_v = (margin lt worst_level_v)*margin + (margin ge worst_level_v)*worst_level_v
  end
  if want_ps1[k] lt 2
    let margin = (2*want_ps1[k] - 1)*(v(ps1)[i] - half)
    let errors = errors + (margin lt 0)
    let worst_level_v = (margin lt worst_level_v)*margin + (margin ge worst_level_v)*worst_level_v
  end
  if want_ps2[k] lt 2
    let margin = (2*want_ps2[k] - 1)*(v(ps2)[i] - half)
    let errors = errors + (margin lt 0)
    let worst_level_v = (margin lt worst_level_v)*margin + (margin ge worst_level_v)*worst_level_v
  end
  if want_tm_h[k] lt 2
    let margin = (2*want_tm_h[k] - 1)*(v(tm_h)[i] - half)
    let errors = errors + (margin lt 0)
    let worst_level_v = (margin lt worst_level_v)*margin + (margin ge worst_level_v)*worst_level_v
  end
  if want_ts1_h[k] lt 2
    let margin = (2*want_ts1_h[k] - 1)*(v(ts1_h)[i] - half)
    let errors = errors + (margin lt 0)
    let worst_level_v = (margin lt worst_level_v)*margin + (margin ge worst_level_v)*worst_level_v
  end
  if want_ts0_h[k] lt 2
    let margin = (2*want_ts0_h[k] - 1)*(v(ts0_h)[i] - half)
    let errors = errors + (margin lt 0)
    let worst_level_v = (margin lt worst_level_v)*margin + (margin ge worst_level_v)*worst_level_v
  end
  let k = k + 1
end
let errors = errors + ($max_on gt 1)
echo errors = $&errors
echo worst_level_v = $&worst_level_v
echo max_on = $max_on
.endc
.end
