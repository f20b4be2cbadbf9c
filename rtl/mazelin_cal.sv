module mazelin_cal (
    input  logic       clk,
    input  logic       pd,
    input  logic       bias_ok,
    input  logic       cal_en,
    input  logic [4:0] trim_in,
    input  logic       comp_out,
    output logic [4:0] trim,
    output logic       cal_short,
    output logic       comp_en,
    output logic       comp_strobe,
    output logic       ready
);

    localparam int BIT_CLOCKS = 320;
    localparam int RECONNECT_CLOCKS = 64;

    typedef enum logic [1:0] {START, SEARCH, RECONNECT, DONE} state_t;

    // reset held while PD is high or the bias is not ready, released through two flops
    logic       reset_request;
    logic [1:0] release_sync;
    logic       running;

    assign reset_request = pd | ~bias_ok;

    always_ff @(posedge clk or posedge reset_request) begin
        if (reset_request) release_sync <= 2'b00;
        else               release_sync <= {release_sync[0], 1'b1};
    end

    assign running = release_sync[1];

    state_t     state;
    logic       calibrate;
    logic [4:0] code;
    logic [2:0] bit_index;
    logic [8:0] count;

    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            state       <= START;
            calibrate   <= 1'b0;
            code        <= 5'd0;
            bit_index   <= 3'd4;
            count       <= 9'd0;
            cal_short   <= 1'b0;
            comp_en     <= 1'b0;
            comp_strobe <= 1'b0;
            ready       <= 1'b0;
        end else begin
            case (state)
                // CAL_EN is taken once here and kept until the next reset
                START: begin
                    calibrate <= cal_en;
                    if (cal_en) begin
                        code      <= 5'b10000;
                        bit_index <= 3'd4;
                        count     <= 9'd0;
                        cal_short <= 1'b1;
                        comp_en   <= 1'b1;
                        state     <= SEARCH;
                    end else begin
                        ready <= 1'b1;
                        state <= DONE;
                    end
                end

                // strobe one clock before the end of each bit, decide on its last clock
                SEARCH: begin
                    comp_strobe <= (count == 9'(BIT_CLOCKS - 2));
                    if (count == 9'(BIT_CLOCKS - 1)) begin
                        count <= 9'd0;
                        if (comp_out) code[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            cal_short <= 1'b0;
                            comp_en   <= 1'b0;
                            state     <= RECONNECT;
                        end else begin
                            code[bit_index - 3'd1] <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                        end
                    end else begin
                        count <= count + 9'd1;
                    end
                end

                RECONNECT: begin
                    if (count == 9'(RECONNECT_CLOCKS - 1)) begin
                        ready <= 1'b1;
                        state <= DONE;
                    end else begin
                        count <= count + 9'd1;
                    end
                end

                default: ;
            endcase
        end
    end

    assign trim = calibrate ? code : trim_in;

endmodule
