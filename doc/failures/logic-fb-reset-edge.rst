fb counter left unknown by a reset held from time zero
======================================================

The first logic bench run reported the band code unknown from the end of the first search window on, and the
search never finished. The testbench held rst_n low from time zero, so the reset never had an edge. The ref_clk
side still cleared its flops on the first clock edge, but the fb side has no clock until the regulator and bias
are up, so its reset pipe and gray counter stayed unknown and every count made from them was unknown too. In
silicon the asynchronous clear acts on the level, so only simulation is affected. The logic bench and the reset
test now start with rst_n high and assert it a fraction of a reference period later.
