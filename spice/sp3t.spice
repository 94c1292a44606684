* ----------------------------------------------------------------------------
* sp3t.spice        TX and BT throws joined at ANT
* ----------------------------------------------------------------------------

.subckt sp3t ant tx bt tx_en tx_enb bt_en bt_enb vdd vss

* ---- drawn RF path ------------------------------------------------------------
* The extraction holds capacitance only, so the series resistance of each
* throw's drawn path (metal and vias, computed by the layout script) sits
* here, outside the cell.
.include sw_throw_path.spice

Rtx_ant  ant     tx_ant  {rpath_ant}
Rtx_rf   tx_rf   tx      {rpath_rf}
Rbt_ant  ant     bt_ant  {rpath_ant}
Rbt_rf   bt_rf   bt      {rpath_rf}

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
* Each well holds its device and drain-source resistor. The sizes are the
* drawn wells of the throw layout.
XDtx_series1 tx_well_series1 tx_nbl_series vss isolbox l=84.7u w=22.4u
XDtx_series2 tx_well_series2 tx_nbl_series vss isolbox l=84.7u w=22.4u
XDtx_series3 tx_well_series3 tx_nbl_series vss isolbox l=84.7u w=22.4u
XDtx_shunt1  tx_well_shunt1  tx_nbl_shunt  vss isolbox l=41.4u w=28.4u
XDtx_shunt2  tx_well_shunt2  tx_nbl_shunt  vss isolbox l=41.4u w=28.4u
XDtx_shunt3  tx_well_shunt3  tx_nbl_shunt  vss isolbox l=41.4u w=28.4u
XDbt_series1 bt_well_series1 bt_nbl_series vss isolbox l=84.7u w=22.4u
XDbt_series2 bt_well_series2 bt_nbl_series vss isolbox l=84.7u w=22.4u
XDbt_series3 bt_well_series3 bt_nbl_series vss isolbox l=84.7u w=22.4u
XDbt_shunt1  bt_well_shunt1  bt_nbl_shunt  vss isolbox l=41.4u w=28.4u
XDbt_shunt2  bt_well_shunt2  bt_nbl_shunt  vss isolbox l=41.4u w=28.4u
XDbt_shunt3  bt_well_shunt3  bt_nbl_shunt  vss isolbox l=41.4u w=28.4u

* ---- antenna match -------------------------------------------------------------
* The shunt inductor tunes out the off throws and wells at ANT. It is lumped
* with Q of 10 and sits outside the drawn core. It was 6 nH on the schematic;
* the drawn DC blocks' bottom plates add about 0.25 pF a throw, so 3.5 nH.
Xant_match ant vss ind_q10 l=3.5n

.ends sp3t
