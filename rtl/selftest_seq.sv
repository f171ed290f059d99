// ----------------------------------------------------------------------------
// selftest_seq.sv  HELM-QUADSPLIT self-test sequencer
// ----------------------------------------------------------------------------

// ngspice's Icarus bridge counts time in the top module's time unit, so the
// unit is set here and not left to the compiler's default of one second.
`timescale 1ps / 1ps

module selftest_seq (
    input  logic       tclk,
    input  logic       test_rst_n,
    input  logic       test_start,
    input  logic       comp,
    output logic       test_en,
    output logic [4:0] sel,
    output logic [3:0] test_pass,
    output logic       test_done
);

    // ------------------------------------------------------------------------
    // Step counts
    // ------------------------------------------------------------------------

    localparam logic [4:0] SEL_DUMMY  = 5'b00001;
    localparam logic [4:0] SEL_LANE_1 = 5'b00010;
    localparam int         WAKE_STEPS = 4;
    localparam int         LANE_STEPS = 3;
    localparam int         LANES      = 4;
    localparam int         LAST_STEP  = WAKE_STEPS + LANES * LANE_STEPS - 1;

    // ------------------------------------------------------------------------
    // Reset release
    // ------------------------------------------------------------------------

    // Reset asserts at once and releases on tclk, so no flop sees its
    // recovery time violated by the tester's edge.
    logic reset_meta;
    logic reset_n;

    always_ff @(posedge tclk or negedge test_rst_n) begin
        if (!test_rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Start synchronizer and edge
    // ------------------------------------------------------------------------

    // The three flops reset low, so a start that rises during reset or its
    // release and is still high once the release is through begins a run.
    logic start_meta;
    logic start_sync;
    logic start_last;
    logic start_rise;

    always_ff @(posedge tclk or negedge reset_n) begin
        if (!reset_n) begin
            start_meta <= 1'b0;
            start_sync <= 1'b0;
            start_last <= 1'b0;
        end else begin
            start_meta <= test_start;
            start_sync <= start_meta;
            start_last <= start_sync;
        end
    end

    assign start_rise = start_sync & ~start_last;

    // ------------------------------------------------------------------------
    // Run sequence
    // ------------------------------------------------------------------------

    // Every lane spends its first step on the dummy and the next two on its
    // own detector. The comparator then starts each decision from the
    // dummy's fail, so no lane inherits the previous lane's decision and a
    // lane whose mux gate never conducts reads fail.
    logic       running;
    logic [3:0] step;
    logic       dummy_fail;
    logic [2:0] lanes;

    always_ff @(posedge tclk or negedge reset_n) begin
        if (!reset_n) begin
            running    <= 1'b0;
            step       <= '0;
            dummy_fail <= 1'b0;
            lanes      <= '0;
            test_en    <= 1'b0;
            sel        <= SEL_DUMMY;
            test_pass  <= '0;
            test_done  <= 1'b0;
        end else if (!running) begin
            if (start_rise) begin
                running    <= 1'b1;
                step       <= '0;
                dummy_fail <= 1'b0;
                lanes      <= '0;
                test_en    <= 1'b1;
                sel        <= SEL_DUMMY;
                test_pass  <= '0;
                test_done  <= 1'b0;
            end
        end else begin
            step <= step + 4'd1;

            // dummy check
            if (int'(step) == WAKE_STEPS - 1)
                dummy_fail <= ~comp;

            // lane slots, the last lane latched straight into test_pass
            for (int lane = 0; lane < LANES; lane++) begin
                if (int'(step) == WAKE_STEPS + lane * LANE_STEPS)
                    sel <= SEL_LANE_1 << lane;
                if (int'(step) == WAKE_STEPS + lane * LANE_STEPS + LANE_STEPS - 1) begin
                    sel <= SEL_DUMMY;
                    if (lane < LANES - 1)
                        lanes[lane] <= comp;
                end
            end

            // result
            if (int'(step) == LAST_STEP) begin
                running   <= 1'b0;
                test_en   <= 1'b0;
                test_pass <= dummy_fail ? {comp, lanes} : 4'b0000;
                test_done <= 1'b1;
            end
        end
    end

endmodule
