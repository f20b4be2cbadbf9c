`timescale 1ns / 1ps

module impulse_bench;

    `include "parameters.svh"

    localparam real PERIOD_NS = 7812.5;

    logic clk = 1'b0;
    logic run = 1'b0;
    integer results;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // The release falls in the low half of CLK so that the first transfer is a whole clock.
    initial #(PERIOD_NS / 4.0) run = 1'b1;

    // Instance j holds state j at the kick through its reset. The kick is set 1 ns in, because
    // the reset block copies the offsets into the states only when one of them changes, and it
    // returns to zero only after run has risen, since the block copies it while run is low.
    // Icarus drops a genvar from a real port expression, so each offset is a variable.
    for (genvar j = 1; j <= 5; j++) begin : kicked
        real offset [1:5];
        real v1, i2, w3, i4, v5;

        initial begin
            #1 offset[j] = KICK;
            @(posedge run) offset[j] = 0.0;
        end

        mazelin_filter #(`FILTER_PARAMETERS) filter (
            .p1(clk & run), .run(run), .in(0.0), .trim(5'd16), .search(1'b0),
            .offset1(offset[1]), .offset2(offset[2]), .offset3(offset[3]), .offset4(offset[4]), .offset5(offset[5]),
            .v1(v1), .i2(i2), .w3(w3), .i4(i4), .v5(v5)
        );
    end

    // line n holds the states after n clocks, sampled in p2 before the next rise of CLK
    initial begin
        results = $fopen("impulse.txt", "w");
        #(PERIOD_NS * 3.0 / 8.0);
        for (int n = 0; n <= CLOCKS; n++) begin
            $fwrite(results, "%0d", n);
            $fwrite(results, " %.12e %.12e %.12e %.12e %.12e",
                kicked[1].v1, kicked[1].i2, kicked[1].w3, kicked[1].i4, kicked[1].v5);
            $fwrite(results, " %.12e %.12e %.12e %.12e %.12e",
                kicked[2].v1, kicked[2].i2, kicked[2].w3, kicked[2].i4, kicked[2].v5);
            $fwrite(results, " %.12e %.12e %.12e %.12e %.12e",
                kicked[3].v1, kicked[3].i2, kicked[3].w3, kicked[3].i4, kicked[3].v5);
            $fwrite(results, " %.12e %.12e %.12e %.12e %.12e",
                kicked[4].v1, kicked[4].i2, kicked[4].w3, kicked[4].i4, kicked[4].v5);
            $fwrite(results, " %.12e %.12e %.12e %.12e %.12e\n",
                kicked[5].v1, kicked[5].i2, kicked[5].w3, kicked[5].i4, kicked[5].v5);
            #(PERIOD_NS);
        end
        $fclose(results);
        $finish;
    end

endmodule
