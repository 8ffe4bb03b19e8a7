// model sine record

`timescale 1ns / 1ps

module sine_tb;

    real period_ns = 1953.125;
    real amplitude = 0.3;
    integer cycles = 65536;
    integer warmup = 1024;
    integer tone_bin = 79;
    string bits_name = "bits.txt";

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic low = 1'b0;
    logic dac_en = 1'b1;
    logic dout;
    real vin = 0.0;
    real y1_peak = 0.0;
    real y2_peak = 0.0;
    integer cycle = 0;
    integer bits;

    modulator_model modulator (
        .clk, .rst_n, .short(low), .tie_n(low), .tie_p(low), .int_rst(low), .dac_en, .vin, .dout
    );

    // Read the record settings
    initial begin
        void'($value$plusargs("period_ns=%f", period_ns));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("warmup=%d", warmup));
        void'($value$plusargs("tone_bin=%d", tone_bin));
        void'($value$plusargs("bits=%s", bits_name));
        bits = $fopen(bits_name, "w");
        if (bits == 0) begin
            $display("sine_tb: error, cannot open %s", bits_name);
            $fatal(1);
        end
        $display("sine_tb: %0d cycles after %0d, amplitude %g V, bin %0d", cycles, warmup, amplitude, tone_bin);
        #(2.5 * period_ns) rst_n = 1'b1;
    end

    always #(period_ns / 2.0) clk = ~clk;

    // Drive one input sample a cycle and record the decision of the last one
    always @(posedge clk) begin
        if (rst_n) begin
            if (cycle > warmup && cycle <= warmup + cycles)
                $fwrite(bits, "%0d\n", dout);
            if (cycle >= warmup) begin
                if ((modulator.y1 > y1_peak) || (-modulator.y1 > y1_peak))
                    y1_peak = (modulator.y1 > 0.0) ? modulator.y1 : -modulator.y1;
                if ((modulator.y2 > y2_peak) || (-modulator.y2 > y2_peak))
                    y2_peak = (modulator.y2 > 0.0) ? modulator.y2 : -modulator.y2;
            end
            if (cycle == warmup + cycles) begin
                $fclose(bits);
                $display("y1_peak = %g", y1_peak);
                $display("y2_peak = %g", y2_peak);
                $finish;
            end
            vin = amplitude * $sin(2.0 * 3.14159265358979323846 * tone_bin * (cycle - warmup) / cycles);
            cycle = cycle + 1;
        end
    end

endmodule
