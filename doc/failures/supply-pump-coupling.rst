The idle pump couples VDD into the filter
=========================================

The supply testbench (benches/supply.py, schematic, signoff sim at tt and ss) found the idle pump and filter
passing VDD to vctrl at -46 dB at 1 MHz, -33.5 dB at 5 MHz and -27.8 dB at 20 MHz at tt, with the varactors
loading vctrl. At 200 MHz/V that is a pump term of 1.9 ps peak-to-peak at 5.6 MHz at tt and 2.1 ps at 5 MHz
at ss, against the 0.2 ps that the supply budget gives it. AC runs of the testbench's pump deck in
build/run/supply_dev show where it enters. With the pump's own VDD pin held quiet, the coupling falls to
-83 dB. Holding the switch gates (upb, dnb) or the bandgap and bias quiet changes it by less than 0.2 dB.
Moving the n-wells of the six switch PMOS (XMsu, XMsh, XMsx, XMsd, XMse, XMsb) to a quiet node takes 8 dB off,
so their junctions on vcp and on the up-side switch node carry most of it, and the rest comes through the
other VDD-tied parts of the pump.

Where it enters
---------------

An AC run of the same deck at ss (band 2, vctrl 0.767 V, schematic, build/run/supply_att2_dev) gave each
VDD-tied terminal group of the pump its own source, so that the groups' shares add up to the whole.
The switch wells and holdb carry nearly all of it. holdb comes from an inverter on VDD and holds the down-side
hold switch XMth on, so its gate couples VDD onto vcp through the channel.

=================================================================  ========  ========  ========
VDD-tied group                                                     1 MHz     5 MHz     20 MHz
=================================================================  ========  ========  ========
n-wells of the six switch PMOS                                     -48.4 dB  -36.3 dB  -31.8 dB
holdb, through the gate of XMth                                    -56.2 dB  -44.1 dB  -39.6 dB
n-well of the hold switch XMh2                                     -74.8 dB  -62.7 dB  -58.1 dB
gate of the parked switch XMsx, and upb at XMsu (each)             -76.7 dB  -64.6 dB  -60.1 dB
current reference, source segments or replica amplifier (largest)  -81.4 dB  -69.2 dB  -59.4 dB
whole pump                                                         -44.4 dB  -32.3 dB  -27.6 dB
=================================================================  ========  ========  ========

Fix
---

The pump now has a quiet level, VDD through Rquiet (res_high_po, 0.35 by 500 um, 587 kOhm at ss) onto
Cquiet (six cap_mim_m3_1 units of 30 by 30 um, 10.9 pF), a corner near 25 kHz at ss. It carries the wells of the six
switch PMOS and of XMh2, the gate of XMsx and the holdb inverter. Nothing on it draws more than leakage, so it
sits 2.2 mV below VDD at ss and 125 C and the pump's levels and compliance do not change. upb still reaches
XMsu's gate from the detector on VDD, and it is now the largest single term.

The tables give each figure before and with the quiet level. The runs with the quiet level were made with
signoff sim. Those at tt and ff, and the second at ss, ran on a copy of the committed tree with only cp changed,
in build/run/supply_att2_tree. The idle pump's coupling from VDD to vctrl (supply bench, pump deck, schematic):

======  =================  =================  =================
corner  1 MHz              5 MHz              20 MHz
======  =================  =================  =================
tt      -46.2, -67.9 dB    -33.6, -56.6 dB    -27.9, -50.7 dB
ss      -44.4, -67.2 dB    -32.3, -56.1 dB    -27.6, -51.2 dB
ff      -48.5, -69.7 dB    -36.5, -60.2 dB    -33.2, -56.8 dB
======  =================  =================  =================

The supply testbench (schematic with tankbuf and div2 extracted) then reads:

======  ==============  ==============  ==============  =====================
corner  pump term       pushing term    supply jitter   run with quiet level
======  ==============  ==============  ==============  =====================
tt      1.88, 0.13 ps   1.94, 1.94 ps   3.84, 2.10 ps   supply_att2_tt_tree
ss      2.13, 0.14 ps   3.07, 2.07 ps   5.27, 2.28 ps   supply_att2_ss
ss      2.13, 0.14 ps   3.07, 2.45 ps   5.27, 2.66 ps   supply_att2_ss_tree
ff      1.37, 0.09 ps   2.19, 2.19 ps   3.58, 2.30 ps   supply_att2_ff_tree
======  ==============  ==============  ==============  =====================

The ripple deck that gives the pushing term holds no pump, so its change at ss is not the fix's. It is the
oscillator's settling, read as ripple at 1 MHz (see The supply testbench reads the oscillator's drift
at 1 MHz). With the earlier 3.07 ps the row would read 3.28 ps at ss.

The pfdcp testbench without mismatch samples reads the same with and without the quiet level:

======  ====================  =======================  ====================  ======================
corner  static phase, before  static phase, with       mismatch, before      mismatch, with
======  ====================  =======================  ====================  ======================
tt      -8.8, 2.8, 0.1 ps     -8.7, 2.8, 0.1 ps        0.28, -0.31, -1.00 %  0.27, -0.31, -1.00 %
ss      -22.6, 9.3, 8.2 ps    -22.6, 9.0, 7.8 ps       0.62, -0.37, -2.44 %  0.61, -0.35, -2.43 %
ff      -3.1, -0.3, -1.6 ps   -3.0, -0.2, -1.6 ps      0.20, -0.37, -0.63 %  0.19, -0.38, -0.62 %
======  ====================  =======================  ====================  ======================

The three figures are at vctrl 0.45, 0.85 and 1.25 V (runs pfdcp_before_tt_tree, _ss_tree and _ff_tree on a
copy of the committed tree, pfdcp_att2_tt_tree, pfdcp_att2_ss and pfdcp_att2_ff_tree with the quiet level).
Under mismatch the static_phase row at tt reads -25.7 ps, 3 sigma of 20 samples at 0.45 V, against the
-25.2 ps recorded before. The spur testbench at ss reads -73.4 dBc, as before (spur_att2_ss_tree).

The node follows VDD with a time constant near 6 us. A faster VDD ramp at power-up was not simulated. The
switch sources would then lift the wells through their junctions, with no more current than the pump's
sources give.
