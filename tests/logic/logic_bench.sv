`timescale 1ns / 1ps

module logic_case (
    input wire       clk,
    input wire       pd,
    input wire       cal_en,
    input wire [4:0] trim_in
);

    localparam real GAIN = 1e4;
    localparam real SETTLING = 1e-4;
    localparam real TRIM_STEP = 0.016;
    localparam real CALIBRATION_IN = 0.1;
    localparam int  BIT_EDGES = 320;
    localparam int  START_EDGE = 3;
    localparam int  FIRST_STROBE_EDGE = 322;
    localparam int  SEARCH_END_EDGE = 1603;
    localparam int  READY_EDGE = 1667;
    localparam int  MANUAL_READY_EDGE = 3;
    localparam int  SETTLE_EDGES = 640;

    localparam int RESET_STATE = 0;
    localparam int TRIM = 1;
    localparam int SHORT = 2;
    localparam int STROBE = 3;
    localparam int READY = 4;
    localparam int TRIAL = 5;
    localparam int HOLD = 6;
    localparam int EDGE = 7;

    string label = "";
    real   offset1 = 0.0, offset2 = 0.0, offset3 = 0.0, offset4 = 0.0, offset5 = 0.0;
    real   filter_in;
    real   out;
    wire [4:0] code;
    wire   ready;

    // IN carries a DC level until READY, which the search must not see
    always @* filter_in = (ready === 1'b1) ? 0.0 : CALIBRATION_IN;

    mazelin_model #(
        .GAIN1(GAIN), .GAIN2(GAIN), .GAIN3(GAIN), .GAIN4(GAIN), .GAIN5(GAIN),
        .SETTLING1(SETTLING), .SETTLING2(SETTLING), .SETTLING3(SETTLING),
        .SETTLING4(SETTLING), .SETTLING5(SETTLING),
        .TRIM_STEP(TRIM_STEP),
        .BIAS_OK_DELAY_NS(5000.0)
    ) model (
        .in(filter_in), .clk(clk), .pd(pd), .cal_en(cal_en), .trim_in(trim_in),
        .offset1(offset1), .offset2(offset2), .offset3(offset3), .offset4(offset4), .offset5(offset5),
        .comparator_offset(0.0), .out(out), .code(code), .ready(ready)
    );

    wire bias_ok = model.bias_ok;
    wire cal_short = model.cal_short;
    wire comp_en = model.comp_en;
    wire comp_strobe = model.comp_strobe;

    logic       calibrating = 1'b0;
    logic       ready_seen = 1'b0;
    logic [7:0] reported = '0;
    logic [4:0] final_code = '0;
    integer     edges = 0;
    integer     edges_after_pd = 0;
    integer     ready_edge = 0;
    integer     ready_edge_after_pd = 0;
    realtime    last_edge = -1.0;

    task automatic check(input int kind, input logic condition, input string message);
        if (condition !== 1'b1 && !reported[kind]) begin
            reported[kind] = 1'b1;
            logic_bench.fail($sformatf("%s: %s", label, message));
        end
    endtask

    function automatic logic in_reset_state;
        return ready === 1'b0 && cal_short === 1'b0 && comp_en === 1'b0 && comp_strobe === 1'b0
            && code === trim_in;
    endfunction

    function automatic string outputs;
        return $sformatf("READY %b, cal_short %b, comp_en %b, comp_strobe %b, code %b with TRIM_IN %b",
            ready, cal_short, comp_en, comp_strobe, code, trim_in);
    endfunction

    // every new wake-up starts the count and takes CAL_EN as the logic does
    always @(posedge bias_ok) begin
        edges = 0;
        calibrating = cal_en;
        ready_seen = 1'b0;
        reported = '0;
    end

    always @(negedge pd) edges_after_pd = 0;

    always @(posedge clk) last_edge = $realtime;

    always @(posedge ready)
        check(EDGE, $realtime == last_edge, "READY rose between rising edges of CLK");

    // Outputs are sampled 1 ns after each rising edge of this case's own CLK, and edges are
    // counted from the rise of BIAS_OK. Each kind of check reports once per wake-up.
    always @(posedge clk) begin
        #1;
        if (pd === 1'b0) edges_after_pd++;
        if (bias_ok !== 1'b1 || pd !== 1'b0) begin
            check(RESET_STATE, in_reset_state(), {"not in the reset state while held, ", outputs()});
        end else begin
            edges++;
            if (edges < START_EDGE)
                check(RESET_STATE, in_reset_state(), {"not in the reset state before the release, ", outputs()});
            else if (calibrating)
                check_search();
            else
                check_manual();
            if (ready === 1'b1 && !ready_seen) begin
                ready_seen = 1'b1;
                ready_edge = edges;
                ready_edge_after_pd = edges_after_pd;
            end
        end
    end

    task automatic check_search;
        logic active, strobe;
        integer trial;
        active = edges < SEARCH_END_EDGE;
        check(SHORT, cal_short === active && comp_en === active,
            $sformatf("cal_short %b and comp_en %b at edge %0d after BIAS_OK", cal_short, comp_en, edges));
        strobe = active && edges >= FIRST_STROBE_EDGE && (edges - FIRST_STROBE_EDGE) % BIT_EDGES == 0;
        check(STROBE, comp_strobe === strobe,
            $sformatf("comp_strobe %b at edge %0d after BIAS_OK", comp_strobe, edges));
        check(READY, ready === (edges >= READY_EDGE),
            $sformatf("READY %b at edge %0d after BIAS_OK, expected high from edge %0d", ready, edges, READY_EDGE));
        if (active && (edges - START_EDGE) % BIT_EDGES == 0) begin
            trial = 4 - (edges - START_EDGE) / BIT_EDGES;
            check(TRIAL, (code & ((2 << trial) - 1)) === 5'(1 << trial),
                $sformatf("code %b at the start of the trial of bit %0d", code, trial));
        end
        if (edges == READY_EDGE) final_code = code;
        if (edges > READY_EDGE)
            check(HOLD, code === final_code,
                $sformatf("code moved from %0d to %0d after READY", final_code, code));
    endtask

    task automatic check_manual;
        check(TRIM, code === trim_in, $sformatf("code %b with CAL_EN low and TRIM_IN %b", code, trim_in));
        check(SHORT, cal_short === 1'b0 && comp_en === 1'b0 && comp_strobe === 1'b0,
            $sformatf("cal_short %b, comp_en %b, comp_strobe %b with CAL_EN low", cal_short, comp_en, comp_strobe));
        check(READY, ready === (edges >= MANUAL_READY_EDGE),
            $sformatf("READY %b at edge %0d after BIAS_OK, expected high from edge %0d",
                ready, edges, MANUAL_READY_EDGE));
    endtask

    task automatic expect_reset_now(input string when);
        if (!in_reset_state()) logic_bench.fail($sformatf("%s: %s, %s", label, when, outputs()));
    endtask

    task automatic expect_searching(input string when);
        if (cal_short !== 1'b1 || ready !== 1'b0)
            logic_bench.fail($sformatf("%s: not searching %s, %s", label, when, outputs()));
    endtask

    task automatic wait_ready(input integer limit);
        integer waited;
        waited = 0;
        while (ready !== 1'b1 && waited < limit) begin
            @(posedge logic_bench.clk);
            #2;
            waited++;
        end
        if (ready !== 1'b1)
            logic_bench.fail($sformatf("%s: READY did not rise within %0d clocks", label, limit));
    endtask

    task automatic expect_ready_after_pd(input integer expected);
        if (ready_edge_after_pd != expected)
            logic_bench.fail($sformatf("%s: READY rose at rising edge %0d of CLK after PD fell, expected %0d",
                label, ready_edge_after_pd, expected));
    endtask

    task automatic expect_ready_after_bias_ok(input integer expected);
        if (ready_edge != expected)
            logic_bench.fail($sformatf("%s: READY rose at rising edge %0d of CLK after BIAS_OK rose, expected %0d",
                label, ready_edge, expected));
    endtask

    // OUT is taken once the step of IN at READY has settled
    task automatic settle_and_record(input integer series, input integer rank, input integer intent);
        repeat (SETTLE_EDGES) @(posedge logic_bench.clk);
        #2;
        logic_bench.record(label, series, rank, intent, offset1, offset2, offset3, offset4, offset5, code, out);
    endtask

endmodule


module logic_bench;

    localparam real PERIOD_NS = 7812.5;
    localparam int  RELEASE_EDGE = 10;
    localparam int  READY_EDGE = 1667;
    localparam int  MANUAL_READY_EDGE = 3;
    localparam int  WAIT_EDGES = 4000;
    localparam int  BENCH_EDGES = 6000;
    localparam int  STOPPED_EDGES = 256;
    localparam real REFERENCE_OFFSET = 0.010;
    localparam real DECISION_MARGIN = 0.02;

    // OUT per volt of OTA offset at each summing node, only to aim the cases
    localparam real AIM1 = 3.392, AIM2 = 1.899, AIM3 = -2.666, AIM4 = 1.405, AIM5 = 1.773;
    localparam real SPREAD1 = 0.5, SPREAD2 = 1.0, SPREAD3 = -1.0, SPREAD4 = -1.0, SPREAD5 = 1.0;
    localparam real SPREAD_AIM = SPREAD1 * AIM1 + SPREAD2 * AIM2 + SPREAD3 * AIM3 + SPREAD4 * AIM4 + SPREAD5 * AIM5;

    localparam int INSIDE = 0;
    localparam int ABOVE = 1;
    localparam int BELOW = -1;

    localparam int SCENARIOS = 35;
    localparam int RECORDS = 27;

    function automatic real single_target(input int k);
        case (k)
            0: return -45.0;
            1: return -31.0;
            2: return -20.0;
            3: return -7.5;
            4: return -1.5;
            5: return 0.5;
            6: return 1.5;
            7: return 7.5;
            8: return 21.0;
            9: return 31.0;
            default: return 45.0;
        endcase
    endfunction

    function automatic real spread_target(input int k);
        case (k)
            0: return -45.0;
            1: return -31.0;
            2: return -12.0;
            3: return -4.5;
            4: return -0.5;
            5: return 4.5;
            6: return 13.0;
            7: return 31.0;
            default: return 45.0;
        endcase
    endfunction

    // beyond the trim range of about 31 mV either way
    function automatic int intent(input real target);
        return target > 40.0 ? ABOVE : target < -40.0 ? BELOW : INSIDE;
    endfunction

    function automatic string signed_mv(input real value);
        return $sformatf("%s%0.1f mV", value < 0.0 ? "-" : "+", value < 0.0 ? -value : value);
    endfunction

    logic clk = 1'b0;
    always #(PERIOD_NS / 2.0) clk = ~clk;

    integer failures = 0;
    integer finished = 0;

    task automatic fail(input string message);
        failures++;
        $display("%s", message);
    endtask

    integer records = 0;
    string  record_label [0:RECORDS-1];
    integer record_series [0:RECORDS-1];
    integer record_rank [0:RECORDS-1];
    integer record_intent [0:RECORDS-1];
    real    record_offset1 [0:RECORDS-1];
    real    record_offset2 [0:RECORDS-1];
    real    record_offset3 [0:RECORDS-1];
    real    record_offset4 [0:RECORDS-1];
    real    record_offset5 [0:RECORDS-1];
    integer record_code [0:RECORDS-1];
    real    record_out [0:RECORDS-1];

    task automatic record(input string label, input integer series, input integer rank, input integer aim,
                          input real offset1, input real offset2, input real offset3, input real offset4,
                          input real offset5, input logic [4:0] code, input real out);
        if (records >= RECORDS) begin
            fail($sformatf("%s: more calibrations recorded than the bench holds", label));
        end else begin
            record_label[records] = label;
            record_series[records] = series;
            record_rank[records] = rank;
            record_intent[records] = aim;
            record_offset1[records] = offset1;
            record_offset2[records] = offset2;
            record_offset3[records] = offset3;
            record_offset4[records] = offset4;
            record_offset5[records] = offset5;
            record_code[records] = $isunknown(code) ? -1 : code;
            record_out[records] = out;
            records++;
        end
    endtask

    // all cases but a few are released together, PD falling 100 ns after a rising edge of CLK,
    // so that BIAS_OK rises 5 us later and before the next rising edge
    logic pd = 1'b1;
    initial begin
        repeat (RELEASE_EDGE) @(posedge clk);
        #100 pd = 1'b0;
    end

    // offset on integ1 alone
    for (genvar k = 0; k < 11; k++) begin : single
        localparam real TARGET = single_target(k);
        logic_case dut (.clk(clk), .pd(pd), .cal_en(1'b1), .trim_in(5'd11));
        initial begin
            dut.label = $sformatf("offset1 aimed at %s of OUT", signed_mv(TARGET));
            dut.offset1 = TARGET * 1e-3 / AIM1;
            dut.wait_ready(WAIT_EDGES);
            dut.expect_ready_after_pd(READY_EDGE);
            dut.settle_and_record(1, k, intent(TARGET));
            finished++;
        end
    end

    // offsets of both signs on all five integrators
    for (genvar k = 0; k < 9; k++) begin : spread
        localparam real TARGET = spread_target(k);
        logic_case dut (.clk(clk), .pd(pd), .cal_en(1'b1), .trim_in(5'd11));
        initial begin
            dut.label = $sformatf("five offsets aimed at %s of OUT", signed_mv(TARGET));
            dut.offset1 = TARGET * 1e-3 * SPREAD1 / SPREAD_AIM;
            dut.offset2 = TARGET * 1e-3 * SPREAD2 / SPREAD_AIM;
            dut.offset3 = TARGET * 1e-3 * SPREAD3 / SPREAD_AIM;
            dut.offset4 = TARGET * 1e-3 * SPREAD4 / SPREAD_AIM;
            dut.offset5 = TARGET * 1e-3 * SPREAD5 / SPREAD_AIM;
            dut.wait_ready(WAIT_EDGES);
            dut.expect_ready_after_pd(READY_EDGE);
            dut.settle_and_record(2, k, intent(TARGET));
            finished++;
        end
    end

    // codes 0 and 31 without offsets, and code 0 with 10 mV on one integrator each, for the
    // step per code and the gain of each offset to OUT
    for (genvar k = 0; k < 7; k++) begin : reference
        localparam logic [4:0] TRIM_IN = (k == 1) ? 5'd31 : 5'd0;
        logic_case dut (.clk(clk), .pd(pd), .cal_en(1'b0), .trim_in(TRIM_IN));
        initial begin
            dut.label = k < 2 ? $sformatf("code %0d with CAL_EN low", TRIM_IN)
                              : $sformatf("code 0 with 10 mV on offset%0d", k - 1);
            case (k)
                2: dut.offset1 = REFERENCE_OFFSET;
                3: dut.offset2 = REFERENCE_OFFSET;
                4: dut.offset3 = REFERENCE_OFFSET;
                5: dut.offset4 = REFERENCE_OFFSET;
                6: dut.offset5 = REFERENCE_OFFSET;
                default: ;
            endcase
            dut.wait_ready(WAIT_EDGES);
            dut.expect_ready_after_pd(MANUAL_READY_EDGE);
            finished++;
        end
    end

    // review case S4, then PD with CAL_EN low
    logic hold_pd = 1'b1;
    logic hold_cal_en = 1'b1;
    logic_case hold (.clk(clk), .pd(hold_pd), .cal_en(hold_cal_en), .trim_in(5'd5));
    initial begin
        logic [4:0] kept;
        real level;
        hold.label = "CAL_EN lowered after READY, offset1 aimed at +10.0 mV";
        hold.offset1 = 10e-3 / AIM1;
        repeat (RELEASE_EDGE) @(posedge clk);
        #100 hold_pd = 1'b0;
        hold.wait_ready(WAIT_EDGES);
        hold.expect_ready_after_pd(READY_EDGE);
        hold.settle_and_record(0, 0, INSIDE);
        kept = hold.code;
        level = hold.out;

        @(posedge clk);
        #1000 hold_cal_en = 1'b0;
        #1;
        if (hold.code !== kept || hold.ready !== 1'b1)
            fail($sformatf("%s: code %0d and READY %b as CAL_EN fell, code %0d before",
                hold.label, hold.code, hold.ready, kept));
        repeat (640) @(posedge clk);
        #1000;
        if (hold.code !== kept || hold.ready !== 1'b1)
            fail($sformatf("%s: code %0d and READY %b 640 clocks after CAL_EN fell, code %0d before",
                hold.label, hold.code, hold.ready, kept));
        if ((hold.out - level) ** 2 > 1e-12)
            fail($sformatf("%s: OUT moved by %s after CAL_EN fell", hold.label, signed_mv((hold.out - level) * 1e3)));

        hold_pd = 1'b1;
        #1 hold.expect_reset_now("at once after PD rose with CAL_EN low");
        repeat (16) @(posedge clk);
        #100 hold_pd = 1'b0;
        hold.wait_ready(WAIT_EDGES);
        hold.expect_ready_after_pd(MANUAL_READY_EDGE);
        if (hold.code !== 5'd5)
            fail($sformatf("%s: code %0d after the next wake-up with CAL_EN low and TRIM_IN 5", hold.label, hold.code));
        finished++;
    end

    // PD during the search, and a new offset before the next wake-up
    logic restart_pd = 1'b1;
    logic_case restart (.clk(clk), .pd(restart_pd), .cal_en(1'b1), .trim_in(5'd10));
    initial begin
        restart.label = "PD raised during the search, offset1 aimed at +20.0 mV";
        restart.offset1 = 20e-3 / AIM1;
        repeat (RELEASE_EDGE) @(posedge clk);
        #100 restart_pd = 1'b0;
        repeat (700) @(posedge clk);
        #1000 restart.expect_searching("before PD rose");
        restart_pd = 1'b1;
        #1 restart.expect_reset_now("at once after PD rose in the trial of bit 2");
        restart.label = "PD raised during the search, then offset1 aimed at -20.0 mV";
        restart.offset1 = -20e-3 / AIM1;
        repeat (16) @(posedge clk);
        #100 restart_pd = 1'b0;
        restart.wait_ready(WAIT_EDGES);
        restart.expect_ready_after_pd(READY_EDGE);
        restart.settle_and_record(0, 0, INSIDE);
        finished++;
    end

    // review case R6 during the search, BIAS_OK low while PD stays low
    logic_case brownout (.clk(clk), .pd(pd), .cal_en(1'b1), .trim_in(5'd24));
    initial begin
        brownout.label = "BIAS_OK lowered during the search, offset1 aimed at -5.0 mV";
        brownout.offset1 = -5e-3 / AIM1;
        repeat (RELEASE_EDGE + 400) @(posedge clk);
        #1000 brownout.expect_searching("before BIAS_OK fell");
        force brownout.model.bias_ok = 1'b0;
        #1 brownout.expect_reset_now("at once after BIAS_OK fell in the trial of bit 3");
        brownout.label = "BIAS_OK lowered during the search, then offset1 aimed at +5.0 mV";
        brownout.offset1 = 5e-3 / AIM1;
        repeat (16) @(posedge clk);
        #100 force brownout.model.bias_ok = 1'b1;
        release brownout.model.bias_ok;
        brownout.wait_ready(WAIT_EDGES);
        brownout.expect_ready_after_bias_ok(READY_EDGE);
        brownout.settle_and_record(0, 0, INSIDE);
        finished++;
    end

    // review case R6 after READY, with CAL_EN lowered while BIAS_OK is low
    logic brownout_ready_cal_en = 1'b1;
    logic_case brownout_ready (.clk(clk), .pd(pd), .cal_en(brownout_ready_cal_en), .trim_in(5'd3));
    initial begin
        brownout_ready.label = "BIAS_OK lowered after READY, offset1 aimed at +2.5 mV";
        brownout_ready.offset1 = 2.5e-3 / AIM1;
        brownout_ready.wait_ready(WAIT_EDGES);
        brownout_ready.expect_ready_after_pd(READY_EDGE);
        brownout_ready.settle_and_record(0, 0, INSIDE);
        @(posedge clk);
        #1000 force brownout_ready.model.bias_ok = 1'b0;
        #1 brownout_ready.expect_reset_now("at once after BIAS_OK fell after READY");
        brownout_ready_cal_en = 1'b0;
        repeat (16) @(posedge clk);
        #100 force brownout_ready.model.bias_ok = 1'b1;
        release brownout_ready.model.bias_ok;
        brownout_ready.wait_ready(WAIT_EDGES);
        brownout_ready.expect_ready_after_bias_ok(MANUAL_READY_EDGE);
        if (brownout_ready.code !== 5'd3)
            fail($sformatf("%s: code %0d after BIAS_OK returned with CAL_EN low and TRIM_IN 3",
                brownout_ready.label, brownout_ready.code));
        finished++;
    end

    // PD released 4 us after a rising edge, so that BIAS_OK comes after the next one
    logic late_pd = 1'b1;
    logic_case late (.clk(clk), .pd(late_pd), .cal_en(1'b1), .trim_in(5'd0));
    initial begin
        late.label = "PD released 4 us after a rising edge of CLK, offset1 aimed at -1.0 mV";
        late.offset1 = -1e-3 / AIM1;
        repeat (RELEASE_EDGE) @(posedge clk);
        #4000 late_pd = 1'b0;
        late.wait_ready(WAIT_EDGES);
        late.expect_ready_after_pd(READY_EDGE + 1);
        late.settle_and_record(0, 0, INSIDE);
        finished++;
    end

    logic manual_pd = 1'b1;
    logic [4:0] manual_trim = 5'd21;
    logic_case manual (.clk(clk), .pd(manual_pd), .cal_en(1'b0), .trim_in(manual_trim));
    initial begin
        manual.label = "TRIM_IN 21 with CAL_EN low, PD released 4 us after a rising edge of CLK";
        manual.offset1 = 7.5e-3 / AIM1;
        repeat (RELEASE_EDGE) @(posedge clk);
        #4000 manual_pd = 1'b0;
        manual.wait_ready(WAIT_EDGES);
        manual.expect_ready_after_pd(MANUAL_READY_EDGE + 1);
        if (manual.code !== 5'd21)
            fail($sformatf("%s: code %0d at READY", manual.label, manual.code));
        @(posedge clk);
        #1000 manual_trim = 5'd6;
        #1;
        if (manual.code !== 5'd6 || manual.ready !== 1'b1)
            fail($sformatf("%s: code %0d and READY %b after TRIM_IN changed to 6", manual.label, manual.code, manual.ready));
        repeat (16) @(posedge clk);
        finished++;
    end

    // CLK stopped low from 1 us after BIAS_OK rose, before its next rising edge
    logic stopped_enable = 1'b1;
    wire  stopped_clk = clk & stopped_enable;
    logic_case stopped (.clk(stopped_clk), .pd(pd), .cal_en(1'b1), .trim_in(5'd0));
    logic_case stopped_manual (.clk(stopped_clk), .pd(pd), .cal_en(1'b0), .trim_in(5'd9));
    initial begin
        stopped.label = "CLK stopped low after BIAS_OK with CAL_EN high, offset1 aimed at -10.0 mV";
        stopped_manual.label = "CLK stopped low after BIAS_OK with CAL_EN low";
        stopped.offset1 = -10e-3 / AIM1;
        repeat (RELEASE_EDGE) @(posedge clk);
        #6100 stopped_enable = 1'b0;
        if (stopped.bias_ok !== 1'b1 || stopped_manual.bias_ok !== 1'b1)
            fail("CLK stopped low: BIAS_OK not high when CLK stopped");
        repeat (STOPPED_EDGES) @(posedge clk);
        #1000;
        if (stopped.ready !== 1'b0 || stopped.cal_short !== 1'b0)
            fail($sformatf("%s: READY %b and cal_short %b after %0d periods without a clock",
                stopped.label, stopped.ready, stopped.cal_short, STOPPED_EDGES));
        if (stopped_manual.ready !== 1'b0)
            fail($sformatf("%s: READY %b after %0d periods without a clock",
                stopped_manual.label, stopped_manual.ready, STOPPED_EDGES));
        #4000 stopped_enable = 1'b1;
        stopped_manual.wait_ready(WAIT_EDGES);
        stopped_manual.expect_ready_after_bias_ok(MANUAL_READY_EDGE);
        stopped.wait_ready(WAIT_EDGES);
        stopped.expect_ready_after_bias_ok(READY_EDGE);
        stopped.settle_and_record(0, 0, INSIDE);
        finished++;
    end

    // CLK stopped high, with BIAS_OK rising while CLK is high
    logic held_pd = 1'b1;
    logic held_enable = 1'b1;
    wire  held_clk = held_enable ? clk : 1'b1;
    logic_case held (.clk(held_clk), .pd(held_pd), .cal_en(1'b1), .trim_in(5'd0));
    initial begin
        held.label = "CLK stopped high after BIAS_OK, offset1 aimed at -3.5 mV";
        held.offset1 = -3.5e-3 / AIM1;
        repeat (RELEASE_EDGE) @(posedge clk);
        #3000 held_pd = 1'b0;
        @(posedge clk);
        #1000 held_enable = 1'b0;
        if (held.bias_ok !== 1'b1)
            fail($sformatf("%s: BIAS_OK not high when CLK stopped", held.label));
        repeat (STOPPED_EDGES) @(posedge clk);
        #1000;
        if (held.ready !== 1'b0 || held.cal_short !== 1'b0)
            fail($sformatf("%s: READY %b and cal_short %b after %0d periods without a clock",
                held.label, held.ready, held.cal_short, STOPPED_EDGES));
        held_enable = 1'b1;
        held.wait_ready(WAIT_EDGES);
        held.expect_ready_after_bias_ok(READY_EDGE);
        held.settle_and_record(0, 0, INSIDE);
        finished++;
    end

    // The model is linear, so OUT at code 0 follows from the references for any offsets. The
    // trim DAC holds OUT half a step lower while the logic searches, so the code of a SAR is the
    // highest at which OUT is not above VCM by more than half a step.
    real gain [1:5];
    real step;
    real out_code0;

    task automatic analyse;
        real out0, position, nearest, residual, predicted;
        integer expected, region;
        logic details;
        details = $test$plusargs("details");

        out_code0 = reference[0].dut.out;
        step = (reference[1].dut.out - out_code0) / 31.0;
        gain[1] = (reference[2].dut.out - out_code0) / REFERENCE_OFFSET;
        gain[2] = (reference[3].dut.out - out_code0) / REFERENCE_OFFSET;
        gain[3] = (reference[4].dut.out - out_code0) / REFERENCE_OFFSET;
        gain[4] = (reference[5].dut.out - out_code0) / REFERENCE_OFFSET;
        gain[5] = (reference[6].dut.out - out_code0) / REFERENCE_OFFSET;
        if (details)
            $display("step %.4f mV a code, OUT at code 0 %.4f mV, gains %.4f %.4f %.4f %.4f %.4f",
                step * 1e3, out_code0 * 1e3, gain[1], gain[2], gain[3], gain[4], gain[5]);
        if (!(step > 1e-4 && step < 1e-2)) begin
            fail($sformatf("the references give %.4f mV a code, so no code can be judged", step * 1e3));
            return;
        end
        if (records != RECORDS)
            fail($sformatf("%0d of %0d calibrations recorded", records, RECORDS));

        for (int r = 0; r < records; r++) begin
            out0 = out_code0 + gain[1] * record_offset1[r] + gain[2] * record_offset2[r]
                 + gain[3] * record_offset3[r] + gain[4] * record_offset4[r] + gain[5] * record_offset5[r];
            position = 0.5 - out0 / step;
            expected = position < 0.0 ? 0 : position >= 31.0 ? 31 : $rtoi($floor(position));
            region = position < 0.0 ? ABOVE : position >= 32.0 ? BELOW : INSIDE;
            residual = record_out[r];
            predicted = out0 + record_code[r] * step;
            nearest = $floor(position + 0.5);
            if (details)
                $display("%-72s OUT offset %8.3f mV, threshold %7.3f codes, code %2d, SAR %2d, residual %7.3f mV",
                    record_label[r], (out0 + 15.5 * step) * 1e3, position, record_code[r], expected, residual * 1e3);

            if (nearest >= 1.0 && nearest <= 31.0 && (position - nearest) ** 2 < DECISION_MARGIN ** 2)
                fail($sformatf("%s: OUT offset within %0.2f of a code step of a decision", record_label[r], DECISION_MARGIN));
            if (record_intent[r] != region)
                fail($sformatf("%s: OUT offset %s is not where the case aims it", record_label[r],
                    signed_mv((out0 + 15.5 * step) * 1e3)));
            if (record_code[r] != expected)
                fail($sformatf("%s: code %0d where a SAR of the model ends at %0d", record_label[r], record_code[r], expected));
            case (region)
                ABOVE:
                    if (!(residual > 0.0))
                        fail($sformatf("%s: residual %s at code %0d, OUT should stay above VCM",
                            record_label[r], signed_mv(residual * 1e3), record_code[r]));
                BELOW:
                    if (!(residual < 0.0))
                        fail($sformatf("%s: residual %s at code %0d, OUT should stay below VCM",
                            record_label[r], signed_mv(residual * 1e3), record_code[r]));
                default:
                    if (!(residual * residual < (0.51 * step) ** 2))
                        fail($sformatf("%s: residual %s is more than half a code step", record_label[r],
                            signed_mv(residual * 1e3)));
            endcase
            if (!((residual - predicted) ** 2 < (0.01 * step) ** 2))
                fail($sformatf("%s: OUT after READY is %s off the model's settled output at code %0d",
                    record_label[r], signed_mv((residual - predicted) * 1e3), record_code[r]));
        end

        for (int a = 0; a < records; a++)
            for (int b = 0; b < records; b++)
                if (record_series[a] != 0 && record_series[a] == record_series[b]
                        && record_rank[b] == record_rank[a] + 1 && record_code[a] < record_code[b])
                    fail($sformatf("code rises from %0d to %0d between %s and %s", record_code[a], record_code[b],
                        record_label[a], record_label[b]));
    endtask

    initial begin
        fork : run
            wait (finished == SCENARIOS);
            begin
                #(BENCH_EDGES * PERIOD_NS);
                fail($sformatf("%0d of %0d cases finished within %0d clocks", finished, SCENARIOS, BENCH_EDGES));
            end
        join_any
        disable run;
        @(posedge clk);
        #2 analyse();
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
