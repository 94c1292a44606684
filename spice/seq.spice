* ----------------------------------------------------------------------------
* seq.spice          sequencer RTL under d_cosim, stdcell output buffers
* ----------------------------------------------------------------------------

.subckt seq test clk rst_n cmp tm ts1 ts0 strobe sdo vddd vss

* input bridges
ain [test clk rst_n cmp] [test_d clk_d rst_n_d cmp_d] seq_in
* equal thresholds leave no unknown band, because Icarus counts 0 to X and X to 1 as two clock edges
.model seq_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12

* logic
acore [test_d clk_d rst_n_d cmp_d] [tm_d ts1_d ts0_d strobe_d sdo_d] seq_core
.model seq_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/seq.vvp"]

* output bridges and buffers
aout [tm_d ts1_d ts0_d strobe_d sdo_d] [tm_a ts1_a ts0_a strobe_a sdo_a] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ input_load=1e-15 t_rise=100e-12 t_fall=100e-12
xbuf_tm     tm     tm_a     vddd vss sg13g2_buf_2
xbuf_ts1    ts1    ts1_a    vddd vss sg13g2_buf_2
xbuf_ts0    ts0    ts0_a    vddd vss sg13g2_buf_2
xbuf_strobe strobe strobe_a vddd vss sg13g2_buf_2
xbuf_sdo    sdo    sdo_a    vddd vss sg13g2_buf_2

.ends seq
