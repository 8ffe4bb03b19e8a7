// mimcapdelta self-test controller

`timescale 1ns / 1ps

module testctl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_start,
    input  logic       dout,
    output logic       short,
    output logic       tie_n,
    output logic       tie_p,
    output logic       int_rst,
    output logic       done,
    output logic       pass,
    output logic [6:0] count_short,
    output logic [6:0] count_low,
    output logic [6:0] count_high
);

    // Step timing
    localparam logic [5:0] SETTLE_LAST = 6'd7;
    localparam logic [5:0] COUNT_LAST = 6'd63;

    // Count windows, nominal plus or minus 3
    localparam logic [6:0] SHORT_MIN = 7'd29;
    localparam logic [6:0] SHORT_MAX = 7'd35;
    localparam logic [6:0] LOW_MIN = 7'd21;
    localparam logic [6:0] LOW_MAX = 7'd27;
    localparam logic [6:0] HIGH_MIN = 7'd37;
    localparam logic [6:0] HIGH_MAX = 7'd43;

    // States and steps
    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] SETTLE = 2'd1;
    localparam logic [1:0] COUNT = 2'd2;
    localparam logic [1:0] JUDGE = 2'd3;

    localparam logic [1:0] STEP_SHORT = 2'd0;
    localparam logic [1:0] STEP_LOW = 2'd1;
    localparam logic [1:0] STEP_HIGH = 2'd2;

    logic [2:0] start_sync;
    logic       start_edge;
    logic [1:0] state;
    logic [1:0] step;
    logic [5:0] cycle;
    logic       short_ok;
    logic       low_ok;
    logic       high_ok;

    // Synchronise test_start and find its rising edge
    // A pin that is already high when rst_n is released counts as a rising
    // edge, because the synchroniser resets to zero.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            start_sync <= '0;
        else
            start_sync <= {start_sync[1:0], test_start};
    end

    assign start_edge = start_sync[1] & ~start_sync[2];

    // Check the count windows
    assign short_ok = (count_short >= SHORT_MIN) && (count_short <= SHORT_MAX);
    assign low_ok = (count_low >= LOW_MIN) && (count_low <= LOW_MAX);
    assign high_ok = (count_high >= HIGH_MIN) && (count_high <= HIGH_MAX);

    // Sequence the three steps
    // A new rising edge of test_start restarts the test from the first step,
    // even while a test is running.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            step <= STEP_SHORT;
            cycle <= '0;
            short <= 1'b0;
            tie_n <= 1'b0;
            tie_p <= 1'b0;
            int_rst <= 1'b0;
            done <= 1'b0;
            pass <= 1'b0;
            count_short <= '0;
            count_low <= '0;
            count_high <= '0;
        end else if (start_edge) begin
            state <= SETTLE;
            step <= STEP_SHORT;
            cycle <= '0;
            short <= 1'b1;
            tie_n <= 1'b0;
            tie_p <= 1'b0;
            int_rst <= 1'b1;
            done <= 1'b0;
            pass <= 1'b0;
            count_short <= '0;
            count_low <= '0;
            count_high <= '0;
        end else begin
            case (state)
                SETTLE: begin
                    if (cycle == SETTLE_LAST) begin
                        state <= COUNT;
                        cycle <= '0;
                        int_rst <= 1'b0;
                    end else begin
                        cycle <= cycle + 1'b1;
                    end
                end

                COUNT: begin
                    case (step)
                        STEP_SHORT: count_short <= count_short + {6'd0, dout};
                        STEP_LOW: count_low <= count_low + {6'd0, dout};
                        default: count_high <= count_high + {6'd0, dout};
                    endcase

                    if (cycle == COUNT_LAST) begin
                        cycle <= '0;
                        if (step == STEP_HIGH) begin
                            state <= JUDGE;
                            short <= 1'b0;
                            tie_p <= 1'b0;
                        end else begin
                            state <= SETTLE;
                            step <= step + 1'b1;
                            tie_n <= (step == STEP_SHORT);
                            tie_p <= (step == STEP_LOW);
                            int_rst <= 1'b1;
                        end
                    end else begin
                        cycle <= cycle + 1'b1;
                    end
                end

                JUDGE: begin
                    state <= IDLE;
                    done <= 1'b1;
                    pass <= short_ok && low_ok && high_ok;
                end

                default: ;
            endcase
        end
    end

endmodule
