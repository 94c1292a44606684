refpads_thr: pad thresholds against their bands at 2.45 GHz
* ----------------------------------------------------------------------------
* refpads_thr.sp     pad thresholds and the tap's transfer
* ----------------------------------------------------------------------------

.include $ROOT/spice/selftest.spice
.include $ROOT/build/xschem/pkdet_pair.spice
.include $ROOT/build/xschem/cmp_sa.spice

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
* 100 Newton iterations. The extraction leaves each rsil body as a node of
* its own with capacitance alone, which stopped the operating point at
* ss_cold, so every node gets 1 Tohm to ground.
.option itl1=500 itl6=500 rshunt=1e12

.control
op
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
let tap_db = ac1.tap_db
let thr_tx_db = tap_db - ac1.pad_tx_db
let thr_bt_db = tap_db - ac2.pad_bt_db
let thr_rx_db = tap_db - pad_rx_db

* ---- distance to the nearer band edge ----
* Bands of the specification: TX and BT 2.99 dB to 3.49 dB, RX 11.02 dB to
* 11.52 dB.
let margin_tx = min(thr_tx_db - 2.99, 3.49 - thr_tx_db)
let margin_bt = min(thr_bt_db - 2.99, 3.49 - thr_bt_db)
let margin_rx = min(thr_rx_db - 11.02, 11.52 - thr_rx_db)
let band_margin_db = min(margin_tx, min(margin_bt, margin_rx))
print tap_db thr_tx_db thr_bt_db thr_rx_db band_margin_db
.endc
.end
