`timescale 1ns / 1ps

module model_bench;

    `include "parameters.svh"

    localparam real PERIOD_NS = 7812.5;
    localparam real AMPLITUDE = 0.3;
    localparam int  SETTLE_CLOCKS = 640;
    localparam int  FIT_CLOCKS = 512;
    localparam real PI = 3.14159265358979323846;

    logic clk = 1'b0;
    logic sweeping;
    always #(PERIOD_NS / 2.0) clk = ~clk;

    integer clocks = 0;
    integer results;
    initial results = $fopen("model_tones.txt", "w");
    always @(posedge clk) clocks <= clocks + 1;
    assign sweeping = clocks < SETTLE_CLOCKS + FIT_CLOCKS;

    // one filter for each frequency of the passband sweep, then up to 10 kHz, and the last at 2 kHz
    for (genvar k = 0; k <= SWEEP_POINTS + STOP_POINTS; k++) begin : tone
        real frequency = (k == SWEEP_POINTS + STOP_POINTS) ? 2000.0
                       : (k < SWEEP_POINTS) ? 100.0 + k * 3300.0 / (SWEEP_POINTS - 1)
                       : 3400.0 + (k - SWEEP_POINTS + 1) * 6600.0 / STOP_POINTS;
        real in = 0.0;
        real v1, i2, w3, i4, v5;

        // IN is sampled as CLK rises, so it is set half a period ahead
        always @(negedge clk)
            in = AMPLITUDE * $sin(2.0 * PI * frequency * ($realtime + PERIOD_NS / 2.0) * 1e-9);

        always @(posedge clk)
            if (clocks >= SETTLE_CLOCKS && sweeping)
                $fdisplay(results, "%0d %.6f %.9e %.12e %.12e", k, frequency, $realtime * 1e-9, in, v5);

        mazelin_filter #(`FILTER_PARAMETERS) filter (
            .p1(clk & sweeping), .run(1'b1), .in(in), .trim(5'd16), .search(1'b0),
            .offset1(0.0), .offset2(0.0), .offset3(0.0), .offset4(0.0), .offset5(0.0),
            .v1(v1), .i2(i2), .w3(w3), .i4(i4), .v5(v5)
        );
    end

    // wake-up with calibration, PD released at 10 us
    logic       pd = 1'b1;
    logic [4:0] code;
    logic       ready;
    real        out;
    realtime    released;

    mazelin_model #(`MODEL_PARAMETERS) wakeup (
        .in(0.0), .clk(clk), .pd(pd), .cal_en(1'b1), .trim_in(5'd0),
        .offset1(0.0), .offset2(0.0), .offset3(0.0), .offset4(0.0), .offset5(0.0),
        .comparator_offset(0.0), .out(out), .code(code), .ready(ready)
    );

    // step at OUT a code, from codes 0 and 31 with CAL_EN low, averaged over the last 128 clocks
    real out_code0, out_code31;
    real sum_code0 = 0.0;
    real sum_code31 = 0.0;

    mazelin_model #(`MODEL_PARAMETERS) code0 (
        .in(0.0), .clk(clk), .pd(pd), .cal_en(1'b0), .trim_in(5'd0),
        .offset1(0.0), .offset2(0.0), .offset3(0.0), .offset4(0.0), .offset5(0.0),
        .comparator_offset(0.0), .out(out_code0), .code(), .ready()
    );

    mazelin_model #(`MODEL_PARAMETERS) code31 (
        .in(0.0), .clk(clk), .pd(pd), .cal_en(1'b0), .trim_in(5'd31),
        .offset1(0.0), .offset2(0.0), .offset3(0.0), .offset4(0.0), .offset5(0.0),
        .comparator_offset(0.0), .out(out_code31), .code(), .ready()
    );

    always @(posedge clk)
        if (clocks >= SETTLE_CLOCKS + FIT_CLOCKS - 128 && sweeping) begin
            sum_code0 += out_code0;
            sum_code31 += out_code31;
        end

    integer wakeup_trace;
    initial begin
        wakeup_trace = $fopen("model_wakeup.txt", "w");
        #10000 pd = 1'b0;
        released = $realtime;
    end

    always @(posedge clk)
        if (!ready && !pd) $fdisplay(wakeup_trace, "%.9e %.12e %0d", ($realtime - released) * 1e-9, out, code);

    initial begin
        fork : wait_ready
            begin
                @(posedge ready);
                $display("wakeup_cal_ms = %.4f", ($realtime - released) * 1e-6);
                $display("wakeup_code = %0d", code);
            end
            begin
                #(20e6);
                $display("model_bench: READY did not rise within 20 ms");
                $fatal(1);
            end
        join_any
        disable wait_ready;
        wait (!sweeping);
        $display("trim_step_out_mv = %.4f", 1000.0 * (sum_code31 - sum_code0) / (128.0 * 31.0));
        $fclose(results);
        $fclose(wakeup_trace);
        $finish;
    end

endmodule
