* ----------------------------------------------------------------------------
* sp3t.spice        TX and BT throws joined at ANT
* ----------------------------------------------------------------------------

.subckt sp3t ant tx bt tx_en tx_enb bt_en bt_enb vdd vss

* ---- throws ----------------------------------------------------------------
Xtx ant tx tx_en tx_enb vdd vss
+   tx_well_series1 tx_well_series2 tx_well_series3
+   tx_well_shunt1 tx_well_shunt2 tx_well_shunt3
+   tx_nbl_series tx_nbl_shunt sw_throw
Xbt ant bt bt_en bt_enb vdd vss
+   bt_well_series1 bt_well_series2 bt_well_series3
+   bt_well_shunt1 bt_well_shunt2 bt_well_shunt3
+   bt_nbl_series bt_nbl_shunt sw_throw

* ---- isolated wells ----------------------------------------------------------
* Magic extracts no isolbox, so the well diodes stay at this level.
* Each well holds its device and drain-source resistor. Series wells hold
* 72 fingers in two rows, shunt wells 12 fingers in one.
XDtx_series1 tx_well_series1 tx_nbl_series vss isolbox l=42u w=30u
XDtx_series2 tx_well_series2 tx_nbl_series vss isolbox l=42u w=30u
XDtx_series3 tx_well_series3 tx_nbl_series vss isolbox l=42u w=30u
XDtx_shunt1  tx_well_shunt1  tx_nbl_shunt  vss isolbox l=17u w=26u
XDtx_shunt2  tx_well_shunt2  tx_nbl_shunt  vss isolbox l=17u w=26u
XDtx_shunt3  tx_well_shunt3  tx_nbl_shunt  vss isolbox l=17u w=26u
XDbt_series1 bt_well_series1 bt_nbl_series vss isolbox l=42u w=30u
XDbt_series2 bt_well_series2 bt_nbl_series vss isolbox l=42u w=30u
XDbt_series3 bt_well_series3 bt_nbl_series vss isolbox l=42u w=30u
XDbt_shunt1  bt_well_shunt1  bt_nbl_shunt  vss isolbox l=17u w=26u
XDbt_shunt2  bt_well_shunt2  bt_nbl_shunt  vss isolbox l=17u w=26u
XDbt_shunt3  bt_well_shunt3  bt_nbl_shunt  vss isolbox l=17u w=26u

* ---- antenna match -------------------------------------------------------------
* The shunt inductor tunes out the off throws and wells at ANT. It is lumped
* with Q of 10 and sits outside the drawn core.
Xant_match ant vss ind_q10 l=6n

.ends sp3t
