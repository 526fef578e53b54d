Bandgap start-up branch stays on at ss, -40 C and high supply
=============================================================

The bandgap testbench at the ss_cold crossing (ss, -40 C, high passives) gave vbg = 0.7436 V at 1.71 V but
0.7673 V at 1.89 V, outside 0.75 V within 2 %. At tt the same step of supply moves vbg by 0.4 mV. A supply sweep
of the bandgap alone at ss and -40 C shows the start-up node st at 0.19 V up to 1.70 V and at 0.62 V from
1.75 V on. The pull-down on st is a 1/1 um nfet_01v8 gated by vbg, which at ss and -40 C has too little
overdrive at 0.74 V to hold st against the always-on 0.5/8 um pfet once VDD passes about 1.72 V. The start-up
nfet then keeps sinking current from the mirror gate, the amplifier's inputs part by 3.4 mV, and vbg rises
150 mV/V with the supply. At 27 and 125 C st stays at or below 0.2 V up to 2.0 V.

The pull-down is now a 1/1 um nfet_01v8_lvt. Its lower threshold holds st at 0.039 V at 1.9 V and 0.050 V at
2.0 V in the same sweep at ss and -40 C, and vbg moves by less than 0.2 mV from 1.6 to 2.0 V. The pull-up and
the kick switch are unchanged, so the kick is as strong as before while vbg is low. The bandgap testbench at the
ss_cold crossing now gives vbg = 0.7436 V at both 1.71 and 1.89 V.

The bandgap_start row covers the fault at every corner. Its deck ramps VDD and enable together from zero in
10 us and reads vbg at 40 us, at 1.71 and 1.89 V. The table gives the error from 0.75 V and the current of the
kick switch at the end of the run. The figures after the change are ``signoff sim signoff/iglcgen.toml
bandgap_start --corner CORNER`` on the schematic. The figures before it come from the same deck run directly in
ngspice against the earlier netlist, with the same model header and ngspice settings.

.. list-table::
   :header-rows: 1

   * - Corner
     - Error at 1.71 V, before and after
     - Error at 1.89 V, before and after
     - Kick current at 1.89 V, before and after
   * - tt
     - -0.17 %, -0.17 %
     - -0.11 %, -0.11 %
     - 0.6 pA, 0.2 pA
   * - ss
     - -0.42 %, -0.42 %
     - -0.26 %, -0.26 %
     - 33 pA, 18 pA
   * - ff
     - -1.14 %, -1.14 %
     - -1.15 %, -1.15 %
     - below 0.1 pA, below 0.1 pA
   * - sc
     - -0.99 %, -1.00 %
     - +2.49 %, -1.00 %
     - 435 nA, below 0.1 pA
   * - fh
     - -0.75 %, -0.75 %
     - -0.60 %, -0.60 %
     - 57 pA, 35 pA

Because st now falls at a lower vbg, vbg reaches 95 % of 0.75 V 0.5 to 1.3 us later than before, at 8.9 to
11.2 us from the start of the ramp. Direct ngspice runs of the new cell also start from a 1 us ramp at every
corner and from a 200 us ramp at ss, ff, sc and fh. With the kick switch's gate grounded the bandgap stays off
at tt, sc and fh, so the row does test the start-up.

The fault also reached VREG and the pump current, because vbg followed the supply. The regulator bench at sc
with VDD raised to 1.89 V (schematic) read VREG = 1.529 V and a least rejection of 11.7 dB (at 1 MHz) before
the change, and reads 1.482 V and 21.2 dB (at 20 MHz) after it. The pfdcp deck at the same point and vctrl
0.85 V read an up current of 487 uA before and 469 uA after. At the corners' own supplies the change moves
nothing that these benches read. The regulator bench at tt and sc gives the same VREG and margins before and
after and rejection within 0.1 dB, and the pfdcp deck at tt gives the same static phase and pump currents.
