* ----------------------------------------------------------------------------
* nitid_throw.spice  top cell, taps joined to their pins
* ----------------------------------------------------------------------------

.subckt nitid_throw ant tx bt rxo vdd vss vddd m2 m1 m0 test clk rst_n sdo
xcore ant tx bt rxo tx bt rxo vdd vss vddd m2 m1 m0 test clk rst_n sdo nitid_core
.ends
