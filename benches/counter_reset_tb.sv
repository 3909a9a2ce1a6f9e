`timescale 1ns / 1ps

module counter_reset_tb;

    logic clk = 1'bx;
    logic rst_n = 1'b1;
    logic start = 1'bx;
    logic bit_in = 1'bx;
    logic [12:0] code;
    logic done;

    offset_counter counter (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .bit_in(bit_in),
        .code(code),
        .done(done)
    );

    // icarus gives 1 for $isunknown of any concatenation, so every output
    // bit is tested alone
    function automatic int unknown_bits();
        int count = 0;
        for (int position = 0; position < 13; position++)
            count += int'($isunknown(code[position]));
        count += int'($isunknown(done));
        return count;
    endfunction

    int unknown_outputs = 0;

    initial begin
        // reset with the clock itself unknown
        #10 rst_n = 1'b0;
        #10 unknown_outputs += unknown_bits();

        // reset held while the clock runs and start and bit_in stay unknown
        repeat (4) begin
            #244 clk = 1'b0;
            #244 clk = 1'b1;
        end
        unknown_outputs += unknown_bits();

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
