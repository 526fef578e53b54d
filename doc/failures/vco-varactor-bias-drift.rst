Varactor gate bias drifts in a short transient
==============================================

In the first oscillator runs the varactor gates were fed from their bias through 258 kOhm, and a 30 ns transient showed the gates averaging 0.73 V instead of the 1.04 V bias, with the frequency read at that wrong point.
The coupling capacitor and the nonlinear varactor hold charge, not average voltage, so once the swing builds up the gate level shifts and only returns to the bias with a time constant near 0.6 us.
The bias resistors were cut to 5 kOhm (about 12 ns with the coupling capacitor, and still under 2 % loss on the tank), and every bench figure is now taken after 60 ns.
