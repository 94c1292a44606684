pads_ac: reference tap and pads at 2.45 GHz
* ----------------------------------------------------------------------------
* pads_ac.sp         tap, pads and detector inputs at 2.45 GHz
* ----------------------------------------------------------------------------


.include $ROOT/spice/selftest.spice

* ---- supplies ----
vvdd  vdd  0 {vdd}
vvddd vddd 0 {vddd}
vvss  vss  0 0

* ---- detector bias, 10 uA into the bias block's diode ----
ibias vdd ibias 10u
xmbias ibias ibias vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1

* ---- tester ----
* ANT is the reference of tap A. tref carries emf / 2 from a 50 ohm source
* into the board's 50 ohm, so the pads are taken against 0.5 V of emf.
vant  ant_src  0 dc 0 ac 1
rant  ant_src  ant  50
vref  tref_src 0 dc 0 ac 1
rsrc  tref_src tref 50
rterm tref     0    50

* ---- test mode controls ----
vdet  det_en 0 {vdd}
vsel0 sel0   0 0
vsel1 sel1   0 0
vsel2 sel2   0 0
bps0  ps0    0 v=v(vdd)*v(sel0)
bps1  ps1    0 v=v(vdd)*v(sel1)
bps2  ps2    0 v=v(vdd)*v(sel2)
vstb  strobe 0 0

xst ant tref ps0 ps1 ps2 det_en ibias strobe cmp vdd vddd vss selftest

* The operating point at ff, -40 C and 3.6 V takes more than the default
* 100 Newton iterations.
.option itl1=500 itl6=500

.control
op
print v(xst.peaka) v(xst.peakb) v(xst.bias) v(xst.xcmp.prep) v(xst.xcmp.prem) v(xst.xcmp.ptail) v(xst.xcmp.vref) v(xst.xcmp.vcm) v(xst.xdet.rstga) v(xst.xdet.rstgb) @vvddd[i]
alter vsel0 dc = 1
ac lin 1 2.45g 2.45g
let tap_db = db(v(xst.outa)/v(ant))
let pad_tx_db = db(2 * v(xst.outb))
alter vsel0 dc = 0
alter vsel1 dc = 1
ac lin 1 2.45g 2.45g
let pad_bt_db = db(2 * v(xst.outb))
alter vsel1 dc = 0
alter vsel2 dc = 1
ac lin 1 2.45g 2.45g
let pad_rx_db = db(2 * v(xst.outb))
let tref_load_db = db(2 * v(tref))
let tap_db = ac1.tap_db
let pad_tx_db = ac1.pad_tx_db
let pad_bt_db = ac2.pad_bt_db
let thr_tx_db = tap_db - pad_tx_db
let thr_bt_db = tap_db - pad_bt_db
let thr_rx_db = tap_db - pad_rx_db
print tap_db pad_tx_db pad_bt_db pad_rx_db tref_load_db thr_tx_db thr_bt_db thr_rx_db
.endc
.end
