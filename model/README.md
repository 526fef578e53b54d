# Real-number model

The model is a set of SystemVerilog blocks with real-valued state, built around the real pll_ctrl. Each analog
block is one module, and `pll_analog` joins them into the analog part of the loop. Every parameter is read from
the file named by `+params=FILE`, one `name value` line each, which `benches/model_run.py` writes from the block
measurements of `benches/blocks.py` at the corner. The model runs in Icarus Verilog (`iverilog -g2012`, `vvp`),
because its scheduler takes real-valued delays in seconds directly, with 1 fs precision. Each oscillator and
divider edge therefore lands at its computed time, and the reset test of the logic runs in the same simulator.

## Blocks

| Module | Model |
|---|---|
| `ldo` | VREG steps to `vreg_v` once `ldo_start_s` has passed after `ldo_en` |
| `bias` | the currents are ready `bias_start_s` after `bias_en` |
| `pfd_cp` | tri-state detector, reset `reset_delay_s` after both inputs are high; up and down currents `icp_a (1 ± icp_mismatch/2)`, scaled by the icp code to 1/2, 1, 3/2 or 2 times; no current while hold is asserted or the bias is off |
| `lpf` | R and C1 in series, C2 across them at vcp, R3 to vctrl loaded by C3, with the hold path as a Norton source (`vctrl_hold_v`, `hold_r_ohm`) at vcp |
| `vco` | f = band_f[band] (1 + drift) + kvco[band] (vctrl - 0.85 V) + pushing (VREG - vreg_v); runs while VREG and the bias are up; drift is zero until a bench sets its rate |
| `divider` | fb rises `div_delay_s` after every 32nd rising tank edge; `slip()` stretches one period to 64 tank cycles, so fb slips by exactly one reference cycle |
| `window` | vctrl_high is asserted above `window_high_v` and vctrl_low below `window_low_v`, each with `window_hysteresis_v` of hysteresis centred on its threshold; both follow vctrl after `window_delay_s` |

The filter's state (the C1, vcp and vctrl voltages) is advanced exactly between input changes. Its state
equations are solved once for each connection at vcp (pump, hold path, compliance clamp) in the modes of the
symmetric form of the network, so vctrl within a segment is a sum of three exponential terms. The oscillator takes
each segment, integrates its phase in closed form and places every half-cycle edge by Newton iteration on that
exact phase. No fixed time step is used anywhere.

The pump leaves compliance at `pump_low_v` and `pump_high_v` (0.25 and 1.40 V, not measured). The crossing is
found exactly, one 100 ps window ahead, and vcp is then held there through 100 Ohm until the pump input changes.
Without this, a long pulse at a large phase error would lift vcp by several volts, which the transistor pump
cannot do.

Under hold the filter has two fast modes and one slow one. The fast modes, with time constants of 0.3 and 7.0 ns
in the ff fit and 0.5 and 10.1 ns in the ss fit, take vcp and vctrl to the point that R and `hold_r_ohm` divide
between C1's voltage and `vctrl_hold_v`, about 60 % of the way to the hold value. The slow mode is C1 charging
through R and `hold_r_ohm`, 1.82 us in the ff fit and 3.35 us in the ss fit. When hold falls, vctrl returns to
C1's voltage within a few R C2 and R3 C3. The 16-cycle hold of a drift step in pll_ctrl covers the fast modes only.

The temperature drift scales every band's frequency by 1 + drift, where drift grows linearly in time at the rate
set by `drift()`, in ppm a microsecond. The oscillator's phase takes the ramp in closed form, as a quadratic term
within each segment. The window comparators see vctrl at every detector edge, which is far faster than vctrl
moves under drift.

`pll_analog` exposes `real vctrl` (sampled at every detector edge), `real phase_error_s` (fb less reference at
the detector, once per reference cycle), the comparator outputs `vctrl_low` and `vctrl_high`, the task `slip()`,
the task `drift()` and the task `preset()` used by the step response.

## Assertions

The following are reported with `$error`, so that `benches/model_run.py` counts them as failures:

- the band or pump code is unknown while the regulator is enabled;
- vctrl leaves 0 to `vreg_v` at a reference edge;
- once the detector has seen 512 cycles within 100 ps with the loop closed, a cycle off by more than a quarter
  of a reference period (hold, a band change or `slip()` restarts the count);
- in `pll_lock_tb`, lock falls after it was set.

## Parameters

| Name | Measured by `benches/blocks.py` |
|---|---|
| `icp_a`, `icp_mismatch` | up and down currents from the charge of single cycles with the fb edge 0.5 and 1.0 ns late and early, the pump working into a 180 pF store preset to 0.85 V |
| `reset_delay_s` | width of the down pulse when fb is late |
| `r_ohm`, `c1_f`, `c2_f`, `r3_ohm` | the lpf cell alone by AC impedance: C1 + C2 at 1 kHz, R and C2 at 10 MHz, R3 across the cell from vctrl; the 10 fF wire loads at vcp and vctrl count in C2 |
| `vctrl_hold_v`, `hold_r_ohm` | Norton source of the hold path from its current into the preset filter at two times |
| `band_f_hz`, `band_kvco_hz_per_v` | codes 0, 5, 10 and 15, with vctrl swept at 1.4 V/us through the filter, which is preset by initial condition and driven through a resistor drawn like its R; the sweep is read from 0.74 to 0.96 V, 80 ns after the start, and frequency and gain at 0.85 V come from a quadratic fit over 32-cycle windows. The other codes are fitted: the frequency by the tank's capacitance law (1/f² linear in the code), the gain linearly in the code between the swept codes |
| `c3_f` | mean current into the oscillator's vctrl pin over the sweep's slope, averaged over the swept codes |
| `kvco_vreg_hz_per_v` | code 5 swept again with VREG 50 mV higher |
| `vreg_v`, `ldo_start_s`, `bias_start_s` | bandgap, bias and ldo into 155 Ohm, from the enable edge to 99 % of the final VREG and pump bias current |
| `div_delay_s` | tankbuf, both div2, div8 and the fb level shifter from a 2.56 GHz tank source; the delay after the last rising tank crossing, which is the delay modulo one tank cycle |
| `window_low_v`, `window_high_v`, `window_hysteresis_v`, `window_delay_s` | not measured, set to the design values 0.50 V, 1.20 V, 15 mV and 20 ns |

The oscillator is supplied at the measured `vreg_v`, so the band table belongs to the regulated rail, and is run
with the loop bench's 7.8 ps time step, because trapezoidal integration slows the tank by about (2 pi f h)²/12.
The block benches take about 4 minutes of CPU time at one corner, in two ngspice runs at a time.

## Testbenches

| Top | Use |
|---|---|
| `pll_lock_tb` | pll_ctrl from reset at `+fref`, with the register defaults and the window comparators connected, until lock has held 1,024 cycles or cal_fail is set; prints `lock_time_s`, `band`, `cal_fail` |
| `pll_step_tb` | the analog model alone, band fixed and hold low, started with the filter at `+vctrl0`, the tank at 32 fref + `+freq0` and the first fb edge `+phase0` after the first reference edge; prints one phase error a reference cycle |

`benches/model_run.py` compiles `rtl/pll_ctrl.sv`, every file of `model/` and the named top, and fails on a
compile error, an `$error` or `$fatal`, or a run that prints no `name = number` line. `design_parameters()` holds
the design values, which serve the logic bench only, because it tests the logic and not the circuit. A few of
its cases change the band table on top of them: to put a band on the target or just beyond the last one, to make
the loop lock outside the window after the search, or to give bands 1.5 % apart at 50 MHz/V, where one band step
carries vctrl across the whole window.

## Results

Figures of the model bench in the whole CI run (`signoff run signoff/iglcgen.toml`, folders
`build/signoff/iglcgen/spec/model/CORNER`), from the real-number model fitted to block runs on the schematic at
the same corner, with C1 at 200 pF.

| Figure | tt | ss | ff | sc | fh |
|---|---|---|---|---|---|
| pm_min_deg (limit at least 55) | 70.1 | 69.9 | 70.7 | none | 71.2 |
| lock_time_us (limit at most 50) | 29.4 | 29.0 | 30.1 | none | 28.9 |
| band after the search | 7 | 2 | 12 | none | 1 |
| icp_ua, icp_mismatch_pct | 390.7, 3.7 | 321.4, 8.4 | 469.6, -1.3 | none | 318.2, 7.8 |
| icp_r_v | 2.93 | 2.87 | 2.95 | none | 2.91 |
| c1_pf, c3_pf | 200.0, 1.45 | 224.4, 1.43 | 176.9, 1.45 | none | 224.4, 1.25 |
| kvco_mhz_per_v, codes 0 and 15 | 146, 106 | 137, 100 | 149, 106 | none | 134, 91 |
| vctrl_hold_v | 0.842 | 0.800 | 0.888 | none | 0.805 |
| CPU time of the block runs | 265 s | 249 s | 260 s | none | 375 s |

The sc and fh columns are not from the CI run. They come from `signoff sim signoff/iglcgen.toml model --corner sc`
and `--corner fh`, run on commit 5b9b6fe with the two corners added to the configuration (schematic, tankbuf and
div2 extracted). The fh run also carried a bandgap schematic changed after that commit. At sc the bench stops at
its divider block run, after 200 s of CPU time, because no fb edge reaches the detector. From the run's drive of
0.5 V peak a side at 2.5 GHz, tankbuf's output swings only from -0.06 to 0.41 V at VREG 1.425 V, so it never crosses
VREG/2 and the first div2 never toggles. The model therefore has no parameters at sc.

The noise budget of `benches/noise.py` runs at tt only, where the integrated jitter row is judged, because its
noise runs take over 20 minutes of CPU time at ff. In the CI run it gives jitter_rms_ps = 0.96 at tt, of which
0.84 ps is the bias block's current noise reaching the oscillator's tail through its gate filter, which hold
bypasses only while the loop is open (`doc/failures/noise-bias-into-tail.rst`). With C1 at 100 pF the same
budget gave 0.73 ps; the larger C1 lowers the filter zero, so the loop suppresses less of the oscillator's
noise near 30 kHz. The model's vco has no hold input and leaves that filter out.
