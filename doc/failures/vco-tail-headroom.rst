Tail source in triode with standard-threshold devices
=====================================================

The first core used nfet_01v8 and pfet_01v8 pairs with a 1 um tail, and its operating point put the tail node at 1.36 V, so the tail source had 0.14 V across it and delivered 3.3 mA instead of 4.5 mA.
In oscillation the tail node sat at 1.29 V and the frequency moved by 72 MHz/V with VREG, because the tail current followed the supply.
Long pfet_01v8 devices have a threshold near 0.9 V in this kit, which leaves no room for two gate drops and a source at 1.5 V.
Low-threshold pairs (nfet_01v8_lvt, pfet_01v8_lvt) with wide fingers brought the tail node to about 1.17 V and the tail current to 4.4 mA, and a 2 um tail source cut the pushing to 29 MHz/V in benches/blocks/vco.sp, which still misses the 6 MHz/V budget.
The remaining pushing comes from the core itself (32 MHz/mA with an ideal tail), so the source must hold its current to about 0.2 mA/V, which a single device at 0.33 V cannot do.
