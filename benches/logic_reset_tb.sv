// ----------------------------------------------------------------------------
// logic_reset_tb.sv  unknown-output count after reset
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module logic_reset_tb;

    localparam int PERIOD_PS  = 2000;
    localparam int RUN_CYCLES = 17;
    localparam int CYCLES     = 80;

    // No initial values: every register starts unknown, as at power-up
    logic       tclk;
    logic       test_rst_n;
    logic       test_start;
    logic       comp;
    logic       test_en;
    logic [4:0] sel;
    logic [3:0] test_pass;
    logic       test_done;

    logic [10:0] outputs;
    int          unknown_outputs = 0;
    int          edges           = 0;
    int          runs_done       = 0;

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

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    initial begin
        #(PERIOD_PS / 4);
        tclk       = 1'b0;
        test_start = 1'b0;
        comp       = 1'b0;
        #(PERIOD_PS / 4) test_rst_n = 1'b0;
        forever #(PERIOD_PS / 2) tclk = ~tclk;
    end

    // reset for four cycles, then two runs with comp toggling, the second
    // started well after the first has ended
    initial begin
        #(4 * PERIOD_PS) test_rst_n = 1'b1;
        #(6 * PERIOD_PS + 300) test_start = 1'b1;
        #(2 * PERIOD_PS) test_start = 1'b0;
        #((RUN_CYCLES + 13) * PERIOD_PS) test_start = 1'b1;
        #(2 * PERIOD_PS) test_start = 1'b0;
    end

    always #(3 * PERIOD_PS + 700) if (comp !== 1'bx) comp = ~comp;

    // ------------------------------------------------------------------------
    // Count
    // ------------------------------------------------------------------------

    always @(tclk) begin
        if (test_rst_n === 1'b0 || edges > 0) begin
            edges++;
            #1;
            outputs = {test_en, sel, test_pass, test_done};
            for (int k = 0; k < 11; k++) begin
                if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
                    unknown_outputs++;
                    $display("UNKNOWN %0t ps bit %0d: en=%b sel=%b pass=%b done=%b",
                             $time, k, test_en, sel, test_pass, test_done);
                end
            end
        end
    end

    always @(posedge test_done) if (test_rst_n === 1'b1) runs_done++;

    initial begin
        #(CYCLES * PERIOD_PS);
        if (edges < CYCLES) begin
            unknown_outputs++;
            $display("UNKNOWN only %0d tclk edges seen", edges);
        end
        if (test_done !== 1'b1 || runs_done != 2) begin
            unknown_outputs++;
            $display("UNKNOWN %0d of the 2 runs finished after reset", runs_done);
        end
        $display("edges = %0d", edges);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
