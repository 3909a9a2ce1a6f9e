`timescale 1ns / 1fs

// Clock, reset and a coherent sine for vigrel_model. Each recorded clock
// gives one line: bit, then the input-referred kT/C, ota white, ota flicker
// and settling parts of the sample that the bit follows (V).
module model_tone #(
  parameter real HALF_PERIOD = 244.140625,
  parameter real VREF = 0.6,
  parameter real AMPLITUDE = 0.3,
  parameter integer CYCLES = 64,
  parameter integer CLOCKS = 65536,
  parameter integer STARTUP = 256,
  parameter bit TEST = 1'b0
) (
  output real vinp,
  output real vinn,
  output real vrefp,
  output real vrefn,
  output logic clk,
  output logic rst,
  output logic test,
  input logic bit_out,
  input real ktc,
  input real white,
  input real flicker,
  input real settling
);
  localparam real PI = 3.14159265358979323846;
  localparam real COMMON = 0.6;

  integer file;
  integer index;
  real input_v;
  string path;

  initial begin
    if (!$value$plusargs("out=%s", path))
      $fatal(1, "no +out=FILE given");
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "cannot write %s", path);
    if (CLOCKS < 16 || STARTUP < 4 || CYCLES < 0 || 2 * CYCLES >= CLOCKS)
      $fatal(1, "bad record: %0d clocks, %0d start-up, %0d cycles", CLOCKS, STARTUP, CYCLES);
    if (AMPLITUDE != AMPLITUDE || AMPLITUDE < 0.0 || AMPLITUDE > VREF)
      $fatal(1, "amplitude %g V outside 0 to %g V", AMPLITUDE, VREF);

    vrefp = COMMON + VREF / 2.0;
    vrefn = COMMON - VREF / 2.0;
    vinp = COMMON;
    vinn = COMMON;
    test = TEST;
    rst = 1'b1;
    clk = 1'b0;
    index = -STARTUP;
  end

  always #(HALF_PERIOD) clk = !clk;

  // reset over the first four clocks, released in phi2
  initial begin
    repeat (4) @(posedge clk);
    @(negedge clk);
    rst = 1'b0;
  end

  // the tone for the next sample, set well ahead of phi1's end
  always @(posedge clk) begin
    #1;
    input_v = AMPLITUDE * $sin(2.0 * PI * CYCLES * (index + 1) / CLOCKS);
    vinp = COMMON + input_v / 2.0;
    vinn = COMMON - input_v / 2.0;
  end

  always @(posedge clk) begin
    #20;
    if (!rst) begin
      if (index >= 0)
        $fwrite(file, "%0d %.9e %.9e %.9e %.9e\n", bit_out, ktc, white, flicker, settling);
      index = index + 1;
      if (index == CLOCKS) begin
        $fclose(file);
        $finish;
      end
    end
  end

endmodule
