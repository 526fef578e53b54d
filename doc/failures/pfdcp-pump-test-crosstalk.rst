Pump currents read while the loop's pump switched
=================================================

The pfdcp testbench read the pump currents on a second pump with its own bias, fed from the same bandgap as the
loop's pump. It read them in the first trial, while the detector drove the loop's pump at every reference edge,
and those pulses reached the second pump through the bandgap's output. At tt and vctrl 1.25 V the pump mismatch
read -0.989 %. The same second pump with both clocks held low read -1.004 %.

The testbench now reads the currents on the loop's own pump, in a 22 ns run of their own before the trials, with
the clocks held low and the detector cut off through 1 Tohm. It reads -1.004 % at tt and 1.25 V, and within
0.002 % of the second pump at tt and 0.45 and 0.85 V and at ss and 0.45 V. The trials no longer carry the second
pump and its bias, which cuts the CPU of a run by about 31 %. In a mismatch sample the figure is now the mismatch
of the pump that sets that sample's static phase.
