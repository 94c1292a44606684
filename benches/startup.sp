* startup: constant-gm bias start-up from a ramped supply
* ------------------------------------------------------------------------------
* startup.sp         bias start-up from zero state, 100 us supply ramp
* ------------------------------------------------------------------------------

.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/rx_chain.spice

* ---- ramped supply, enables follow it ----
* The dc values serve the operating point of the started bias.
Vsupply  vdd    0 dc {vdd} pwl(0 0 100u {vdd})
Vlna_en  lna_en 0 dc {vdd} pwl(0 0 100u {vdd})
Vdet_en  det_en 0 dc {vdd} pwl(0 0 100u {vdd})
Vrx_en   rx_en  0 dc {vdd} pwl(0 0 100u {vdd})
Vbypb    bypb   0 dc {vdd} pwl(0 0 100u {vdd})
Vrx_enb  rx_enb 0 0
Vbyp     byp    0 0

* ---- bias with its loads ----
Xbias    lna_en det_en vdd 0 vb vcas ibias bias_cgm
Xchain   ant rxo rx_en rx_enb lna_en byp bypb vb vcas vdd 0 rx_chain
Xmirror1 mirror1 ibias 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
Xmirror2 mirror2 ibias 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
Vmeter1  vdd mirror1 0
Vmeter2  vdd mirror2 0
Rant     ant 0 50
Rrxo     rxo 0 50

* ---- started state for the reference ----
* The nodeset steers the operating point to the started loop. A dead loop
* there would set a reference near zero, so the bench refuses one below 1 uA.
.nodeset v(xbias.ng)=1.2 v(xbias.pg)={vdd-1.4}

.control
save vdd vb vcas ibias i(Vmeter1)

* started bias at this corner
op
let started = i(Vmeter1)
let started_ua = started*1e6
echo "started_ua = $&started_ua"
if started < 1e-6
  echo "reference bias did not start, no start-up time"
  quit 1
end
* a variable outlives the operating point's plot
set started_a = $&started

* ramped supply from zero state
reset
tran 20n 130u 0 50n uic
let reference = i(Vmeter1)
let supply_level = 0.9*v(vdd)[length(v(vdd)) - 1]
let current_level = 0.9*$started_a
meas tran supply_good when v(vdd)=$&supply_level rise=1
meas tran iref_a find reference at=129u
let iref_ua = iref_a*1e6
echo "iref_ua = $&iref_ua"
if iref_a > 0.5*$started_a
  meas tran current_good when reference=$&current_level cross=last
  let t_start_us = (current_good - supply_good)*1e6
  if t_start_us < 0
    let t_start_us = 0
  end
  echo "t_start_us = $&t_start_us"
else
  echo "bias below half its started current, no start-up time"
end
rusage time
.endc

.end
