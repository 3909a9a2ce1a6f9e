`timescale 1ns / 1fs

module counter_tb;

    localparam realtime PERIOD = 488.28125;
    localparam int CASES = 9;
    localparam int SETTLE_CLOCKS = 64;
    localparam int SAMPLES = 4096;
    localparam int EDGES = 32768;
    localparam real VCM = 0.6;
    localparam int TOLERANCE = 4;

    // first-integrator offset and reference of each case (V); the last two
    // drive the loop at twice its full scale, so every bit of the window is
    // 1 or 0, because the model takes offsets of 0.1 V at most
    function automatic real offset_of(int index);
        case (index)
            0: return 0.0;
            1: return 0.3e-3;
            2: return -0.3e-3;
            3: return 1.7e-3;
            4: return -2.9e-3;
            5: return 0.045;
            6: return -0.08;
            7: return 0.1;
            default: return -0.1;
        endcase
    endfunction

    function automatic real reference_of(int index);
        return index >= 7 ? 0.05 : 0.6;
    endfunction

    logic clk = 1'b0;
    logic modulator_reset = 1'b1;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic [CASES-1:0] bits;
    logic [12:0] codes [CASES];
    logic [CASES-1:0] dones;

    always #(PERIOD / 2) clk = ~clk;

    for (genvar index = 0; index < CASES; index++) begin : cases
        real vinp = VCM + 0.15;
        real vinn = VCM - 0.15;
        real vrefp = VCM + reference_of(index) / 2.0;
        real vrefn = VCM - reference_of(index) / 2.0;

        // test mode: the 0.3 V on the input must not reach the code
        vigrel_model #(
            .OFFSET_V(offset_of(index)),
            .TEMP_C(27.0),
            .SEED(index + 1)
        ) model (
            .vinp(vinp),
            .vinn(vinn),
            .vrefp(vrefp),
            .vrefn(vrefn),
            .clk(clk),
            .rst(modulator_reset),
            .test(1'b1),
            .bit_out(bits[index])
        );

        offset_counter counter (
            .clk(clk),
            .rst_n(rst_n),
            .start(start),
            .bit_in(bits[index]),
            .code(codes[index]),
            .done(dones[index])
        );
    end

    // bits at every falling edge, and the edge of the last start
    int edge_count = 0;
    logic history [CASES][EDGES];
    logic armed = 1'b0;
    int start_edge = 0;

    always @(negedge clk) begin
        edge_count++;
        if (edge_count >= EDGES)
            $fatal(1, "the testbench outgrew its bit history");
        for (int index = 0; index < CASES; index++)
            history[index][edge_count] = bits[index];
        if (rst_n && start) begin
            armed = 1'b1;
            start_edge = edge_count;
        end
    end

    always @(negedge rst_n)
        armed = 1'b0;

    // expected code from the model's own bits
    function automatic int window_ones(int index, int first);
        int ones = 0;
        for (int position = first + SETTLE_CLOCKS + 1; position <= first + SETTLE_CLOCKS + SAMPLES; position++)
            ones += int'(history[index][position]);
        return ones;
    endfunction

    int failures = 0;
    int counts_checked = 0;

    task automatic fail(string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %t, edge %0d: %s", $realtime, edge_count, message);
    endtask

    // every output checked half a period after the counter's edge
    logic checking = 1'b0;
    int expected [CASES];
    int finish_edge;

    always @(posedge clk) if (checking) begin
        finish_edge = start_edge + SETTLE_CLOCKS + SAMPLES;
        for (int index = 0; index < CASES; index++) begin
            // icarus gives 1 for $isunknown of any concatenation, so each
            // output is tested alone
            if ($isunknown(codes[index]) || $isunknown(dones[index]))
                fail($sformatf("case %0d: code %b, done %b", index, codes[index], dones[index]));
            else if (!rst_n) begin
                if (dones[index] || codes[index] != 13'd0)
                    fail($sformatf("case %0d: done %b, code %0d under reset", index,
                                   dones[index], $signed(codes[index])));
            end else if (!armed || edge_count < finish_edge) begin
                if (dones[index])
                    fail($sformatf("case %0d: done before the count ends", index));
            end else begin
                if (edge_count == finish_edge)
                    expected[index] = window_ones(index, start_edge) - SAMPLES / 2;
                if (!dones[index])
                    fail($sformatf("case %0d: no done %0d edges after start", index,
                                   edge_count - start_edge));
                if ($signed(codes[index]) != expected[index])
                    fail($sformatf("case %0d: code %0d, the model's bits give %0d", index,
                                   $signed(codes[index]), expected[index]));
            end
        end
    end

    // a finished count against the offset itself, 0.6 V / 2048 a count
    task automatic check_transfer();
        int ideal;
        real scaled;
        for (int index = 0; index < CASES; index++) begin
            scaled = offset_of(index) / reference_of(index) * (SAMPLES / 2);
            if (scaled > SAMPLES / 2)
                ideal = SAMPLES / 2;
            else if (scaled < -SAMPLES / 2)
                ideal = -SAMPLES / 2;
            else
                ideal = $rtoi(scaled + (scaled < 0 ? -0.5 : 0.5));
            if ((ideal == SAMPLES / 2 || ideal == -SAMPLES / 2) ? expected[index] != ideal
                    : expected[index] > ideal + TOLERANCE || expected[index] < ideal - TOLERANCE)
                fail($sformatf("case %0d: %0d counts for an offset of %0d counts", index,
                               expected[index], ideal));
            $display("case %0d offset %g V reference %g V code %0d", index, offset_of(index),
                     reference_of(index), $signed(codes[index]));
        end
        counts_checked++;
    endtask

    task automatic clocks(int count);
        repeat (count) @(posedge clk);
    endtask

    // start for one clock, or longer, from just after a rising edge
    task automatic pulse_start(int length);
        @(posedge clk);
        #10 start = 1'b1;
        clocks(length);
        #10 start = 1'b0;
    endtask

    task automatic finish_count();
        wait (edge_count == start_edge + SETTLE_CLOCKS + SAMPLES);
        clocks(1);
        check_transfer();
        clocks(40);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // both resets, then the modulator runs in test mode
        clocks(3);
        #20 modulator_reset = 1'b0;
        clocks(2);
        #20 rst_n = 1'b1;
        checking = 1'b1;
        clocks(10);

        // a whole count
        pulse_start(1);
        finish_count();

        // a start during a count starts it again
        pulse_start(1);
        clocks(1000);
        pulse_start(1);
        finish_count();

        // reset in the middle of a count, released between edges
        pulse_start(1);
        clocks(2000);
        #100 rst_n = 1'b0;
        clocks(2);
        #150 rst_n = 1'b1;
        clocks(SETTLE_CLOCKS + SAMPLES + 100);

        // start held for three clocks counts from its last one
        pulse_start(3);
        finish_count();

        if (counts_checked != 3)
            fail($sformatf("%0d counts finished, 3 expected", counts_checked));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
