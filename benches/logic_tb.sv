// ----------------------------------------------------------------------------
// logic_tb.sv  self-checking bench of the self-test sequencer
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

// ----------------------------------------------------------------------------
// Macro test response
// ----------------------------------------------------------------------------

// The mux output follows the selected detector and is clamped low while
// test_en is low. A lane in lane_stuck has a gate that never conducts, so while
// sel names only that lane the mux output keeps its last value. The
// comparator reverses from fail to pass in rise_ps and from pass to fail in
// fall_ps, and a reversal is dropped if its input returns before it ends.
module selftest_macro (
    input  logic       test_en,
    input  logic [4:0] sel,
    input  logic [3:0] lane_pass,
    input  logic [3:0] lane_stuck,
    input  logic       dummy_pass,
    input  int         rise_ps,
    input  int         fall_ps,
    output logic       comp
);

    logic decision = 1'b0;
    logic [3:0] lanes_open;

    assign lanes_open = sel[4:1] & ~lane_stuck;

    always @* begin
        if (!test_en)
            decision = 1'b0;
        else if (sel[0])
            decision = dummy_pass;
        else if (|lanes_open)
            decision = |(lanes_open & lane_pass);
    end

    initial comp = 1'b0;

    always begin
        @(decision);
        while (decision !== comp) begin
            fork
                #(comp ? fall_ps : rise_ps) comp = decision;
                @(decision);
            join_any
            disable fork;
        end
    end

endmodule

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------

module logic_tb;

    localparam int PERIOD_PS  = 2000;
    localparam int SETUP_PS   = 60;
    localparam int HOLD_PS    = 30;
    localparam int MIN_HIGH   = 2 * PERIOD_PS;
    localparam int MIN_LOW    = 2 * PERIOD_PS;
    localparam int RECOVERY   = 2 * PERIOD_PS;
    localparam int WAKE       = 4;
    localparam int LANE       = 3;
    localparam int RUN_CYCLES = WAKE + 4 * LANE + 1;
    localparam int TIMEOUT    = 40;

    // comparator reversal times
    localparam int RISE_PS      = 3000;
    localparam int FALL_PS      = 1700;
    localparam int RISE_SLOW_PS = 3600;
    localparam int FALL_SLOW_PS = 1900;

    logic       tclk = 1'b0;
    logic       test_rst_n = 1'b0;
    logic       test_start = 1'b0;
    logic       comp;
    logic       comp_seen;
    logic       test_en;
    logic [4:0] sel;
    logic [3:0] test_pass;
    logic       test_done;

    logic [3:0] lane_pass  = 4'b0000;
    logic [3:0] lane_stuck = 4'b0000;
    logic       dummy_pass = 1'b0;
    int         rise_ps    = RISE_PS;
    int         fall_ps    = FALL_PS;

    int         seed       = 1729;
    int         failures   = 0;
    int         checks     = 0;
    int         runs_seen  = 0;

    always #(PERIOD_PS / 2) tclk = ~tclk;

    selftest_seq dut (
        .tclk       (tclk),
        .test_rst_n (test_rst_n),
        .test_start (test_start),
        .comp       (comp_seen),
        .test_en    (test_en),
        .sel        (sel),
        .test_pass  (test_pass),
        .test_done  (test_done)
    );

    selftest_macro macro (
        .test_en    (test_en),
        .sel        (sel),
        .lane_pass  (lane_pass),
        .lane_stuck (lane_stuck),
        .dummy_pass (dummy_pass),
        .rise_ps    (rise_ps),
        .fall_ps    (fall_ps),
        .comp       (comp)
    );

    // ------------------------------------------------------------------------
    // Check helper
    // ------------------------------------------------------------------------

    string case_name = "power-up";

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("MISMATCH %0t ps [%s] %s: en=%b sel=%b pass=%b done=%b",
                     $time, case_name, what, test_en, sel, test_pass, test_done);
        end
    endtask

    // ------------------------------------------------------------------------
    // Synchronizer metastability
    // ------------------------------------------------------------------------

    // A test_start change inside a flop's setup or hold window leaves the
    // first synchronizer flop at a seeded random value, as a metastable flop
    // that resolves either way before the next edge.
    time start_change = 0;
    int  window_hits  = 0;

    always @(test_start) start_change = $time;

    always @(posedge tclk) begin : metastable
        time edge_time;
        bit  value;
        edge_time = $time;
        #(HOLD_PS + 1);
        if (start_change > edge_time - SETUP_PS && start_change <= edge_time + HOLD_PS) begin
            value = $random(seed);
            window_hits++;
            force dut.start_meta = value;
            #1 release dut.start_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Run cycles
    // ------------------------------------------------------------------------

    // run cycle counted from the first with test_en high, set on the falling
    // edge, so it already names the cycle that the next rising edge ends
    int cycle = 0;

    function automatic logic [4:0] run_sel(input int run_cycle);
        if (run_cycle < WAKE || (run_cycle - WAKE) % LANE == 0)
            return 5'b00001;
        return 5'b00010 << ((run_cycle - WAKE) / LANE);
    endfunction

    // what the rising edge at the end of a run cycle latches from comp:
    // 4 for the dummy check, a lane number, or -1 for nothing
    function automatic int latched(input int run_cycle);
        if (run_cycle == WAKE - 1)
            return 4;
        if (run_cycle >= WAKE && (run_cycle - WAKE) % LANE == LANE - 1)
            return (run_cycle - WAKE) / LANE;
        return -1;
    endfunction

    // ------------------------------------------------------------------------
    // comp setup window at the latching edges
    // ------------------------------------------------------------------------

    // A comp change within SETUP_PS before an edge that latches it resolves
    // at random to the old value (comp_seen changes only after the hold
    // window) or to the new one. The latched bit is then taken as don't-care:
    // the result check accepts only the old or the new value in that bit and
    // compares every other bit exactly.
    time        last_edge      = 0;
    int         aperture_hits  = 0;
    int         resolved_old   = 0;
    int         resolved_new   = 0;
    logic [3:0] dont_care      = 4'b0000;
    logic       dummy_unsure   = 1'b0;

    always @(posedge tclk) last_edge = $time;

    initial comp_seen = 1'b0;

    always @(comp) begin : aperture
        time to_edge;
        int  target;
        to_edge = last_edge + PERIOD_PS - $time;
        target  = test_en ? latched(cycle - 1) : -1;
        if (target >= 0 && to_edge > 0 && to_edge <= SETUP_PS) begin
            aperture_hits++;
            if (target == 4)
                dummy_unsure = 1'b1;
            else
                dont_care[target] = 1'b1;
            if ($random(seed) & 1) begin
                resolved_new++;
                comp_seen = comp;
            end else begin
                resolved_old++;
                comp_seen <= #(to_edge + HOLD_PS) comp;
            end
        end else begin
            comp_seen = comp;
        end
    end

    // The comparator must be back at fail when each lane's dummy step ends,
    // so every lane decision starts from the same state.
    always @(posedge tclk) begin
        if (test_rst_n && dut.reset_n && test_en && !dummy_pass
            && cycle - 1 >= WAKE && (cycle - 1 - WAKE) % LANE == 0)
            check(comp_seen === 1'b0,
                  $sformatf("comp not at fail after the dummy step of lane %0d",
                            (cycle - 1 - WAKE) / LANE + 1));
    end

    // ------------------------------------------------------------------------
    // Output monitor
    // ------------------------------------------------------------------------

    // Outputs change on the rising edge, so they are read on the falling one
    logic       last_en   = 1'b0;
    logic       last_done = 1'b0;
    logic [3:0] last_pass = 4'b0000;
    logic [3:0] expect_pass;
    logic [3:0] lane_result;
    logic       result_ok;

    always @(negedge tclk) begin
        if (!test_rst_n || !dut.reset_n) begin
            check(test_en === 1'b0 && sel === 5'b00001 && test_pass === 4'b0000
                  && test_done === 1'b0, "outputs not cleared in reset");
            last_en   = 1'b0;
            last_done = 1'b0;
            last_pass = 4'b0000;
        end else begin
            check($onehot(sel), "sel not one-hot");
            check(!$isunknown({test_en, sel, test_pass, test_done}), "unknown output");

            if (test_en && !last_en) begin
                cycle        = 0;
                dont_care    = 4'b0000;
                dummy_unsure = 1'b0;
            end

            if (test_en) begin
                check(sel === run_sel(cycle), $sformatf("sel wrong in run cycle %0d", cycle));
                check(test_done === 1'b0 && test_pass === 4'b0000,
                      "done or pass not cleared during run");
                cycle++;
            end else begin
                check(sel === 5'b00001, "sel off the dummy while idle");
                if (last_en) begin
                    // a don't-care bit may read its lane's result or fail
                    lane_result = lane_pass & ~lane_stuck;
                    expect_pass = dummy_pass ? 4'b0000 : lane_result;
                    result_ok   = ((test_pass ^ expect_pass) & ~dont_care) == 4'b0000
                                  && (test_pass & ~lane_result & dont_care) == 4'b0000;
                    if (dummy_unsure)
                        result_ok = result_ok || test_pass === 4'b0000;
                    check(cycle + 1 == RUN_CYCLES, $sformatf("run lasted %0d cycles", cycle + 1));
                    check(test_done === 1'b1, "done not set after run");
                    check(result_ok, $sformatf("test_pass %b, expected %b, don't-care %b",
                                               test_pass, expect_pass, dont_care));
                    runs_seen++;
                end else begin
                    check(test_done === last_done && test_pass === last_pass,
                          "result not held while idle");
                end
            end

            last_en   = test_en;
            last_done = test_done;
            last_pass = test_pass;
        end
    end

    // ------------------------------------------------------------------------
    // Start to done delay
    // ------------------------------------------------------------------------

    time start_rise    = 0;
    time reset_release = 0;
    time run_begin     = 0;
    time run_start     = 0;
    time fall_min      = 1_000_000;
    time fall_max      = 0;
    time rise_min      = 1_000_000;
    time rise_max      = 0;

    always @(posedge test_start) start_rise = $time;
    always @(posedge dut.reset_n) reset_release = $time;

    always @(posedge test_en) begin
        run_begin = $time;
        run_start = start_rise;
    end

    always @(negedge test_done) begin
        if (test_rst_n && dut.reset_n) begin
            if ($time - start_rise < fall_min) fall_min = $time - start_rise;
            if ($time - start_rise > fall_max) fall_max = $time - start_rise;
            check($time - start_rise >= 2 * PERIOD_PS - HOLD_PS
                  && $time - start_rise <= 4 * PERIOD_PS,
                  "start to done fall outside 2 to 4 cycles");
        end
    end

    always @(posedge test_done) begin
        if (test_rst_n && dut.reset_n) begin
            check($time - run_begin == (RUN_CYCLES - 1) * PERIOD_PS,
                  "test_done not 16 cycles after test_en");
            if (run_start > reset_release) begin
                if ($time - run_start < rise_min) rise_min = $time - run_start;
                if ($time - run_start > rise_max) rise_max = $time - run_start;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus tasks
    // ------------------------------------------------------------------------

    task automatic reset_pulse();
        @(posedge tclk);
        #(PERIOD_PS / 3) test_rst_n = 1'b0;
        repeat (3) @(posedge tclk);
        #(PERIOD_PS / 3) test_rst_n = 1'b1;
        repeat (4) @(posedge tclk);
    endtask

    // Start a run whose rising edge sits phase_ps after a tclk rising edge
    task automatic start_at(input int phase_ps, input int high_ps);
        @(posedge tclk);
        #(phase_ps) test_start = 1'b1;
        #(high_ps)  test_start = 1'b0;
    endtask

    // Wait for the run to finish and expect exactly `runs` more to have ended
    task automatic finish(input int runs_before, input int runs);
        int count;
        count = 0;
        while (runs_seen < runs_before + runs && count < TIMEOUT * (runs + 1)) begin
            @(posedge tclk);
            count++;
        end
        repeat (8) @(posedge tclk);
        check(runs_seen == runs_before + runs,
              $sformatf("%0d runs ended, expected %0d", runs_seen - runs_before, runs));
    endtask

    task automatic one_run(input int phase_ps, input int high_ps);
        int runs_start;
        runs_start = runs_seen;
        start_at(phase_ps, high_ps);
        finish(runs_start, 1);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    int         runs_start;
    int         phases[$];
    int         hits_before;
    logic [3:0] alternating[5] = '{4'b0110, 4'b1001, 4'b0101, 4'b1010, 4'b1111};

    initial begin
        repeat (2) @(posedge tclk);
        #(PERIOD_PS / 3) test_rst_n = 1'b1;
        repeat (4) @(posedge tclk);

        // every lane pattern
        case_name = "lane pattern";
        for (int pattern = 0; pattern < 16; pattern++) begin
            lane_pass = pattern[3:0];
            one_run(700, MIN_HIGH);
        end

        // dummy reads pass
        case_name = "dummy pass";
        dummy_pass = 1'b1;
        for (int k = 0; k < 4; k++) begin
            lane_pass = (k == 0) ? 4'b1111 : 4'($random(seed));
            one_run(900, MIN_HIGH);
        end
        dummy_pass = 1'b0;

        // slowest comparator of the transistor runs, alternating lanes
        case_name = "slow comparator";
        rise_ps = RISE_SLOW_PS;
        fall_ps = FALL_SLOW_PS;
        foreach (alternating[i]) begin
            lane_pass = alternating[i];
            one_run(300, MIN_HIGH);
        end
        rise_ps = RISE_PS;
        fall_ps = FALL_PS;

        // A lane whose gate never conducts must read fail, whatever it and the
        // lane before it would read.
        case_name = "stuck lane gate";
        for (int k = 0; k < 4; k++) begin
            lane_stuck = 4'b0001 << k;
            lane_pass  = 4'b1111;
            one_run(600, MIN_HIGH);
            lane_pass  = 4'($random(seed)) | (4'b0001 << ((k + 3) % 4));
            one_run(600, MIN_HIGH);
        end
        lane_stuck = 4'b0110;
        lane_pass  = 4'b1111;
        one_run(600, MIN_HIGH);
        lane_stuck = 4'b0000;

        // Every reversal to pass ends 30 ps before the latching edge, inside
        // the setup window: the bench must see it on every run and the
        // sequencer must latch old or new values only.
        case_name = "comp in setup window";
        hits_before = aperture_hits;
        rise_ps = 2 * PERIOD_PS - SETUP_PS / 2;
        for (int k = 0; k < 8; k++) begin
            lane_pass = (k == 0) ? 4'b1111 : 4'($random(seed)) | 4'b0001;
            one_run(800, MIN_HIGH);
        end
        rise_ps = RISE_PS;
        check(aperture_hits - hits_before >= 8, "comp never changed in a setup window");
        check(resolved_old > 0 && resolved_new > 0, "setup window never resolved both ways");

        // reset in the middle of a run
        case_name = "reset mid-run";
        for (int k = 0; k < 4; k++) begin
            lane_pass = 4'b1111;
            start_at(500, MIN_HIGH);
            repeat (6 + 4 * k) @(posedge tclk);
            #(PERIOD_PS / 4) test_rst_n = 1'b0;
            #20;
            check(test_en === 1'b0 && sel === 5'b00001 && test_pass === 4'b0000
                  && test_done === 1'b0, "reset did not clear outputs at once");
            repeat (2) @(posedge tclk);
            #(PERIOD_PS / 4) test_rst_n = 1'b1;
            repeat (3) @(posedge tclk);
            check(test_en === 1'b0 && test_done === 1'b0, "run resumed after reset");

            lane_pass = 4'b0101;
            one_run(PERIOD_PS / 4, MIN_HIGH);
        end

        // test_start during a run
        case_name = "start during run";
        for (int k = 0; k < 4; k++) begin
            runs_start = runs_seen;
            lane_pass = 4'b0011 << k;
            start_at(400, MIN_HIGH);
            repeat (4 + 3 * k) @(posedge tclk);
            #(250 * k) test_start = 1'b1;
            #(MIN_HIGH) test_start = 1'b0;
            finish(runs_start, 1);
            repeat (20) @(posedge tclk);
            check(runs_seen == runs_start + 1 && !test_en, "second run started");
        end

        // A start that rises during reset runs once if it stays high for
        // the minimum high time after the reset recovery.
        case_name = "start during reset";
        for (int k = 0; k < 4; k++) begin
            runs_start = runs_seen;
            lane_pass = 4'($random(seed));
            @(posedge tclk);
            fork
                begin
                    #(PERIOD_PS / 3) test_rst_n = 1'b0;
                    #(2 * PERIOD_PS) test_rst_n = 1'b1;
                end
                begin
                    #(k * PERIOD_PS + PERIOD_PS / 2) test_start = 1'b1;
                    #(PERIOD_PS / 3 + 2 * PERIOD_PS + RECOVERY + MIN_HIGH
                      - k * PERIOD_PS - PERIOD_PS / 2) test_start = 1'b0;
                end
            join
            finish(runs_start, 1);
        end

        // start edges across the tclk period at the minimum high time
        case_name = "start phase";
        for (int p = 0; p < PERIOD_PS; p += 50)
            phases.push_back(p);
        for (int p = PERIOD_PS - SETUP_PS - 10; p < PERIOD_PS; p += 5)
            phases.push_back(p);
        for (int p = 1; p <= HOLD_PS + 10; p += 5)
            phases.push_back(p);
        foreach (phases[i]) begin
            lane_pass = 4'($random(seed));
            dummy_pass = ($random(seed) & 7) == 0;
            one_run(phases[i], MIN_HIGH);
        end
        dummy_pass = 1'b0;

        // start held through a run, low for the minimum low time, high again
        case_name = "minimum low time";
        phases.delete();
        for (int p = 0; p < PERIOD_PS; p += 125)
            phases.push_back(p);
        for (int p = PERIOD_PS - SETUP_PS - 5; p < PERIOD_PS + HOLD_PS + 5; p += 10)
            phases.push_back(p % PERIOD_PS);
        foreach (phases[i]) begin
            runs_start = runs_seen;
            lane_pass = 4'($random(seed));
            start_at(phases[i], (RUN_CYCLES + 7) * PERIOD_PS);
            #(MIN_LOW) test_start = 1'b1;
            #(MIN_HIGH) test_start = 1'b0;
            finish(runs_start, 2);
        end

        // ----------------------------------------------------------------
        // Summary
        // ----------------------------------------------------------------

        if (checks < 1000 || runs_seen < 100 || window_hits == 0) begin
            failures++;
            $display("MISMATCH bench ran too little: %0d checks, %0d runs, %0d window hits",
                     checks, runs_seen, window_hits);
        end
        $display("checks = %0d", checks);
        $display("runs = %0d", runs_seen);
        $display("setup_window_hits = %0d", window_hits);
        $display("comp_setup_window_hits = %0d", aperture_hits);
        $display("comp_resolved_old = %0d", resolved_old);
        $display("comp_resolved_new = %0d", resolved_new);
        $display("start_to_done_fall_min_cycles = %0.2f", real'(fall_min) / PERIOD_PS);
        $display("start_to_done_fall_max_cycles = %0.2f", real'(fall_max) / PERIOD_PS);
        $display("start_to_done_rise_min_cycles = %0.2f", real'(rise_min) / PERIOD_PS);
        $display("start_to_done_rise_max_cycles = %0.2f", real'(rise_max) / PERIOD_PS);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
