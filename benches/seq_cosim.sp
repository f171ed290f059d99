seq_cosim  self-test sequencer in d_cosim through kit cell pin buffers
* ----------------------------------------------------------------------------
* seq_cosim.sp  sequencer co-simulation with two runs
* ----------------------------------------------------------------------------

* signoff supplies the kit's sg13g2_stdcell.spice with the cells; a plain
* ngspice run includes it ahead of this file.
.include $ROOT/spice/selftest_io.spice

.model seqcore d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/selftest_seq.vvp"]
+ delay=10p

* ----------------------------------------------------------------------------
* supply and tester pins
* ----------------------------------------------------------------------------

Vdd      vdd      0  {vdd}
Vhalf    half     0  {vdd/2}

* 500 MHz test clock with 50 ps edges through 50 ohm
Vclk     clk_src  0  pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
Rclk     clk_src  tclk  50

Vrst     rst_src  0  pwl(0 0  4n 0  4.05n {vdd})
Rrst     rst_src  test_rst_n  50

* run one at 10 ns, run two at 50 ns
Vstart   start_src  0  pwl(0 0  10n 0  10.05n {vdd}  16n {vdd}  16.05n 0
+                      50n 0  50.05n {vdd}  56n {vdd}  56.05n 0)
Rstart   start_src  test_start  50

* Run one latches the dummy at 22.6 ns and the lanes at 28.6, 34.6, 40.6 and
* 46.6 ns: dummy fail, lanes 1010. Run two latches the dummy at 62.6 ns and
* holds comp high, so the dummy reads pass and every lane reads pass.
Vcomp    comp_src  0  pwl(0 0  25.6n 0  25.65n {vdd}  29.6n {vdd}  29.65n 0
+                     37.6n 0  37.65n {vdd}  41.6n {vdd}  41.65n 0
+                     56n 0  56.05n {vdd}  90n {vdd}  90.05n 0)
Rcomp    comp_src  comp  50

* ----------------------------------------------------------------------------
* sequencer and loads
* ----------------------------------------------------------------------------

Xseq tclk test_rst_n test_start comp test_en sel0 sel1 sel2 sel3 sel4
+    test_pass0 test_pass1 test_pass2 test_pass3 test_done vdd 0 selftest_io

Cen      test_en     0  50f
Csel0    sel0        0  50f
Csel1    sel1        0  50f
Csel2    sel2        0  50f
Csel3    sel3        0  50f
Csel4    sel4        0  50f
Cpass0   test_pass0  0  50f
Cpass1   test_pass1  0  50f
Cpass2   test_pass2  0  50f
Cpass3   test_pass3  0  50f
Cdone    test_done   0  50f

* ----------------------------------------------------------------------------
* run and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(test_en) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(test_pass0)
+ v(test_pass1) v(test_pass2) v(test_pass3) v(test_done) v(comp) v(tclk) v(half)
tran 5p 92n

* run one ends at 46.6 ns and run two at 86.6 ns
meas tran p0_run1   find v(test_pass0) at=52n
meas tran p1_run1   find v(test_pass1) at=52n
meas tran p2_run1   find v(test_pass2) at=52n
meas tran p3_run1   find v(test_pass3) at=52n
meas tran done_run1 find v(test_done)  at=52n
meas tran p0_run2   find v(test_pass0) at=91n
meas tran p1_run2   find v(test_pass1) at=91n
meas tran p2_run2   find v(test_pass2) at=91n
meas tran p3_run2   find v(test_pass3) at=91n
meas tran done_run2 find v(test_done)  at=91n
meas tran done_mid2 find v(test_done)  at=70n
meas tran tdone1    when v(test_done)=v(half) rise=1
meas tran tdone2    when v(test_done)=v(half) rise=2
meas tran half      find v(half) at=1n

let run1_pass = (p0_run1 gt half) + 2*(p1_run1 gt half) + 4*(p2_run1 gt half) + 8*(p3_run1 gt half)
let run2_pass = (p0_run2 gt half) + 2*(p1_run2 gt half) + 4*(p2_run2 gt half) + 8*(p3_run2 gt half)
let run1_done = done_run1 gt half
let run2_done = done_run2 gt half
let run2_done_mid = done_mid2 gt half
let run1_done_ns = tdone1 * 1e9
let run2_done_ns = tdone2 * 1e9
echo "run1_test_pass = $&run1_pass"
echo "run1_test_done = $&run1_done"
echo "run1_done_ns = $&run1_done_ns"
echo "run2_test_pass = $&run2_pass"
echo "run2_test_done = $&run2_done"
echo "run2_done_ns = $&run2_done_ns"
echo "run2_done_cleared = $&run2_done_mid"
.endc

.end
