fb path still following VREG after retiming
===========================================

With div8's output retimed by the 1.28 GHz clock, the fb edge at the detector still moved by -997 ps/V of
VREG at tt, -1268 ps/V at ss and -726 ps/V at ff (paths.py, schematic). The second div2 and div8's ripple
counter had left the edge's path, but tankbuf, the first div2, the last flop's clock buffers, transmission gate
and inverters and the output driver are all on VREG and make about 0.9 ns of logic. The reference path through
refrx and its shifter moved by -82 ps/V, so the paths still differed by about 900 ps/V against a budget of
150 ps/V.

refrx now carries a matched delay on VREG: four inverters of the size of div8's flop stages, each loaded by a
gate load trimmed so that the delay follows the fb path's slope, and a driver of the size of div8's output
driver, so that both shifters see the same edge. The loads were first trimmed against the schematic tankbuf and
first div2 (-1006, -1284 and -742 ps/V on the reference path alone). With the two cells drawn and simulated
from their extracted netlists, the fb path moved by -1161, -1527 and -835 ps/V, so the loads were raised from
3.8/1.9 to 5.2/2.6 um. The figures of both paths together are those that paths.py prints, and the loads must be
trimmed again whenever the drawn cells' parasitics change.
