div2 too slow at ss and -40 C
=============================

With an ideal clock (a sharp source through 100 Ohm in place of tankbuf) the extracted first div2 divided only
up to 3.06 GHz at the sc corner (ss, 1.71 V, -40 C, VREG 1.425 V) in the div2 bench's frame. At ss and -40 C a
pfet_01v8 at full drive and Vds = VREG/2 carries 48 uA/um against 274 uA/um for the nfet_01v8_lvt, so the
second stage's 1.5 um precharge and the 3 um pull-up of q_n no longer finish within half a clock period.

The precharge pfet is now 2.5 um and the q_n pull-up 4.2 um, which divide up to 3.69 GHz with the ideal clock on
the extracted netlist with those widths. Widening the first stage's pfet stack from 2.5 to 4 um instead lowered
the figure to 2.94 GHz, because it loads q_n and the clock. Both pfets keep their columns in the drawn cell and
fit below the VREG rail, so the outline (9.30 x 11.39 um) is unchanged and the wiring capacitance is 23.9 fF
against 23.3 fF. The row's figures with tankbuf are in ``tankbuf-slow-cold.rst``.

The planted layout fault now adds 5.8 fF to second (9.2 fF of wiring against 3.5 fF) and reads 2.94 GHz at sc
and 3.25 GHz at ss with the tank swings of those corners, so only sc catches it. At sc it still reads 2.94 GHz
with a swing of 1.20 V but 3.00 GHz with 1.25 V, so a larger tank swing at sc would let it pass.
