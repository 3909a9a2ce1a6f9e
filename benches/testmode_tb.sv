`timescale 1ns / 1ps

module testmode_tb;

    logic clk = 1'b0;
    logic rst = 1'b1;
    logic bit_in = 1'b0;
    logic start = 1'b0;
    logic [12:0] code;
    logic done;

    offset_counter counter (
        .clk(clk),
        .rst_n(!rst),
        .start(start),
        .bit_in(bit_in),
        .code(code),
        .done(done)
    );

    // the tester starts the count at the first falling edge after reset
    int clocks = 0;

    always @(negedge rst)
        start = 1'b1;

    always @(negedge clk) begin
        if (!rst)
            clocks++;
        if (start)
            start <= #1 1'b0;
    end

    // clk, rst and bit as ngspice gave them, one threshold crossing a line
    initial begin
        string path;
        string name;
        int file;
        int level;
        real time_ns;

        if (!$value$plusargs("events=%s", path))
            $fatal(1, "no +events= file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot read %s", path);
        while ($fscanf(file, "%f %s %d", time_ns, name, level) == 3) begin
            if (time_ns < $realtime)
                $fatal(1, "%s: event at %g ns runs backwards", path, time_ns);
            #(time_ns - $realtime);
            if (name == "clk")
                clk = level[0];
            else if (name == "rst")
                rst = level[0];
            else if (name == "bit")
                bit_in = level[0];
            else
                $fatal(1, "%s: unknown signal %s", path, name);
        end
        if (!$feof(file))
            $fatal(1, "%s: garbled line near %g ns", path, time_ns);
        $fclose(file);

        #1;
        $display("clocks = %0d", clocks);
        if (done)
            $display("code = %0d", $signed(code));
        else
            $display("no done after %0d clocks", clocks);
        $finish;
    end

endmodule
