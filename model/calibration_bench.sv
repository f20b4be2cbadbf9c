`timescale 1ns / 1ps

module calibration_bench;

    `include "parameters.svh"

    localparam real PERIOD_NS = 7812.5;
    localparam int  SETTLE_CLOCKS = 1024;
    localparam int  MEAN_CLOCKS = 128;

    logic clk = 1'b0;
    always #(PERIOD_NS / 2.0) clk = ~clk;

    logic       pd = 1'b1;
    logic [4:0] code, untrimmed_code;
    logic       ready, untrimmed_ready;
    real        trimmed, untrimmed;
    real        trimmed_sum = 0.0;
    real        untrimmed_sum = 0.0;

    // the same sample with the search, and with the code at mid-scale
    mazelin_model #(`MODEL_PARAMETERS) calibrated (
        .in(0.0), .clk(clk), .pd(pd), .cal_en(1'b1), .trim_in(5'd0),
        .offset1(OFFSET1), .offset2(OFFSET2), .offset3(OFFSET3), .offset4(OFFSET4), .offset5(OFFSET5),
        .comparator_offset(COMPARATOR_OFFSET), .out(trimmed), .code(code), .ready(ready)
    );

    mazelin_model #(`MODEL_PARAMETERS) mid_scale (
        .in(0.0), .clk(clk), .pd(pd), .cal_en(1'b0), .trim_in(5'd16),
        .offset1(OFFSET1), .offset2(OFFSET2), .offset3(OFFSET3), .offset4(OFFSET4), .offset5(OFFSET5),
        .comparator_offset(COMPARATOR_OFFSET), .out(untrimmed), .code(untrimmed_code),
        .ready(untrimmed_ready)
    );

    // OUT as held while CLK is low, averaged once the trim has settled
    initial begin
        #10000 pd = 1'b0;
        fork : wait_ready
            @(posedge ready);
            begin
                #(20e6);
                $display("calibration_bench: READY did not rise within 20 ms");
                $fatal(1);
            end
        join_any
        disable wait_ready;
        repeat (SETTLE_CLOCKS - MEAN_CLOCKS) @(posedge clk);
        repeat (MEAN_CLOCKS) begin
            @(posedge clk);
            trimmed_sum += trimmed;
            untrimmed_sum += untrimmed;
        end
        $display("code = %0d", code);
        $display("offset_trimmed_signed_mv = %.4f", 1000.0 * trimmed_sum / MEAN_CLOCKS);
        $display("offset_untrimmed_signed_mv = %.4f", 1000.0 * untrimmed_sum / MEAN_CLOCKS);
        $finish;
    end

endmodule
