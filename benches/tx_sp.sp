TX throw S-parameters at 2.45 GHz
* ----------------------------------------------------------------------------
* tx_sp.sp          TX throw S-parameters at 2.45 GHz
* ----------------------------------------------------------------------------

.include $ROOT/spice/sp3t.spice

* ---- supplies ----------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vss    vss    0 0

* ---- TX mode controls ----------------------------------------------------------
Vtx_en  tx_en  0 {vdd}
Vtx_enb tx_enb 0 0
Vbt_en  bt_en  0 0
Vbt_enb bt_enb 0 {vdd}

* ---- switch and loads --------------------------------------------------------
Xdut ant tx bt tx_en tx_enb bt_en bt_enb vdd vss sp3t
Crx_off ant vss 150f

* ---- ports -------------------------------------------------------------------
Vport1 tx  0 dc 0 ac 1 portnum 1 z0 50
Vport2 ant 0 dc 0 ac 1 portnum 2 z0 50
Vport3 bt  0 dc 0 ac 1 portnum 3 z0 50

.control
sp lin 1 2.45e9 2.45e9
let il  = -db(s_2_1)
let iso = -db(s_3_1)
let rl  = -db(s_1_1)
echo "il_db = $&il"
echo "iso_bt_db = $&iso"
echo "rl_db = $&rl"
.endc

.end
