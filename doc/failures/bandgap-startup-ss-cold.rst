Bandgap start-up branch stays on at ss, -40 C and high supply
=============================================================

The bandgap testbench at the ss_cold crossing (ss, -40 C, high passives) gave vbg = 0.7436 V at 1.71 V but
0.7673 V at 1.89 V, outside 0.75 V within 2 %. At tt the same step of supply moves vbg by 0.4 mV. A supply sweep
of the bandgap alone at ss and -40 C (``build/run/crossings_bandgap/sweep.sp``) shows the start-up node st at
0.19 V up to 1.70 V and at 0.62 V from 1.75 V on. The pull-down on st is a 1/1 um nfet_01v8 gated by vbg, which
at ss and -40 C has too little overdrive at 0.74 V to hold st against the always-on 0.5/8 um pfet once VDD
passes about 1.72 V. The start-up nfet then keeps sinking current from the mirror gate, the amplifier's inputs
part by 3.4 mV, and vbg rises 150 mV/V with the supply. At 27 and 125 C st stays at or below 0.2 V up to 2.0 V.

This is not fixed yet. A pull-down that turns on well below vbg at the coldest slow corner, or a weaker
always-on pfet, would let the branch switch off, and the bandgap testbench's supply points at -40 C would then
cover it.
