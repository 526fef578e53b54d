Fallback oscillator stalls the time step
========================================

The first settling run on the behavioural oscillator and dividers at ss stopped in its 30 ns start-up run with
"timestep too small" (1e-23 s) at a feedback edge, 12 to 19 ns in. The oscillator was XSPICE's analog square
model driving the transistor level shifter. Slower edges, a 200 Ohm driver resistor and the default solver in
place of KLU each failed in the same way. The oscillator is now a digital d_osc behind a dac_bridge with 50 ps
edges, which runs through.
