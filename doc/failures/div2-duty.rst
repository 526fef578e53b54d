div2 output duty cycle
======================

The divider testbench at 2.56 GHz showed a duty cycle of 45.8 % on the first div2 output and 43.7 % on the
1.28 GHz clkbuf output. The inverted TSPC output rises through two stages after the clock edge but falls through
one, so its high time is short. The output buffer is now skewed toward the rising edge (first inverter 0.7 and
1.1 um, second 1.8 and 4.2 um), which gives 49.0 % at the div2 output and 48.7 % at clk1g28.
