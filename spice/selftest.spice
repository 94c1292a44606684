* ----------------------------------------------------------------------------
* selftest.spice     reference pads, peak detectors and verdict comparator
* ----------------------------------------------------------------------------

.subckt selftest ant tref ps0 ps1 ps2 det_en ibias strobe cmp vdd vddd vss

* ---- tap and pads ----
xpads ant tref ps0 ps1 ps2 det_en bias vdd vss outa outb refpads

* ---- detectors ----
xdet outa outb peaka peakb bias det_en ibias vdd vss pkdet_pair
cwire_a peaka vss 10f
cwire_b peakb vss 10f

* ---- verdict ----
xcmp peaka peakb strobe cmp vddd vss cmp_sa

* ---- comparator supply decoupling ----
* The StrongARM draws its strobe current edge from here rather than through
* the vddd pin's bond wire and the supply's own resistance.
xdecap vddd vss cap_cmim w=55e-6 l=55e-6 m=1

.ends selftest
