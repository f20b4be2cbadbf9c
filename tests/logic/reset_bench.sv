`timescale 1ns / 1ps

module reset_bench;

    localparam real PERIOD_NS = 7812.5;
    localparam int  HELD_EDGES = 4;
    localparam int  RELEASED_EDGES = 6;

    logic clk = 1'b0;
    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Held from time zero by initialised variables, so that no edge of the reset request
    // reaches the flops at time zero. They must take the reset from its level.
    logic pd = 1'b1;
    logic bias_ok = 1'b0;
    logic high = 1'b1;
    logic low = 1'b0;

    integer unknowns = 0;

    // PD high, and PD low with BIAS_OK low (review case R6), each with CAL_EN high and low
    wire [4:0] trim [0:3];
    wire       cal_short [0:3];
    wire       comp_en [0:3];
    wire       comp_strobe [0:3];
    wire       ready [0:3];

    mazelin_cal pd_calibrate (
        .clk(clk), .pd(pd), .bias_ok(high), .cal_en(high), .trim_in(5'd21), .comp_out(low),
        .trim(trim[0]), .cal_short(cal_short[0]), .comp_en(comp_en[0]), .comp_strobe(comp_strobe[0]),
        .ready(ready[0])
    );

    mazelin_cal pd_manual (
        .clk(clk), .pd(pd), .bias_ok(high), .cal_en(low), .trim_in(5'd21), .comp_out(low),
        .trim(trim[1]), .cal_short(cal_short[1]), .comp_en(comp_en[1]), .comp_strobe(comp_strobe[1]),
        .ready(ready[1])
    );

    mazelin_cal bias_calibrate (
        .clk(clk), .pd(low), .bias_ok(bias_ok), .cal_en(high), .trim_in(5'd10), .comp_out(low),
        .trim(trim[2]), .cal_short(cal_short[2]), .comp_en(comp_en[2]), .comp_strobe(comp_strobe[2]),
        .ready(ready[2])
    );

    mazelin_cal bias_manual (
        .clk(clk), .pd(low), .bias_ok(bias_ok), .cal_en(low), .trim_in(5'd10), .comp_out(low),
        .trim(trim[3]), .cal_short(cal_short[3]), .comp_en(comp_en[3]), .comp_strobe(comp_strobe[3]),
        .ready(ready[3])
    );

    function automatic string case_name(input int k);
        case (k)
            0: return "PD high, CAL_EN high";
            1: return "PD high, CAL_EN low";
            2: return "BIAS_OK low, CAL_EN high";
            default: return "BIAS_OK low, CAL_EN low";
        endcase
    endfunction

    function automatic string bit_name(input int b);
        case (b)
            0: return "ready";
            1: return "comp_strobe";
            2: return "comp_en";
            3: return "cal_short";
            default: return $sformatf("trim[%0d]", b - 4);
        endcase
    endfunction

    task automatic count_unknowns(input int k, input string when);
        logic [8:0] bits;
        bits = {trim[k], cal_short[k], comp_en[k], comp_strobe[k], ready[k]};
        for (int b = 8; b >= 0; b--)
            if (bits[b] !== 1'b0 && bits[b] !== 1'b1) begin
                unknowns++;
                $display("%s, %s: %s is %b", case_name(k), when, bit_name(b), bits[b]);
            end
    endtask

    task automatic count_all(input string when);
        for (int k = 0; k < 4; k++) count_unknowns(k, when);
    endtask

    // outputs are read at the falling edge, half a period after the flops moved
    initial begin
        repeat (HELD_EDGES) @(posedge clk);
        @(negedge clk);
        count_all($sformatf("after %0d clocks held in reset", HELD_EDGES));
        #100 begin
            pd = 1'b0;
            bias_ok = 1'b1;
        end
        repeat (RELEASED_EDGES) @(posedge clk);
        @(negedge clk);
        count_all($sformatf("%0d clocks after the release", RELEASED_EDGES));
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
