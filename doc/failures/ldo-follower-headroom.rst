Regulator gate follower ran out of headroom
===========================================

The first regulator drove the pass gate through an nfet_01v8_lvt source follower. In the first ldo bench
run vreg sat at 1.63 V with no load and 1.52 V at 10 mA, because the follower's source sits near 0.8 to
1.0 V and body effect raised its gate-source voltage to 0.65 V, which pushed the amplifier output into its
upper rail. The follower was removed and the folded-cascode output now drives the pass gate directly, with
the lag network (res_high_po and 250 pF of MIM to vdd) on the same node. vreg is now 1.498 to 1.500 V
from 0 to 12 mA.
