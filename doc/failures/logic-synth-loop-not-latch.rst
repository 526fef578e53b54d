Incomplete always_comb synthesised as a loop, not a latch
=========================================================

A trial copy of pll_ctrl with one always_comb missing its default assignment passed the first synthesis
script, which looked only for latch cells. read_slang turns such a block into a multiplexer fed back on itself,
a combinational loop, and ABC mapped it into ordinary gates. The script now also runs Yosys's check with
-assert after elaboration and after synthesis, which fails on the loop, and it still fails on any latch that an
always_latch or a latch cell brings in.
