Reference path delay following vreg
===================================

The first refrx and lvlshift sizes gave a 217 ps rising delay that changed by 14.8 ps between vreg 1.45 and 1.55 V (refpath.sp). Most of the change came from the second refrx inverter, which was driven by a slow falling edge from the ratioed first stage, so its trip point and drive both followed the rail. Both refrx stages and the level shifter's pull-down devices were widened, which brought the delay to 177 ps and the change to 8.4 ps.
