Pump mismatch read while the replica walks off
==============================================

The pump current test of the pfdcp testbench first held both switches on for 6 ns and averaged the net current
from 1.5 to 5.5 ns, as the block deck had done. At tt and 0.85 V that gave -0.88 % mismatch. Split into
windows, the net current was -0.5 uA in the first nanosecond and -4.3 uA after 4 ns. With both switches on no
current flows into the replica node, so it drifts and the replica amplifier moves the sink with it. In lock the
pulses last under 200 ps and the amplifier holds its idle balance, so the late part of a long pulse does not
describe the pump in lock.

The pair pulse is now 2 ns and its net current is read from 0.5 to 1.5 ns, after the switch edges and before the
replica node has moved far. The up current is still read from a separate up-only pulse.
