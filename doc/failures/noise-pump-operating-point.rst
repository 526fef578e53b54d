Pump noise taken in an operating point the pump never reaches
=============================================================

The first noise budget took the pump's output noise from a DC operating point with both switches on, as during
the detector's reset pulse in lock. The deck read 399 uA out of the pump in that state, the up current alone,
and the bias block's share came out at 0.64 ps of a 0.72 ps total.
With both switches on, the replica path carries no current, so the replica amplifier loses its balance and
drives the down source's gate to a rail. With the down switch on alone it sinks 958 uA at tt, 2.4 times the up
current. In lock the amplifier settles in the idle state and holds through the short pulse, so neither
operating point exists in the loop.
The budget now takes the noise with the up switch on alone, checks that the pump then gives its up current,
and counts the same noise again for the down current, as if independent.
