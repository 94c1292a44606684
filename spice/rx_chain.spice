* ------------------------------------------------------------------------------
* rx_chain.spice     RX throw, LNA with its match, and bypass
* ------------------------------------------------------------------------------

.subckt rx_chain ant rxo rx_en rx_enb lna_en byp bypb vb vcas vdd vss

* ---- RX throw and its isolated wells ----
Xthrow  ant rxn rx_en rx_enb vdd vss
+       body_series1 body_series2 body_series3 body_shunt1 body_shunt2 body_shunt3
+       nbl_series1 nbl_series2 nbl_series3 nbl_shunt1 nbl_shunt2 nbl_shunt3 sw_throw_rx
Xwell1  body_series1 nbl_series1 vss isolbox l=16u w=50u
Xwell2  body_series2 nbl_series2 vss isolbox l=16u w=50u
Xwell3  body_series3 nbl_series3 vss isolbox l=16u w=50u
Xwell4  body_shunt1  nbl_shunt1  vss isolbox l=16u w=16u
Xwell5  body_shunt2  nbl_shunt2  vss isolbox l=16u w=16u
Xwell6  body_shunt3  nbl_shunt3  vss isolbox l=16u w=16u

* ---- input match ----
Xgate   rxn gate   ind_q10 l=8n
Xsource source vss ind_q10 l=0.5n

* ---- amplifier ----
* The core's extraction holds capacitance only, so the series resistance of
* its drawn gate feed, source and drain paths (computed by the layout script)
* sits here, outside the cell.
.include lna_core_path.spice

Rcore_gate   gate        core_gate   {rpath_gate}
Rcore_source core_source source      {rpath_source}
Rcore_drain  core_drain  drain       {rpath_drain}
Xcore   core_gate core_source core_drain vb vcas lna_en vdd vss lna_core

* ---- load and output match ----
* Rd across Ld keeps K above 1. The output capacitor stays at 0.5 pF because
* Ld passes the supply tone straight to the drain.
Xload   vdd drain ind_q10 l=6n
XRd     vdd drain vss rsil w=0.5e-6 l=144.4e-6 m=1 b=0
XCout   drain rxo cap_cmim w=18.2e-6 l=18.2e-6 m=1

* ---- wire estimate ----
Cdrain  drain vss 30f
Crxo    rxo   vss 30f
Crx     rxn   vss 30f

* ---- bypass ----
Xbypass rxn rxo byp bypb vdd vss bypass

.ends rx_chain
