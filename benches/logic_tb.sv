// ----------------------------------------------------------------------------
// logic_tb.sv  self-checking bench of the self-test sequencer
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

// ----------------------------------------------------------------------------
// Macro test response
// ----------------------------------------------------------------------------

// The comparator follows the selected detector after delay_ps and is clamped
// low while test_en is low.
module selftest_macro (
    input  logic       test_en,
    input  logic [4:0] sel,
    input  logic [3:0] lane_pass,
    input  logic       dummy_pass,
    input  int         delay_ps,
    output logic       comp
);

    logic decision;

    always @* begin
        if (!test_en)
            decision = 1'b0;
        else if (sel[0])
            decision = dummy_pass;
        else
            decision = |(sel[4:1] & lane_pass);
    end

    initial comp = 1'b0;

    always @(decision)
        comp <= #(delay_ps) decision;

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
    localparam int RUN_CYCLES = 12;
    localparam int TIMEOUT    = 40;

    logic       tclk = 1'b0;
    logic       test_rst_n = 1'b0;
    logic       test_start = 1'b0;
    logic       comp;
    logic       test_en;
    logic [4:0] sel;
    logic [3:0] test_pass;
    logic       test_done;

    logic [3:0] lane_pass  = 4'b0000;
    logic       dummy_pass = 1'b0;
    int         delay_ps   = 1500;

    int         seed       = 1729;
    int         failures   = 0;
    int         checks     = 0;
    int         runs_seen  = 0;

    always #(PERIOD_PS / 2) tclk = ~tclk;

    selftest_seq dut (
        .tclk       (tclk),
        .test_rst_n (test_rst_n),
        .test_start (test_start),
        .comp       (comp),
        .test_en    (test_en),
        .sel        (sel),
        .test_pass  (test_pass),
        .test_done  (test_done)
    );

    selftest_macro macro (
        .test_en    (test_en),
        .sel        (sel),
        .lane_pass  (lane_pass),
        .dummy_pass (dummy_pass),
        .delay_ps   (delay_ps),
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
    // Output monitor
    // ------------------------------------------------------------------------

    // Outputs change on the rising edge, so they are read on the falling one
    logic       last_en   = 1'b0;
    logic       last_done = 1'b0;
    logic [3:0] last_pass = 4'b0000;
    logic [3:0] expect_pass;
    int         cycle     = 0;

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

            if (test_en && !last_en)
                cycle = 0;

            if (test_en) begin
                check(sel === (cycle < 4 ? 5'b00001 : 5'b00010 << ((cycle - 4) / 2)),
                      $sformatf("sel wrong in run cycle %0d", cycle));
                check(test_done === 1'b0 && test_pass === 4'b0000,
                      "done or pass not cleared during run");
                cycle++;
            end else begin
                check(sel === 5'b00001, "sel off the dummy while idle");
                if (last_en) begin
                    expect_pass = dummy_pass ? 4'b0000 : lane_pass;
                    check(cycle == RUN_CYCLES, $sformatf("run lasted %0d cycles", cycle));
                    check(test_done === 1'b1, "done not set after run");
                    check(test_pass === expect_pass,
                          $sformatf("test_pass %b, expected %b", test_pass, expect_pass));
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

    time start_rise = 0;
    time delay_min  = 1_000_000;
    time delay_max  = 0;

    always @(posedge test_start) start_rise = $time;

    always @(negedge test_done) begin
        if (test_rst_n && dut.reset_n) begin
            if ($time - start_rise < delay_min) delay_min = $time - start_rise;
            if ($time - start_rise > delay_max) delay_max = $time - start_rise;
            check($time - start_rise <= 4 * PERIOD_PS, "start to done over 4 cycles");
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

    int runs_start;
    int phases[$];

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

        // slow comparator, just inside a lane slot
        case_name = "slow comparator";
        delay_ps = 3500;
        lane_pass = 4'b0110;
        one_run(300, MIN_HIGH);
        lane_pass = 4'b1001;
        one_run(300, MIN_HIGH);
        delay_ps = 1500;

        // reset in the middle of a run
        case_name = "reset mid-run";
        for (int k = 0; k < 3; k++) begin
            lane_pass = 4'b1111;
            start_at(500, MIN_HIGH);
            repeat (6 + 3 * k) @(posedge tclk);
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
        for (int k = 0; k < 3; k++) begin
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
            start_at(phases[i], 24 * PERIOD_PS);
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
        $display("start_to_done_min_cycles = %0.2f", real'(delay_min) / PERIOD_PS);
        $display("start_to_done_max_cycles = %0.2f", real'(delay_max) / PERIOD_PS);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
