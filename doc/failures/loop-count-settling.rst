Band count taken before the oscillator settled
==============================================

The loop bench first counted each band from 4 to 16 ns after start-up and read band 8 at 2.547 GHz, where the
oscillator testbench gives 2.530 GHz after 60 ns. The varactor gate bias and the bank nodes settle over tens of
nanoseconds, so an early count is about 0.6 % high and the vctrl preset misses by about 0.15 V. The count now
starts at 60 ns and spans 24 cycles.
