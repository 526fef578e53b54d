Regulator loop rings against its output capacitor
=================================================

The first cut compensated its loop at the pass gate: the folded cascode drove the gate of a 20 mm pass device, with 250 pF of MIM to vdd behind 370 Ohm of res_high_po as a lag network.
The regulator bench (benches/regulator.py, schematic, tt) broke that loop at the pass gate by double injection and read 41.9 degrees at no load, 60.8 at 2 mA, 57.8 at 6 mA and 53.6 at 12 mA.
Its rejection at 12 mA in the ripple trough (1.785 V) was 23.1, 19.2, 15.1, 10.4 and 8.5 dB at 1, 2, 5, 10 and 20 MHz.

Above the gate's pole the amplifier's transconductance looks inductive from VREG, and it resonates with the output capacitor close to the loop's crossover.
The lag zero cannot sit low enough, because the gate's own capacitance (Cgs of the pass device, to vdd) shunts the zero resistor.
The rejection notch lands in the 5 to 20 MHz band, and a load step has to slew the lag capacitor through the zero resistor (doc/failures/ldo-load-step-slew.rst).

The lag network was removed.
C3 (72 pF) now feeds VREG into the source of the NMOS output cascode M16, which passes the current into the gate.
Seen from VREG this path is a conductance gm(pass) x C3 / Cgate, so the output admittance stays resistive through the crossover at every load.
M16 carries 500 uA and is wide enough to stay in weak inversion, so its source pole (1/gm16 against C3) lies above the 12 mA crossover.
The outer path through the input pair is kept slow (40 uA tail) and only sets the DC accuracy.
The pass device is 34 mm at 0.5 um, drawn as two fingers a unit so that the drains share diffusion (the drain junction to the n-well couples VDD straight into VREG), and the output capacitor is 1 nF.
The same bench now reads a least margin of 49.5 degrees at tt (53.6, 65.8, 57.6 and 49.5 at 0, 2, 6 and 12 mA), 49.6 at ss and 50.8 at ff, and its 0 to 1 mA and 11 to 12 mA load steps overshoot by less than 1 % of their dip.
The block deck's 2 to 10 mA step with 100 ns edges now dips 62 mV at tt (754 mV before) and overshoots 65 mV on release (265 mV before).
VREG sags to 1.460 V when the oscillator starts at tt (1.463 V at ss) and is back within 1 % after 114 ns (129 ns at ss), against 1.354 V and 362 ns for the first cut at ss.
