TX and BT throw alone, on, S-parameters at 2.45 GHz
* ----------------------------------------------------------------------------
* sw_throw_sp.sp    on-arm loss of one throw
* ----------------------------------------------------------------------------

* ---- supplies ----------------------------------------------------------------
Vsupply         vdd_source  0    {vdd}
Rsupply         vdd_source  vdd  0.2
Vsupply_digital vddd_source 0    {vddd}
Rsupply_digital vddd_source vddd 0.5

* ---- controls -----------------------------------------------------------------
* The bench stands in for the decoder: en high, enb low, each through 1 kOhm.
Ven  en_source  0 {vdd}
Venb enb_source 0 0
Ren  en_source  en  1k
Renb enb_source enb 1k

* ---- throw --------------------------------------------------------------------
Xdut ant rf en enb vdd 0
+    well_series1 well_series2 well_series3
+    well_shunt1 well_shunt2 well_shunt3
+    nbl_series nbl_shunt sw_throw

* ---- isolated wells ------------------------------------------------------------
* The throw's layout draws no isolbox, so the well diodes sit here, sized to
* the drawn p-wells (inner size plus the isolbox's 1.05 um ring on each side).
XDseries1 well_series1 nbl_series 0 isolbox l=84.7u w=22.4u
XDseries2 well_series2 nbl_series 0 isolbox l=84.7u w=22.4u
XDseries3 well_series3 nbl_series 0 isolbox l=84.7u w=22.4u
XDshunt1  well_shunt1  nbl_shunt  0 isolbox l=41.4u w=28.4u
XDshunt2  well_shunt2  nbl_shunt  0 isolbox l=41.4u w=28.4u
XDshunt3  well_shunt3  nbl_shunt  0 isolbox l=41.4u w=28.4u

* ---- ports -------------------------------------------------------------------
Vport1 rf  0 dc 0 ac 1 portnum 1 z0 50
Vport2 ant 0 dc 0 ac 1 portnum 2 z0 50

.control
sp lin 1 2.45e9 2.45e9
let il = -db(s_2_1)
let rl = -db(s_1_1)
echo "il_db = $&il"
echo "rl_db = $&rl"
.endc

.end
