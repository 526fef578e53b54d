Regulator droops on a fast load step
====================================

In the ldo bench a 2 to 10 mA load step with 100 ns edges pulls vreg down to 0.74 V before it recovers in
about 0.5 us, and the release overshoots to 1.76 V. The pass gate must move about 150 mV, and at that
node it has to charge the 250 pF lag capacitor through the zero resistor from the folded-cascode output,
which can supply about 150 uA. This is not fixed in the first cut. A low-impedance gate driver that keeps
the lag network off the slewing path, or class-AB current at the gate, is the expected fix.
