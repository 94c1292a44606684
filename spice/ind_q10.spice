* ------------------------------------------------------------------------------
* ind_q10.spice      lumped inductor with Q of 10 at 2.45 GHz
* ------------------------------------------------------------------------------

.subckt ind_q10 a b l=1n
L1 a mid {l}
R1 mid b {1.5393804e9*l}
.ends ind_q10
