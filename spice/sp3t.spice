* ----------------------------------------------------------------------------
* sp3t.spice        TX and BT throws joined at ANT
* ----------------------------------------------------------------------------

.subckt sp3t ant tx bt tx_en tx_enb bt_en bt_enb vdd vss

* ---- wire estimates ------------------------------------------------------------
* Series resistance of each throw's RF path, split between its ANT and RF
* sides. Magic extracts no resistance, so these stay here once the throw is
* drawn and are then computed from its layout.
.param rpath_ant = 0.6
.param rpath_rf  = 0.6

Rtx_ant  ant     tx_ant  {rpath_ant}
Rtx_rf   tx_rf   tx      {rpath_rf}
Rbt_ant  ant     bt_ant  {rpath_ant}
Rbt_rf   bt_rf   bt      {rpath_rf}

* Wire capacitance estimates until the throw is drawn, each side's block
* plates and routing lumped at the cell's port.
Ctx_ant  tx_ant  vss     40f
Ctx_rf   tx_rf   vss     40f
Cbt_ant  bt_ant  vss     40f
Cbt_rf   bt_rf   vss     40f

* ---- throws ----------------------------------------------------------------
Xtx tx_ant tx_rf tx_en tx_enb vdd vss
+   tx_well_series1 tx_well_series2 tx_well_series3
+   tx_well_shunt1 tx_well_shunt2 tx_well_shunt3
+   tx_nbl_series tx_nbl_shunt sw_throw
Xbt bt_ant bt_rf bt_en bt_enb vdd vss
+   bt_well_series1 bt_well_series2 bt_well_series3
+   bt_well_shunt1 bt_well_shunt2 bt_well_shunt3
+   bt_nbl_series bt_nbl_shunt sw_throw

* ---- isolated wells ----------------------------------------------------------
* Magic extracts no isolbox, so the well diodes stay at this level.
* Each well holds its device and drain-source resistor. Series wells hold
* 96 fingers in two rows, shunt wells 12 fingers in one.
XDtx_series1 tx_well_series1 tx_nbl_series vss isolbox l=56u w=30u
XDtx_series2 tx_well_series2 tx_nbl_series vss isolbox l=56u w=30u
XDtx_series3 tx_well_series3 tx_nbl_series vss isolbox l=56u w=30u
XDtx_shunt1  tx_well_shunt1  tx_nbl_shunt  vss isolbox l=17u w=26u
XDtx_shunt2  tx_well_shunt2  tx_nbl_shunt  vss isolbox l=17u w=26u
XDtx_shunt3  tx_well_shunt3  tx_nbl_shunt  vss isolbox l=17u w=26u
XDbt_series1 bt_well_series1 bt_nbl_series vss isolbox l=56u w=30u
XDbt_series2 bt_well_series2 bt_nbl_series vss isolbox l=56u w=30u
XDbt_series3 bt_well_series3 bt_nbl_series vss isolbox l=56u w=30u
XDbt_shunt1  bt_well_shunt1  bt_nbl_shunt  vss isolbox l=17u w=26u
XDbt_shunt2  bt_well_shunt2  bt_nbl_shunt  vss isolbox l=17u w=26u
XDbt_shunt3  bt_well_shunt3  bt_nbl_shunt  vss isolbox l=17u w=26u

* ---- antenna match -------------------------------------------------------------
* The shunt inductor tunes out the off throws and wells at ANT. It is lumped
* with Q of 10 and sits outside the drawn core.
Xant_match ant vss ind_q10 l=6n

.ends sp3t
