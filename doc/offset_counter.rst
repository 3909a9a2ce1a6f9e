Offset counter
==============

offset_counter (logic/offset_counter.sv) reads the untrimmed offset in
production test. With test high the modulator samples vcm, and the counter
sums its bitstream into a 13-bit two's-complement code that the tester reads.

Ports
-----

========  =========  ====================================================
port      direction  description
========  =========  ====================================================
clk       input      2.048 MHz modulator clock
rst_n     input      asynchronous reset, active low
start     input      starts a count, sampled at the falling clk edge
bit_in    input      the modulator's bit
code      output     13 bits, ones - 2048, two's complement
done      output     high while code holds a finished count
========  =========  ====================================================

Operation
---------

A start sampled high at a falling edge begins a count. The next 64 clocks
let the loop settle from reset, and the 4096 bits after them are summed.
done rises at the falling edge that takes the last sample, 4160 clocks after
the start, and code then holds ones - 2048 until the next start or reset.
The code spans -2048 (every bit 0) to +2048 (every bit 1) at 0.6 V / 2048,
or 0.293 mV, a count, and cannot wrap. The sum register is loaded with -2048
at the start and gains one for each 1, so no subtraction is built. A start
during a count starts it again, and a start held for several clocks counts
from its last one. Reset clears code and done.

Every register takes the falling clk edge. The comparator is strobed at the
rising edge of phi1, and bit changes about 11 ns after the rising clk edge in
the transistor run, so the falling edge reads each bit once with about 230 ns
on either side.

Testbench
---------

counter_bench (benches/counter_bench.tcl) compiles two Icarus testbenches
and prints their counts. benches/counter_tb.sv runs nine pairs of
vigrel_model and offset_counter in test mode side by side, with 0.3 V on the
input that test mode must keep out of the code. It records every bit of each
model at the falling edges and checks, half a period after each edge, that
done is low until 4160 clocks after the last start and that the code then
equals the ones of the model's own bits in the window, less 2048. It also
checks each finished code against the offset itself, within 4 counts, and
exactly at the ends of the range. The sequence is a whole count, a start
1000 clocks into a count, a reset 2000 clocks into a count released between
edges, and a start held for three clocks. benches/counter_reset_tb.sv drives
X on clk, start and bit_in, asserts rst_n, and counts output bits that are X
or Z, first with clk unknown and again after four clocks.

The model takes offsets of at most 0.1 V, so the two cases at the ends of the
range drive ±0.1 V against a 0.05 V reference, twice full scale, and every
bit of their windows is 1 or 0.

=====  =================  =============  ==================
case   offset             reference      code (first count)
=====  =================  =============  ==================
0      0                  0.6 V          -1
1      +0.3 mV            0.6 V          +1
2      -0.3 mV            0.6 V          -1
3      +1.7 mV            0.6 V          +6
4      -2.9 mV            0.6 V          -9
5      +45 mV             0.6 V          +154
6      -80 mV             0.6 V          -272
7      +0.1 V             0.05 V         +2048
8      -0.1 V             0.05 V         -2048
=====  =================  =============  ==================

The planted fault (tests/faults/counter_window.patch) types the window as
4095 samples. On a patched copy of commit b9b8315 the testbench printed
failures = 729.

Stock flow
----------

counter_flow (flow/counter_flow.tcl) runs the counter through the stock
OpenROAD flow for ihp-sg13g2 at 2.048 MHz with both Liberty corners (slow at
1.08 V and 125 C, fast at 1.32 V and -40 C), two threads and a 5 % early and
late derate in flow/offset_counter.sdc. The SDC gives bit_in, start and
rst_n 40 ns after the rising edge and code and done 20 ns before it. After
the flow the script extracts the routed layout with OpenRCX, scales the
parasitics by 1.11 for the slow corner and by 0.89 for the fast one, and
times both corners with the derate. It then runs the kit's minimal KLayout
deck on the GDS and adds its error count to the detailed router's markers.
Everything is written under build/counter_flow.

The deck's global density and coverage rules are switched off
(densityRules=false), because they judge the chip after its fill and not
one block. They are not met on the block alone: with them on, the deck
gives 15 errors on the layout of commit f5b36f6, every one a density or
coverage rule (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2).

Results of `signoff sim signoff/vigrel.toml counter_bench counter_flow
--corner tt` on commit b9b8315:

================================  ==============  ====================
figure                            value           limit
================================  ==============  ====================
failed checks of the testbench    0               0
unknown outputs after reset       0               0
setup slack, worst corner         201.82 ns       0 or more
hold slack, worst corner          0.131 ns        0 or more
routing and DRC violations        0               0
cell area                         2832 um2
core area (84.0 x 79.4 um)        6668 um2
die area (119.4 x 119.4 um)       14248 um2
wall time, counter_bench          9 s
wall time, counter_flow           82 s
================================  ==============  ====================

Setup slack comes from the slow corner and hold slack from the fast one.
The netlist holds 28 flip-flops and 142 cells after synthesis.

Transistor-level run
--------------------

`make testmode` runs the whole transistor modulator (spice/vigrel.spice,
first integrator extracted) at tt with test high and +0.3 V on the input,
from reset for 4166 clocks, through benches/modulator_testmode.sp. Its post
step (measure/testmode.tcl) turns clk, rst and bit into threshold crossings
and replays them through offset_counter in Icarus (benches/testmode_tb.sv),
with start at the first falling edge after reset. It prints offset_code and
offset_mv. At about 5 s a clock the whole run takes about six hours, and it
has not been run. A 10-clock run (`--at clocks=10`) on commit f5b36f6 took
50 s, replayed 8 clocks after reset with bits alternating 1 and 0, and
stopped as it must, with "no done after 8 clocks".
