Detector reset pulse too long
=============================

The first pfd gave a 417 ps pulse on up and dn at zero phase error in pfdcp.sp. The reset went through a NAND of the buffered flags and three inverters, and the flag inverter also carried the pass gate and the large output inverter, so every stage took 40 to 100 ps. The reset is now a NOR of the two evaluated nodes driving the reset devices directly, with larger precharge and evaluate stages, which gives 135 to 145 ps at tt. A two-inverter chain after the NOR added about 60 ps (182 ps), too close to the 200 ps limit once the slow corner is counted, so the NOR sizing sets the delay instead.
