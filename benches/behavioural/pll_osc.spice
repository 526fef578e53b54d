* behavioural oscillator and dividers for the settling run: fb at the oscillator's frequency over 32, with the
* band's frequency and gain fitted at the corner
.subckt pll_osc vreg vss vctrl band0 band1 band2 band3 ib_vco hold clk2g56_p clk2g56_n clk1g28 fb_reg
+ fband=2.56e9 kvco=100e6 vfit=0.85 c3=1.45p fnominal=2.56e9 first=10n
* the phase is integrated continuously, so that the pump's short pulses move it as they move the tank; a d_osc
* stand-in settled the step far more slowly (doc/failures/loop-behavioural-oscillator-settling.rst).
* phase holds tank cycles beyond fnominal times time, so that the node stays small against reltol. The source
* is off at the operating point, so that the node starts at zero.
bphase vss phase i = u(time - 1e-15) * 1e-9 * (fband - fnominal + kvco * (v(vctrl, vss) - vfit))
cphase phase vss 1n
rphase phase vss 1e15
bfb fb_reg vss v = v(vreg, vss) * 0.5 * (1 + tanh(80 * sin(2 * pi * (fnominal * (time - first) + v(phase, vss)) / 32)))
* the varactors' load on vctrl
cvctrl vctrl vss {c3}
rload_vco ib_vco vreg 20k
rhold_p clk2g56_p vss 1meg
rhold_n clk2g56_n vss 1meg
rhold_1g28 clk1g28 vss 1meg
.ends pll_osc
