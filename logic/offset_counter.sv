module offset_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        bit_in,
    output logic [12:0] code,
    output logic        done
);

    localparam int SETTLE_CLOCKS = 64;
    localparam int SAMPLES = 4096;

    typedef enum logic [1:0] {
        IDLE,
        SETTLING,
        COUNTING
    } phase_t;

    phase_t phase;
    logic [11:0] ticks;
    logic signed [12:0] sum;

    // every register takes the falling clk edge, because bit_in changes a
    // few ns after the rising edge, when the comparator is strobed, and holds
    // until the next one. The falling edge then reads each bit once, half a
    // period from either change.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            ticks <= '0;
            sum <= '0;
            done <= 1'b0;
        end else if (start) begin
            phase <= SETTLING;
            ticks <= '0;
            sum <= -13'sd2048;
            done <= 1'b0;
        end else begin
            case (phase)
                SETTLING: begin
                    ticks <= ticks + 12'd1;
                    if (ticks == 12'(SETTLE_CLOCKS - 1)) begin
                        phase <= COUNTING;
                        ticks <= '0;
                    end
                end
                COUNTING: begin
                    sum <= sum + 13'(bit_in);
                    ticks <= ticks + 12'd1;
                    if (ticks == 12'(SAMPLES - 1)) begin
                        phase <= IDLE;
                        done <= 1'b1;
                    end
                end
                default: ;
            endcase
        end
    end

    // the sum starts at -2048 and gains one for each 1, so it is ones - 2048
    // and spans -2048 to +2048 without a subtraction
    assign code = sum;

endmodule
