`timescale 1ns / 1ps

// Voltages are taken from VCM, capacitors are counted in units of Cu/8 and charges in units times volts.
module mazelin_filter #(
    parameter int  CINT1 = 51, B1_IN = 8, B1_V1 = 8, B1_I2 = 11, K1_W3 = 9,
    parameter int  CINT2 = 87, B2_V1 = 9, B2_W3 = 8,
    parameter int  CINT3 = 125, B3_I2 = 14, B3_I4 = 13, K3_V1 = 13, K3_V5 = 20,
    parameter int  CINT4 = 95, B4_W3 = 14, B4_V5 = 8,
    parameter int  CINT5 = 57, B5_I4 = 21, B5_V5 = 8, K5_W3 = 57,
    parameter real GAIN1 = 1e6, GAIN2 = 1e6, GAIN3 = 1e6, GAIN4 = 1e6, GAIN5 = 1e6,
    parameter real SETTLING1 = 0.0, SETTLING2 = 0.0, SETTLING3 = 0.0, SETTLING4 = 0.0, SETTLING5 = 0.0,
    parameter real TRIM_STEP = 0.0
) (
    input  wire       p1,
    input  wire       run,
    input  real       in,
    input  wire [4:0] trim,
    input  wire       search,
    input  real       offset1, offset2, offset3, offset4, offset5,
    output real       v1, i2, w3, i4, v5
);

    localparam int TOTAL1 = CINT1 + B1_IN + B1_V1 + B1_I2 + K1_W3;
    localparam int TOTAL2 = CINT2 + B2_V1 + B2_W3;
    localparam int TOTAL3 = CINT3 + B3_I2 + B3_I4 + K3_V1 + K3_V5;
    localparam int TOTAL4 = CINT4 + B4_W3 + B4_V5;
    localparam int TOTAL5 = CINT5 + B5_I4 + B5_V5 + K5_W3;

    // summing node of an OTA with finite gain and its own offset
    function automatic real summing(input real offset, input real out, input real gain);
        return offset - out / gain;
    endfunction

    // an incomplete transfer leaves its settling error of the step
    function automatic real settled(input real start, input real target, input real shortfall);
        return start + (1.0 - shortfall) * (target - start);
    endfunction

    real in_sampled;
    real held1, held2, held3, held4, held5;
    real trim_charge;
    real v1_next, w3_next, v5_next, v1_pass, w3_pass, v5_pass, change;

    // one unit of the trim DAC moves from VCM to the negative node while the logic searches,
    // half a step below the code, so that the search ends within half a step of VCM
    assign trim_charge = TRIM_STEP * ($itor(trim) - (search ? 16.0 : 15.5));

    // in reset every OTA follows VCM with its offset and every branch is cleared
    always @(run or offset1 or offset2 or offset3 or offset4 or offset5) if (!run) begin
        v1 = offset1; i2 = offset2; w3 = offset3; i4 = offset4; v5 = offset5;
        in_sampled = 0.0;
    end

    // end of p2: integ2 and integ4 transfer, and IN is sampled for p1
    always @(posedge p1) if (run) begin
        held2 = CINT2 * (summing(offset2, i2, GAIN2) - i2);
        held4 = CINT4 * (summing(offset4, i4, GAIN4) - i4);

        i2 = settled(i2,
            (TOTAL2 * offset2 - held2 + B2_V1 * v1 + B2_W3 * w3)
                / (CINT2 + TOTAL2 / GAIN2),
            SETTLING2);
        i4 = settled(i4,
            (TOTAL4 * offset4 - held4 - B4_W3 * w3 - B4_V5 * v5)
                / (CINT4 + TOTAL4 / GAIN4),
            SETTLING4);

        in_sampled = in;
    end

    // end of p1: integ1, integ3 and integ5 transfer together through the couplings
    always @(negedge p1) if (run) begin
        held1 = CINT1 * (summing(offset1, v1, GAIN1) - v1) + K1_W3 * (summing(offset1, v1, GAIN1) - w3);
        held3 = CINT3 * (summing(offset3, w3, GAIN3) - w3)
              + K3_V1 * (summing(offset3, w3, GAIN3) - v1) + K3_V5 * (summing(offset3, w3, GAIN3) - v5);
        held5 = CINT5 * (summing(offset5, v5, GAIN5) - v5) + K5_W3 * (summing(offset5, v5, GAIN5) - w3);

        v1_next = v1; w3_next = w3; v5_next = v5;
        for (int pass = 0; pass < 100; pass++) begin
            v1_pass = (TOTAL1 * offset1 - held1 + B1_IN * in_sampled - B1_I2 * i2 - K1_W3 * w3_next
                       + trim_charge) / (CINT1 + TOTAL1 / GAIN1 + B1_V1);
            w3_pass = (TOTAL3 * offset3 - held3 + B3_I4 * i4 - B3_I2 * i2
                       - K3_V1 * v1_pass - K3_V5 * v5_next) / (CINT3 + TOTAL3 / GAIN3);
            v5_pass = (TOTAL5 * offset5 - held5 + B5_I4 * i4 - K5_W3 * w3_pass)
                       / (CINT5 + TOTAL5 / GAIN5 + B5_V5);
            change = (v1_pass - v1_next) ** 2 + (w3_pass - w3_next) ** 2 + (v5_pass - v5_next) ** 2;
            v1_next = v1_pass; w3_next = w3_pass; v5_next = v5_pass;
            if (change < 1e-30) break;
        end
        if (change >= 1e-30) $fatal(1, "mazelin_filter: p1 charge balance did not converge");

        v1 = settled(v1, v1_next, SETTLING1);
        w3 = settled(w3, w3_next, SETTLING3);
        v5 = settled(v5, v5_next, SETTLING5);
    end

endmodule
