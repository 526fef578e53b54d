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
other VDD-tied parts of the pump. This is not fixed yet.
