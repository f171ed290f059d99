* ----------------------------------------------------------------------------
* selftest_io.spice  self-test sequencer with kit cell pin buffers
* ----------------------------------------------------------------------------

* The deck brings the kit's sg13g2_stdcell.spice (signoff supplies it) and
* defines the d_cosim model seqcore, because only the deck knows where the
* build folder is.

.subckt selftest_io tclk test_rst_n test_start comp test_en sel0 sel1 sel2
+ sel3 sel4 test_pass0 test_pass1 test_pass2 test_pass3 test_done vdd vss

* ----------------------------------------------------------------------------
* input buffers
* ----------------------------------------------------------------------------

* The bridge thresholds sit at mid supply on a full-swing cell output, so the
* logic never sees an unknown level.
Xbin_clk    tclk_buf   tclk        vdd  vss  sg13g2_buf_1
Xbin_rst    rst_buf    test_rst_n  vdd  vss  sg13g2_buf_1
Xbin_start  start_buf  test_start  vdd  vss  sg13g2_buf_1
Xbin_comp   comp_buf   comp        vdd  vss  sg13g2_buf_1

Ain  [tclk_buf rst_buf start_buf comp_buf] [d_tclk d_rst d_start d_comp] seq_in
.model seq_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=50p fall_delay=50p

* ----------------------------------------------------------------------------
* sequencer
* ----------------------------------------------------------------------------

* Icarus maps the ports inputs first, then outputs, each vector MSB first
Aseq [d_tclk d_rst d_start d_comp]
+    [d_en d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_pass3 d_pass2 d_pass1 d_pass0 d_done]
+    seqcore

* ----------------------------------------------------------------------------
* output buffers
* ----------------------------------------------------------------------------

Aout [d_en d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_pass0 d_pass1 d_pass2 d_pass3 d_done]
+    [en_int sel0_int sel1_int sel2_int sel3_int sel4_int
+     pass0_int pass1_int pass2_int pass3_int done_int] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=50p t_fall=50p

* buf_4 on the mux controls for the transmission gates and 50 fF of wire
Xbout_en    test_en     en_int     vdd  vss  sg13g2_buf_4
Xbout_sel0  sel0        sel0_int   vdd  vss  sg13g2_buf_4
Xbout_sel1  sel1        sel1_int   vdd  vss  sg13g2_buf_4
Xbout_sel2  sel2        sel2_int   vdd  vss  sg13g2_buf_4
Xbout_sel3  sel3        sel3_int   vdd  vss  sg13g2_buf_4
Xbout_sel4  sel4        sel4_int   vdd  vss  sg13g2_buf_4

* buf_2 on the tester-facing flags
Xbout_p0    test_pass0  pass0_int  vdd  vss  sg13g2_buf_2
Xbout_p1    test_pass1  pass1_int  vdd  vss  sg13g2_buf_2
Xbout_p2    test_pass2  pass2_int  vdd  vss  sg13g2_buf_2
Xbout_p3    test_pass3  pass3_int  vdd  vss  sg13g2_buf_2
Xbout_done  test_done   done_int   vdd  vss  sg13g2_buf_2

.ends selftest_io
