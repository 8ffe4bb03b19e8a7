// model self-test with the test controller

`timescale 1ns / 1ps

module selftest_tb;

    localparam real PERIOD_NS = 1953.125;
    localparam integer CYCLES_LIMIT = 400;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test_start = 1'b0;
    logic dac_en = 1'b1;
    logic short, tie_n, tie_p, int_rst, dout, done, pass;
    logic [6:0] count_short, count_low, count_high;
    real vin = 0.1;
    integer cycles = 0;

    testctl controller (
        .clk, .rst_n, .test_start, .dout, .short, .tie_n, .tie_p, .int_rst,
        .done, .pass, .count_short, .count_low, .count_high
    );

    modulator_model modulator (
        .clk, .rst_n, .short, .tie_n, .tie_p, .int_rst, .dac_en, .vin, .dout
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Release reset, then start the test on the pin
    initial begin
        void'($value$plusargs("vin=%f", vin));
        #20000 rst_n = 1'b1;
        #20000 test_start = 1'b1;
    end

    // Wait for done a bounded number of cycles
    always @(posedge clk) begin
        cycles <= cycles + 1;
        if (done === 1'b1) begin
            if ($isunknown({pass, count_short, count_low, count_high})) begin
                $display("selftest: error, unknown result bits");
                $fatal(1);
            end
            $display("count_short = %0d", count_short);
            $display("count_low = %0d", count_low);
            $display("count_high = %0d", count_high);
            $display("pass = %0d", pass);
            $finish;
        end
        if (cycles == CYCLES_LIMIT) begin
            $display("selftest: error, done did not rise within %0d cycles", CYCLES_LIMIT);
            $fatal(1);
        end
    end

endmodule
