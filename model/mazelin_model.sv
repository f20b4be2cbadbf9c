`timescale 1ns / 1ps

// OUT is taken from VCM in volts. The delays of BIAS_OK and of the clock generator's release
// come from the bias and the clock generator, the rest from mazelin_filter and mazelin_cal.
module mazelin_model #(
    parameter int  CINT1 = 51, B1_IN = 8, B1_V1 = 8, B1_I2 = 11, K1_W3 = 9,
    parameter int  CINT2 = 87, B2_V1 = 9, B2_W3 = 8,
    parameter int  CINT3 = 125, B3_I2 = 14, B3_I4 = 13, K3_V1 = 13, K3_V5 = 20,
    parameter int  CINT4 = 95, B4_W3 = 14, B4_V5 = 8,
    parameter int  CINT5 = 57, B5_I4 = 21, B5_V5 = 8, K5_W3 = 57,
    parameter real GAIN1 = 1e6, GAIN2 = 1e6, GAIN3 = 1e6, GAIN4 = 1e6, GAIN5 = 1e6,
    parameter real SETTLING1 = 0.0, SETTLING2 = 0.0, SETTLING3 = 0.0, SETTLING4 = 0.0, SETTLING5 = 0.0,
    parameter real TRIM_STEP = 0.0,
    parameter real BIAS_OK_DELAY_NS = 5000.0
) (
    input  real       in,
    input  wire       clk,
    input  wire       pd,
    input  wire       cal_en,
    input  wire [4:0] trim_in,
    input  real       offset1, offset2, offset3, offset4, offset5,
    input  real       comparator_offset,
    output real       out,
    output wire [4:0] code,
    output wire       ready
);

    logic bias_ok = 1'b0;
    logic armed = 1'b0;
    logic run = 1'b0;
    logic cal_short, comp_en, comp_strobe;
    logic comp_out = 1'b0;
    real  v1, i2, w3, i4, v5, filter_in;

    // bias ready a fixed time after PD falls, and off at once with PD
    always @(pd) begin
        bias_ok = 1'b0;
        if (!pd) bias_ok <= #(BIAS_OK_DELAY_NS * 1ns) 1'b1;
    end

    // release at the next fall of CLK after a rise that saw BIAS_OK, never without a clock
    always @(posedge clk or negedge bias_ok)
        if (!bias_ok) armed <= 1'b0;
        else          armed <= 1'b1;
    always @(negedge clk or negedge bias_ok)
        if (!bias_ok) run <= 1'b0;
        else          run <= armed;

    // the input branch sees VCM while the logic shorts it
    assign filter_in = cal_short ? 0.0 : in;

    mazelin_filter #(
        .CINT1(CINT1), .B1_IN(B1_IN), .B1_V1(B1_V1), .B1_I2(B1_I2), .K1_W3(K1_W3),
        .CINT2(CINT2), .B2_V1(B2_V1), .B2_W3(B2_W3),
        .CINT3(CINT3), .B3_I2(B3_I2), .B3_I4(B3_I4), .K3_V1(K3_V1), .K3_V5(K3_V5),
        .CINT4(CINT4), .B4_W3(B4_W3), .B4_V5(B4_V5),
        .CINT5(CINT5), .B5_I4(B5_I4), .B5_V5(B5_V5), .K5_W3(K5_W3),
        .GAIN1(GAIN1), .GAIN2(GAIN2), .GAIN3(GAIN3), .GAIN4(GAIN4), .GAIN5(GAIN5),
        .SETTLING1(SETTLING1), .SETTLING2(SETTLING2), .SETTLING3(SETTLING3),
        .SETTLING4(SETTLING4), .SETTLING5(SETTLING5),
        .TRIM_STEP(TRIM_STEP)
    ) filter (
        .p1(clk & run), .run(run), .in(filter_in), .trim(code), .search(cal_short),
        .offset1(offset1), .offset2(offset2), .offset3(offset3), .offset4(offset4), .offset5(offset5),
        .v1(v1), .i2(i2), .w3(w3), .i4(i4), .v5(v5)
    );

    assign out = v5;

    // comparator, OUT against VCM as held at the strobe, decision held until the next strobe
    always @(posedge comp_strobe or negedge comp_en)
        if (!comp_en) comp_out <= 1'b0;
        else          comp_out <= (v5 > comparator_offset);

    mazelin_cal logic_block (
        .clk(clk), .pd(pd), .bias_ok(bias_ok), .cal_en(cal_en), .trim_in(trim_in),
        .comp_out(comp_out), .trim(code), .cal_short(cal_short), .comp_en(comp_en),
        .comp_strobe(comp_strobe), .ready(ready)
    );

endmodule
