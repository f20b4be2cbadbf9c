`timescale 1ns / 1ps

module filter_bench;

    `include "parameters.svh"

    localparam real PERIOD_NS = 7812.5;
    localparam real AMPLITUDE = 0.3;
    localparam real PI = 3.14159265358979323846;

    logic clk = 1'b0;
    logic run = 1'b0;
    real  in = 0.0;
    real  v1, i2, w3, i4, v5;
    integer results;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // released where the transistors were
    initial #(RELEASE_NS) run = 1'b1;

    // IN is sampled as CLK rises, so it is set half a period ahead
    always @(negedge clk)
        in = AMPLITUDE * ($sin(2.0 * PI * 2000.0 * ($realtime + PERIOD_NS / 2.0) * 1e-9)
                        + $sin(2.0 * PI * 5000.0 * ($realtime + PERIOD_NS / 2.0) * 1e-9));

    mazelin_filter #(`FILTER_PARAMETERS) filter (
        .p1(clk & run), .run(run), .in(in), .trim(5'd16), .search(1'b0),
        .offset1(0.0), .offset2(0.0), .offset3(0.0), .offset4(0.0), .offset5(0.0),
        .v1(v1), .i2(i2), .w3(w3), .i4(i4), .v5(v5)
    );

    initial begin
        results = $fopen("model_out.txt", "w");
        repeat (CLOCKS) begin
            @(posedge clk);
            $fdisplay(results, "%.9e %.12e %.12e", $realtime * 1e-9, in, v5);
        end
        $fclose(results);
        $finish;
    end

endmodule
