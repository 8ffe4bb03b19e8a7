// Test controller reset test

`timescale 1ns / 1ps

module testctl_reset_tb;

    localparam real PERIOD_NS = 1953.125;
    localparam integer RESET_CYCLES = 8;
    localparam integer RUN_CYCLES = 260;
    localparam integer OUTPUT_BITS = 27;

    logic clk, rst_n, test_start, dac_en;
    real vin;
    logic short, tie_n, tie_p, int_rst, dout, done, pass;
    logic [6:0] count_short, count_low, count_high;
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    logic sampling = 1'b0;
    logic done_seen = 1'b0;
    integer samples = 0;

    testctl controller (
        .clk, .rst_n, .test_start, .dout, .short, .tie_n, .tie_p, .int_rst,
        .done, .pass, .count_short, .count_low, .count_high
    );

    modulator_model #(.SEED(1)) modulator (
        .clk, .rst_n, .short, .tie_n, .tie_p, .int_rst, .dac_en, .vin, .dout
    );

    assign outputs = {short, tie_n, tie_p, int_rst, done, pass, count_short, count_low, count_high};

    function automatic string output_name(input integer index);
        case (index)
            26: return "short";
            25: return "tie_n";
            24: return "tie_p";
            23: return "int_rst";
            22: return "done";
            21: return "pass";
            default:
                if (index >= 14)
                    return $sformatf("count_short[%0d]", index - 14);
                else if (index >= 7)
                    return $sformatf("count_low[%0d]", index - 7);
                else
                    return $sformatf("count_high[%0d]", index);
        endcase
    endfunction

    // Record every output bit that is unknown, once
    task automatic sample;
        samples = samples + 1;
        for (int index = 0; index < OUTPUT_BITS; index++) begin
            if ($isunknown(outputs[index]) && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("unknown %s at %0.3f ns", output_name(index), $realtime);
            end
        end
        if (done === 1'b1)
            done_seen = 1'b1;
    endtask

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Sample shortly after every clock edge, once the outputs have moved
    always @(clk) begin
        #10;
        if (sampling)
            sample();
    end

    // Drive every input from time zero
    // rst_n is set by this block, not by a declaration initialiser, so that its
    // change at time zero reaches the asynchronous reset.
    initial begin
        clk = 1'b0;
        rst_n = 1'b0;
        test_start = 1'b0;
        dac_en = 1'b1;
        vin = 0.1;

        #1;
        sampling = 1'b1;
        sample();

        repeat (RESET_CYCLES) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        test_start = 1'b1;
        repeat (RUN_CYCLES) @(negedge clk);

        $display("summary unknown_outputs=%0d samples=%0d done=%0d", $countones(unknown), samples, done_seen);
        $finish;
    end

endmodule
