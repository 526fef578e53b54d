Window comparator chatter at the lower threshold
================================================

In the first window cell the low comparator switched five times within 80 ns as vctrl fell through 0.49 V
(benches/window.py at tt, build/run/window_dev_tt, schematic), while the rising crossing and both crossings of
the high comparator were clean. Its reference node held only a 35 fF MIM capacitor behind about 70 kOhm of
ladder. When the first stage flipped, its output swung by about 1 V and the reference transistor's gate-drain
capacitance pulled the reference down by an estimated 30 mV, twice the 15 mV tap step that gives the hysteresis, so the
comparator undid its own decision until the switches settled. Each reference node now carries 200 fF, which cuts
the estimated kick to 6 mV, with a time constant of about 15 ns behind the ladder. The same run then gave one clean switch
each way, with 18.0 mV of hysteresis.

The first run also drew 2.6 uA with the block disabled, because the second stages' outputs floated to mid-rail
and the inverters behind them conducted. Those nodes are now pulled to the rail that keeps the outputs low,
and the disabled current is at most 2.4 nA (ss).
