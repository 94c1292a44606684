* ----------------------------------------------------------------------------
* nitid_throw.spice  top cell of the front end
* ----------------------------------------------------------------------------

.subckt nitid_throw ant tx bt rxo tref vdd vss vddd m2 m1 m0 test clk rst_n sdo

* ---- switch throws ----
xsw    ant tx bt tx_en tx_enb bt_en bt_enb vdd vss                    sp3t
xrx    ant rxo rx_en rx_enb lna_en byp bypb vb vcas vdd vss           rx_chain

* ---- bias ----
xbias  lna_en det_en vdd vss vb vcas ibias                            bias_cgm

* ---- mode decoder and level shifters ----
xdec   m2 m1 m0 tm ts1 ts0 vddd tx_en tx_enb bt_en bt_enb rx_en rx_enb
+      lna_en byp bypb det_en ps0 ps1 ps2 vdd vss                      decoder
xls_tm  tm_l  tm  tm_b  vddd vdd vss                                  lshift
xls_ts1 ts1_l ts1 ts1_b vddd vdd vss                                  lshift
xls_ts0 ts0_l ts0 ts0_b vddd vdd vss                                  lshift

* ---- self-test ----
xst    ant tref ps0 ps1 ps2 det_en ibias strobe cmp vdd vddd vss selftest
xseq   test clk rst_n cmp tm_l ts1_l ts0_l strobe sdo vddd vss        seq

.ends
