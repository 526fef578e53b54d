Supply testbench without an operating point at ff
=================================================

In the whole CI run on 9431581 the supply testbench gave no figure at ff. Its first deck, the count of band 8
at 0.85 V, failed dynamic gmin stepping, true gmin stepping and source stepping, and the transient operating
point that ngspice then started did not finish before the bench's allowance ran out. The deck holds the
oscillator with outbuf, tankbuf, both div2 stages and clkbuf on an ideal VREG, with bandgap, bias and the idle
pump on VDD.

Run outside signoff with ``ngbehavior=hsa`` on the same header and netlists, the deck failed both kinds of gmin
stepping and converged only by source stepping. The causes are the two that the loop testbench found at ff
(see Operating point fails at ff). The band switches start from 0 V, while an open switch sits at VREG through
its res_high_po, and the tank buffer's output starts mid-rail, where both div2 stages conduct through every
device.

Each deck of the testbench that holds the oscillator now sets the band switch nodes by nodeset from the band
code (0 V for a closed switch, VREG for an open one) and starts clk_div low, by initial condition in a
transient and by nodeset in the AC run. The operating point of the count deck at ff then converges in dynamic
gmin stepping:

=====================================  ===========================================
start state                            operating point of the count deck at ff
=====================================  ===========================================
none                                   source stepping, after both gmin steppings fail
band nodes by nodeset                  true gmin stepping
clk_div low                            source stepping, after both gmin steppings fail
band nodes and clk_div low             dynamic gmin stepping
=====================================  ===========================================

The counted frequency is the same with and without the start state (2.57623 GHz for band 8 at 0.85 V).
