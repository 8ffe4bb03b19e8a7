// Test controller self-checking bench

`timescale 1ns / 1ps

module selftest_case #(
    parameter string NAME = "nominal",
    parameter integer SOURCE = 0,
    parameter real OFFSET1 = 0.0,
    parameter real CS1_UNIT0_FF = 250.0,
    parameter integer SEED = 1,
    parameter integer RUNS = 1,
    parameter logic [2:0] OUTSIDE = 3'b000
) (
    input logic       clk,
    input logic       rst_n,
    input logic       test_start,
    input real        vin,
    input logic [6:0] script_short,
    input logic [6:0] script_low,
    input logic [6:0] script_high
);

    // Bitstream sources
    localparam integer MODEL = 0;
    localparam integer MODEL_SHIFTED = 1;
    localparam integer SCRIPTED = 2;

    // Sequence and windows
    localparam integer SETTLE_CYCLES = 8;
    localparam integer COUNT_CYCLES = 64;
    localparam integer STEP_CYCLES = SETTLE_CYCLES + COUNT_CYCLES;
    localparam integer TEST_CYCLES = 3 * STEP_CYCLES;
    localparam integer START_LATENCY_MAX = 4;
    localparam integer DONE_LATENCY_MAX = 2;
    localparam integer TOLERANCE = 3;

    // Check names
    localparam integer CHECK_SHORT = 0;
    localparam integer CHECK_TIE_N = 1;
    localparam integer CHECK_TIE_P = 2;
    localparam integer CHECK_INT_RST = 3;
    localparam integer CHECK_DONE = 4;
    localparam integer CHECK_PASS = 5;
    localparam integer CHECK_COUNT = 6;
    localparam integer CHECK_START = 9;
    localparam integer CHECK_DOUT = 10;
    localparam integer CHECK_INTENT = 11;

    logic       short, tie_n, tie_p, int_rst, done, pass, dout;
    logic [6:0] count_short, count_low, count_high;

    integer cycle = 0;
    integer phase = -1;
    integer latency = -1;
    integer start_at = -1;
    integer measure_from = -1;
    integer run = 0;
    integer runs_done = 0;
    integer checks = 0;
    integer failures = 0;
    integer counted [0:2];
    logic   previous_start = 1'b0;
    logic   done_seen = 1'b0;
    logic   [15:0] reported = '0;

    testctl controller (
        .clk, .rst_n, .test_start, .dout, .short, .tie_n, .tie_p, .int_rst,
        .done, .pass, .count_short, .count_low, .count_high
    );

    // Pick the bitstream source
    generate
        if (SOURCE == MODEL) begin : source
            modulator_model #(.SEED(SEED)) modulator (
                .clk, .rst_n, .short, .tie_n, .tie_p, .int_rst, .dac_en(1'b1), .vin, .dout
            );
        end else if (SOURCE == MODEL_SHIFTED) begin : source
            modulator_model #(.SEED(SEED), .OFFSET1(OFFSET1), .CS1_UNIT0_FF(CS1_UNIT0_FF)) modulator (
                .clk, .rst_n, .short, .tie_n, .tie_p, .int_rst, .dac_en(1'b1), .vin, .dout
            );
        end else begin : source
            // Place ones on the first counted cycles of each step, and ones in every
            // cycle that must not be counted, so that a shifted or longer count window
            // changes the count.
            logic bit_out = 1'b1;
            assign dout = bit_out;

            always @(posedge clk) begin
                integer next, step, offset, ones;
                #5;
                next = phase + 1;
                if (phase >= 0 && next < TEST_CYCLES && next % STEP_CYCLES >= SETTLE_CYCLES) begin
                    step = next / STEP_CYCLES;
                    offset = next % STEP_CYCLES - SETTLE_CYCLES;
                    ones = (step == 0) ? script_short : (step == 1) ? script_low : script_high;
                    bit_out = (offset < ones);
                end else begin
                    bit_out = 1'b1;
                end
            end
        end
    endgenerate

    function automatic integer nominal(input integer step);
        return (step == 0) ? 32 : (step == 1) ? 24 : 40;
    endfunction

    function automatic logic inside_window(input integer step, input integer count);
        return (count >= nominal(step) - TOLERANCE) && (count <= nominal(step) + TOLERANCE);
    endfunction

    // Compare one output, and report each check once per sequence
    task automatic expect_value(input integer check, input string signal,
                                input logic [6:0] got, input logic [6:0] want);
        checks = checks + 1;
        if (got !== want) begin
            if (!reported[check]) begin
                reported[check] = 1'b1;
                failures = failures + 1;
                $display("fail %s: run %0d, sequence cycle %0d: %s is %0d, expected %0d",
                         NAME, run, phase, signal, got, want);
            end
        end
    endtask

    task automatic fail(input integer check, input string message);
        if (!reported[check]) begin
            reported[check] = 1'b1;
            failures = failures + 1;
            $display("fail %s: run %0d: %s", NAME, run, message);
        end
    endtask

    task automatic begin_sequence;
        if (phase >= 0)
            $display("case %s: run %0d starts at sequence cycle %0d of run %0d", NAME, run + 1, phase, run);
        phase = 0;
        run = run + 1;
        start_at = -1;
        done_seen = 1'b0;
        reported = '0;
        for (int step = 0; step < 3; step++)
            counted[step] = 0;
    endtask

    task automatic expect_idle;
        expect_value(CHECK_SHORT, "short", short, 0);
        expect_value(CHECK_TIE_N, "tie_n", tie_n, 0);
        expect_value(CHECK_TIE_P, "tie_p", tie_p, 0);
        expect_value(CHECK_INT_RST, "int_rst", int_rst, 0);
        expect_value(CHECK_DONE, "done", done, 0);
        expect_value(CHECK_PASS, "pass", pass, 0);
        expect_value(CHECK_COUNT, "count_short", count_short, 0);
        expect_value(CHECK_COUNT + 1, "count_low", count_low, 0);
        expect_value(CHECK_COUNT + 2, "count_high", count_high, 0);
    endtask

    // Judge the counts as the specification sets them
    task automatic expect_result;
        logic judged;
        logic [2:0] outside;
        judged = 1'b1;
        outside = '0;
        for (int step = 0; step < 3; step++) begin
            outside[step] = !inside_window(step, counted[step]);
            judged = judged && !outside[step];
        end
        expect_value(CHECK_COUNT, "count_short", count_short, counted[0]);
        expect_value(CHECK_COUNT + 1, "count_low", count_low, counted[1]);
        expect_value(CHECK_COUNT + 2, "count_high", count_high, counted[2]);
        expect_value(CHECK_PASS, "pass", pass, judged);

        // Confirm that the case reached the counts it was set up for
        if (!done_seen) begin
            if (SOURCE == SCRIPTED) begin
                if (counted[0] != script_short || counted[1] != script_low || counted[2] != script_high)
                    fail(CHECK_INTENT, $sformatf("the scripted bitstream gave %0d/%0d/%0d, not %0d/%0d/%0d",
                         counted[0], counted[1], counted[2], script_short, script_low, script_high));
            end else if (outside != OUTSIDE) begin
                fail(CHECK_INTENT, $sformatf("counts %0d/%0d/%0d leave windows %b, not %b as set up",
                     counted[0], counted[1], counted[2], outside, OUTSIDE));
            end
            runs_done = runs_done + 1;
            $display("case %s: run %0d done at sequence cycle %0d, counts %0d/%0d/%0d, pass %0d",
                     NAME, run, phase, counted[0], counted[1], counted[2], judged);
        end
    endtask

    task automatic expect_sequence;
        integer step, offset;
        if (phase < TEST_CYCLES) begin
            step = phase / STEP_CYCLES;
            offset = phase % STEP_CYCLES;
            expect_value(CHECK_SHORT, "short", short, 1);
            expect_value(CHECK_TIE_N, "tie_n", tie_n, step == 1);
            expect_value(CHECK_TIE_P, "tie_p", tie_p, step == 2);
            expect_value(CHECK_INT_RST, "int_rst", int_rst, offset < SETTLE_CYCLES);
            expect_value(CHECK_DONE, "done", done, 0);
            expect_value(CHECK_PASS, "pass", pass, 0);
            if (offset >= SETTLE_CYCLES) begin
                if ($isunknown(dout))
                    fail(CHECK_DOUT, $sformatf("dout is unknown at sequence cycle %0d", phase));
                counted[step] = counted[step] + (dout === 1'b1);
            end
        end else begin
            expect_value(CHECK_SHORT, "short", short, 0);
            expect_value(CHECK_TIE_N, "tie_n", tie_n, 0);
            expect_value(CHECK_TIE_P, "tie_p", tie_p, 0);
            expect_value(CHECK_INT_RST, "int_rst", int_rst, 0);
            if (done === 1'b1) begin
                expect_result();
                done_seen = 1'b1;
            end else if (done_seen || phase >= TEST_CYCLES + DONE_LATENCY_MAX) begin
                expect_value(CHECK_DONE, "done", done, 1);
            end else begin
                expect_value(CHECK_PASS, "pass", pass, 0);
            end
        end
    endtask

    // Check the controller at every rising edge of clk
    // The controller's outputs are read before its own updates at this edge, so
    // each sample is the level held over the cycle that the edge ends.
    always @(posedge clk) begin
        logic rising;
        cycle = cycle + 1;
        if (rst_n !== 1'b1) begin
            phase = -1;
            start_at = -1;
            measure_from = -1;
            previous_start = 1'b0;
            expect_idle();
        end else begin
            rising = (test_start === 1'b1) && (previous_start !== 1'b1);
            previous_start = test_start;
            if (rising) begin
                if (latency >= 0)
                    start_at = cycle + latency;
                else
                    measure_from = cycle;
            end

            if (start_at == cycle) begin
                begin_sequence();
            end else if (measure_from >= 0 && short === 1'b1) begin
                // Take the start latency from the first sequence, then hold every later one to it
                latency = cycle - measure_from;
                measure_from = -1;
                begin_sequence();
                if (latency > START_LATENCY_MAX)
                    fail(CHECK_START, $sformatf("the sequence started %0d cycles after test_start", latency));
            end else if (phase >= 0) begin
                phase = phase + 1;
            end

            if (measure_from >= 0 && cycle - measure_from > START_LATENCY_MAX) begin
                fail(CHECK_START, $sformatf("no sequence within %0d cycles of test_start", START_LATENCY_MAX));
                measure_from = -1;
            end

            if (phase >= 0)
                expect_sequence();
            else
                expect_idle();
        end
    end

    // Print the case result
    task automatic report;
        if (runs_done != RUNS) begin
            failures = failures + 1;
            $display("fail %s: %0d of %0d sequences completed", NAME, runs_done, RUNS);
        end
        $display("case %s: %0d sequences, %0d checks, %0d failures", NAME, runs_done, checks, failures);
    endtask

endmodule


module testctl_tb;

    localparam real PERIOD_NS = 1953.125;
    localparam integer SOURCE_MODEL = 0;
    localparam integer SOURCE_SHIFTED = 1;
    localparam integer SOURCE_SCRIPTED = 2;

    logic clk = 1'b0;
    logic [6:0] zero = '0;
    logic [6:0] script_short = 7'd32, script_low = 7'd24, script_high = 7'd40;
    logic rst_nominal, rst_isolated, rst_restart, rst_reset, rst_offset_up, rst_offset_down;
    logic rst_low_out, rst_high_out, rst_edges;
    logic start_nominal, start_isolated, start_restart, start_reset, start_offset_up, start_offset_down;
    logic start_low_out, start_high_out, start_edges;
    real vin_nominal = 0.1;
    real vin_isolated = -0.3;
    integer failures = 0;
    integer checks = 0;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Cases on the model
    selftest_case #(.NAME("nominal"), .SOURCE(SOURCE_MODEL), .SEED(1), .RUNS(2)) nominal (
        .clk, .rst_n(rst_nominal), .test_start(start_nominal), .vin(vin_nominal),
        .script_short(zero), .script_low(zero), .script_high(zero)
    );
    selftest_case #(.NAME("input_isolated"), .SOURCE(SOURCE_MODEL), .SEED(2)) input_isolated (
        .clk, .rst_n(rst_isolated), .test_start(start_isolated), .vin(vin_isolated),
        .script_short(zero), .script_low(zero), .script_high(zero)
    );
    selftest_case #(.NAME("restart"), .SOURCE(SOURCE_MODEL), .SEED(3)) restart (
        .clk, .rst_n(rst_restart), .test_start(start_restart), .vin(vin_nominal),
        .script_short(zero), .script_low(zero), .script_high(zero)
    );
    selftest_case #(.NAME("start_at_reset"), .SOURCE(SOURCE_MODEL), .SEED(4), .RUNS(2)) start_at_reset (
        .clk, .rst_n(rst_reset), .test_start(start_reset), .vin(vin_nominal),
        .script_short(zero), .script_low(zero), .script_high(zero)
    );

    // Cases that move counts out of their windows through the model's parameters
    selftest_case #(.NAME("offset_up"), .SOURCE(SOURCE_SHIFTED), .OFFSET1(0.1), .SEED(5),
                    .OUTSIDE(3'b111)) offset_up (
        .clk, .rst_n(rst_offset_up), .test_start(start_offset_up), .vin(vin_nominal),
        .script_short(zero), .script_low(zero), .script_high(zero)
    );
    selftest_case #(.NAME("offset_down"), .SOURCE(SOURCE_SHIFTED), .OFFSET1(-0.1), .SEED(6),
                    .OUTSIDE(3'b111)) offset_down (
        .clk, .rst_n(rst_offset_down), .test_start(start_offset_down), .vin(vin_nominal),
        .script_short(zero), .script_low(zero), .script_high(zero)
    );
    selftest_case #(.NAME("low_outside"), .SOURCE(SOURCE_SHIFTED), .OFFSET1(-0.0375), .CS1_UNIT0_FF(394.0),
                    .SEED(7), .OUTSIDE(3'b010)) low_outside (
        .clk, .rst_n(rst_low_out), .test_start(start_low_out), .vin(vin_nominal),
        .script_short(zero), .script_low(zero), .script_high(zero)
    );
    selftest_case #(.NAME("high_outside"), .SOURCE(SOURCE_SHIFTED), .OFFSET1(0.0375), .CS1_UNIT0_FF(394.0),
                    .SEED(8), .OUTSIDE(3'b100)) high_outside (
        .clk, .rst_n(rst_high_out), .test_start(start_high_out), .vin(vin_nominal),
        .script_short(zero), .script_low(zero), .script_high(zero)
    );

    // Window edges on a scripted bitstream
    selftest_case #(.NAME("window_edges"), .SOURCE(SOURCE_SCRIPTED), .RUNS(8)) window_edges (
        .clk, .rst_n(rst_edges), .test_start(start_edges), .vin(vin_nominal),
        .script_short, .script_low, .script_high
    );

    task automatic wait_cycles(input integer cycles);
        repeat (cycles) @(negedge clk);
    endtask

    // Drive rst_n and test_start at falling edges of clk
    initial begin
        rst_nominal = 1'b0;
        rst_isolated = 1'b0;
        rst_restart = 1'b0;
        rst_reset = 1'b0;
        rst_offset_up = 1'b0;
        rst_offset_down = 1'b0;
        rst_low_out = 1'b0;
        rst_high_out = 1'b0;
        rst_edges = 1'b0;
        start_nominal = 1'b0;
        start_isolated = 1'b0;
        start_restart = 1'b0;
        start_reset = 1'b1;
        start_offset_up = 1'b0;
        start_offset_down = 1'b0;
        start_low_out = 1'b0;
        start_high_out = 1'b0;
        start_edges = 1'b0;

        fork
            // hold the pin for one test, then pulse it for a second
            begin
                wait_cycles(4);
                rst_nominal = 1'b1;
                wait_cycles(6);
                start_nominal = 1'b1;
                wait_cycles(300);
                start_nominal = 1'b0;
                wait_cycles(20);
                start_nominal = 1'b1;
                wait_cycles(2);
                start_nominal = 1'b0;
                wait_cycles(300);
            end

            begin
                wait_cycles(4);
                rst_isolated = 1'b1;
                wait_cycles(6);
                start_isolated = 1'b1;
                wait_cycles(300);
            end

            // restart while counting the second step, then in the reset cycles of the first
            begin
                wait_cycles(4);
                rst_restart = 1'b1;
                wait_cycles(6);
                start_restart = 1'b1;
                wait_cycles(100);
                start_restart = 1'b0;
                wait_cycles(2);
                start_restart = 1'b1;
                wait_cycles(5);
                start_restart = 1'b0;
                wait_cycles(2);
                start_restart = 1'b1;
                wait_cycles(300);
            end

            // release reset with the pin high, then reset in the middle of a test
            begin
                wait_cycles(4);
                rst_reset = 1'b1;
                wait_cycles(300);
                start_reset = 1'b0;
                wait_cycles(4);
                start_reset = 1'b1;
                wait_cycles(120);
                rst_reset = 1'b0;
                wait_cycles(3);
                rst_reset = 1'b1;
                wait_cycles(300);
            end

            begin
                wait_cycles(4);
                {rst_offset_up, rst_offset_down, rst_low_out, rst_high_out} = '1;
                wait_cycles(6);
                {start_offset_up, start_offset_down, start_low_out, start_high_out} = '1;
                wait_cycles(300);
            end

            // each count on both edges of its window, the others at nominal
            begin
                wait_cycles(4);
                rst_edges = 1'b1;
                for (int index = 0; index < 8; index++) begin
                    case (index)
                        0: {script_short, script_low, script_high} = {7'd29, 7'd21, 7'd37};
                        1: {script_short, script_low, script_high} = {7'd35, 7'd27, 7'd43};
                        2: {script_short, script_low, script_high} = {7'd28, 7'd24, 7'd40};
                        3: {script_short, script_low, script_high} = {7'd36, 7'd24, 7'd40};
                        4: {script_short, script_low, script_high} = {7'd32, 7'd20, 7'd40};
                        5: {script_short, script_low, script_high} = {7'd32, 7'd28, 7'd40};
                        6: {script_short, script_low, script_high} = {7'd32, 7'd24, 7'd36};
                        default: {script_short, script_low, script_high} = {7'd32, 7'd24, 7'd44};
                    endcase
                    wait_cycles(6);
                    start_edges = 1'b1;
                    wait_cycles(240);
                    start_edges = 1'b0;
                end
            end
        join

        // Collect the results
        nominal.report();
        input_isolated.report();
        restart.report();
        start_at_reset.report();
        offset_up.report();
        offset_down.report();
        low_outside.report();
        high_outside.report();
        window_edges.report();
        failures = nominal.failures + input_isolated.failures + restart.failures + start_at_reset.failures
                   + offset_up.failures + offset_down.failures + low_outside.failures + high_outside.failures
                   + window_edges.failures;
        checks = nominal.checks + input_isolated.checks + restart.checks + start_at_reset.checks
                 + offset_up.checks + offset_down.checks + low_outside.checks + high_outside.checks
                 + window_edges.checks;
        $display("summary failures=%0d checks=%0d cases=9", failures, checks);
        $finish;
    end

endmodule
