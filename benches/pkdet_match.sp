pkdet_match: rise difference of detectors A and B with one tone into both
* ----------------------------------------------------------------------------
* pkdet_match.sp     detector pair matching at the RX step's level
* ----------------------------------------------------------------------------

.include $ROOT/build/xschem/refpads.spice
.include $ROOT/build/xschem/cmp_sa.spice

* ---- tone -----------------------------------------------------------------
* At the RX step near its threshold, 10 dBm at the port and 11.3 dB of loss
* leave 0.272 V at ANT. Both detectors hang on the output of one tap, so the
* tap's transfer sets each corner's level while its own mismatch, which the
* pad band carries, moves both alike. With two detectors on it, the tap
* needs 0.307 V at ANT for the level one detector sees in the circuit at tt
* (148 mV). The second level, 0.5 dB higher, gives each corner's slope from
* the same run.
.param freq    = 2.45e9
.param ant     = 0.307
.param step_db = 0.5
.param ant_up  = {ant * 10**(step_db / 20)}

* ---- supplies ----------------------------------------------------------------
Vsupply         vdd_source  0    {vdd}
Rsupply         vdd_source  vdd  0.2
Vsupply_digital vddd_source 0    {vddd}
Rsupply_digital vddd_source vddd 0.5

* ---- detector bias, 10 uA into the bias block's diode --------------------------
Ibias  vdd ibias 10u
Xmbias ibias ibias 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
Ven    en_source 0 {vdd}
Ren    en_source en 1k

* ---- one tone into both detectors ----------------------------------------------
* The pads stay off, their output grounded.
Venvelope envelope 0 pwl(0 0 2n 0 2.2n {ant} 22n {ant} 22.2n {ant_up} 42n {ant_up})
* ANT is driven as in the test, the port's 50 ohm source in parallel with
* the 50 ohm ANT load, so 25 ohm; the tap loads it by under 0.5 %.
Btone ant_emf 0 v = v(envelope) * sin(2 * pi * freq * time)
Rant  ant_emf ant 25
Xtap  ant 0 0 0 0 en bias vdd 0 tap 0 refpads

Xdut tap tap peaka peakb bias en ibias vdd 0 pkdet_pair

* ---- loads: wire to the comparator, and the comparator idle ---------------------
Cwire_a peaka 0 10f
Cwire_b peakb 0 10f
Xcmp    peaka peakb strobe cmp vddd 0 cmp_sa
Rstrobe strobe 0 100

* Trap at 12 points a cycle, as in the model's detector deck.
.option reltol=1e-3 method=trap

.control
tran 34p 42n 0 34p
rusage time
meas tran idle_a avg v(peaka) from=1n to=2n
meas tran idle_b avg v(peakb) from=1n to=2n
meas tran low_a  avg v(peaka) from=20n to=22n
meas tran low_b  avg v(peakb) from=20n to=22n
meas tran high_a avg v(peaka) from=40n to=42n
meas tran high_b avg v(peakb) from=40n to=42n
meas tran vin    pp v(tap) from=20n to=22n

* ---- rises, their difference and the slope ----
let rise_a_mv = (low_a - idle_a) * 1e3
let rise_b_mv = (low_b - idle_b) * 1e3
let diff_mv = rise_a_mv - rise_b_mv
let slope_mv_db = ((high_a - low_a) + (high_b - low_b)) * 1e3 / (2 * 0.5)
let diff_db = abs(diff_mv) / slope_mv_db
let input_mv = vin / 2 * 1e3
echo "input_mv = $&input_mv"
echo "rise_a_mv = $&rise_a_mv"
echo "rise_b_mv = $&rise_b_mv"
echo "diff_mv = $&diff_mv"
echo "slope_mv_db = $&slope_mv_db"
echo "diff_db = $&diff_db"
.endc

.end
