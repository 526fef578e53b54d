# iglcgen

iglcgen is a 2.56 GHz integer-N clock generator for a system on chip, on SKY130 at 1.8 V. It is a
charge-pump PLL that multiplies an 80 MHz reference by 32, with a complementary LC oscillator and its own
low-dropout regulator. The oscillator, its buffers, the reference receiver and the 1.5 V dividers run from the
regulated 1.5 V rail (VREG), and the oscillator core draws its current through a PMOS source whose gate is
referred to that rail. Supply ripple therefore reaches the tank only through the regulator's rejection and the
source's output impedance, and both detector inputs cross back to 1.8 V through identical level shifters. The
pump current is the bandgap voltage across a resistor of the loop filter's type, so the loop gain does not follow
the resistor's spread.

Every analog block is a transistor schematic of kit devices, and the loop has been closed on transistors at the
typical and slow corners with the regulator driving VREG. The control logic pll_ctrl is synthesisable
SystemVerilog, and a real-number model built around it is fitted to block runs at each corner. The drawn divider,
the supply rows and the OpenROAD flow are not built yet; `signoff/pending` lists everything that is still open.

## Block diagram

```
ref_in -> refrx -> lvlshift -> pfd -> up/dn -> cp -> lpf -> vctrl -> vco (LC tank) -> outbuf -> clk2g56_p/n
                      (VREG)     ^                                    |
                                 |                                    +-> tankbuf -> div2 -+-> div2 -> div8 -> lvlshift -> fb
                                 |                                                         +-> clkbuf -> clk1g28
                                 +------------------------------ fb <-------------------------------------------+-> clkbuf -> clk80m
bandgap -> ldo reference and pump current     bias -> vco, ldo and pump currents     ldo: VDD 1.8 V -> VREG 1.5 V
```

| Rail | Level | Blocks |
|---|---|---|
| VDD | 1.8 V (1.71 to 1.89 V) | bandgap, bias, ldo, pfd, cp, output side of both lvlshift, 80 MHz clkbuf |
| VREG | 1.5 V from the ldo | vco, tankbuf, both div2, div8, refrx, input side of both lvlshift, outbuf, 1.28 GHz clkbuf |

## Results

Every figure below is from the schematic or from the model fitted to schematic block runs; nothing is drawn or
extracted yet. The runs are `signoff sim signoff/iglcgen.toml BENCH --corner CORNER` made while the benches were
written (folders under `build/signoff/`), except where the row names another.

The whole CI run (`bash .ci/run` in a fresh clone with an empty HOME, on 8 cores) took 62 minutes and ended
SIGNOFF OPEN, with 211 tests passed, both planted faults caught, and the spec rows' figures as below: loop 75
cycles, 7.79 % and 18.48 mW at tt and 76 cycles and 9.20 % at ss, model 67.4, 67.7 and 67.2 degrees and 29.6,
28.9 and 30.1 us, jitter 2.40 ps at tt, spur -82.1 dBc, and the same osc figures. The loop bench at ff ran into
its 45-minute limit in an idle gain count, which sets most of the CI time.

| Row | Limit | tt | ss | ff | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| lock_typical, lock_corners | at least 40 cycles | 75 | 76 | no run | loop (1.1 us) | schematic | tt and ss met, ff open |
| model_agreement | at most 20 % | 7.8 % | 9.5 % | no run | loop | schematic against model | tt and ss met, ff open |
| power | at most 36 mW at tt | 18.5 mW | | | loop | schematic | met |
| range_low | cover_low at most 2.502 GHz | 2.330 | 2.236 | 2.409 | osc | schematic | met |
| range_high | cover_high at least 2.618 GHz | 2.836 | 2.756 | 2.893 | osc | schematic | met |
| band_overlap | above 0 MHz | 53.4 | 47.3 | 55.7 | osc | schematic | met |
| static_phase | within 30 ps, 3 sigma of 20 samples at tt | -25.2 ps (0.45 V) | | | pfdcp | schematic | met |
| static_phase_corners | within 30 ps, no mismatch | -8.8 to 2.8 ps | -22.6 to 9.3 ps | -3.1 to -0.3 ps | pfdcp | schematic | met |
| reference_spur | at most -45 dBc at ss | | -82.1 dBc | | spur | schematic | met |
| phase_margin | at least 55 degrees | 67.4 | 67.7 | 67.2 | model | model | met |
| lock_time | at most 50 us | 29.6 us | 28.9 us | 30.1 us | model | model | met |
| integrated_jitter | at most 1.5 ps rms at tt | 2.40 ps | | | model (noise budget) | estimate from schematic device noise | missed |
| logic_bench, logic_cases | 0 failures, at least 5 cases | 0 of 10 | | | logic | model with the design values | met |
| reset_unknowns | 0 | 0 | | | reset | RTL in Icarus | met |
| supply_jitter, div2_fmax, flow rows | | not run | | | | not built | open |

The static phase figures span the three control voltages (0.45, 0.85 and 1.25 V). The 3 sigma row is taken about
the mean of 20 fixed-seed mismatch samples at each voltage, and its worst is -25.2 ps at 0.45 V (mean -9.2 ps,
sigma 5.4 ps). The model rows come from the real-number model fitted in the same run to block measurements on
the schematic (`model/README.md`). The integrated jitter is an estimate from .noise of the blocks at the
oscillator's bias points and the oscillator's impulse sensitivity from 24 charge kicks in one transient, never
from a noiseless transient. Its figure is from `python3 benches/noise.py --corner tt` with the blocks measured in
the same run, at the lowest loop gain over the codes. The bias block's current noise reaching the oscillator's
tail gives 2.35 ps of it (`doc/failures/noise-bias-into-tail.rst`). The estimate leaves out the low-frequency
noise of the oscillator's own tail mirror, which is mirrored like the bias block's current.

| Block figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Oscillator gain over the codes at 0.85 V | 84 to 126 MHz/V | 78 to 120 MHz/V | 85 to 126 MHz/V | osc |
| Least tuning either side of 0.85 V (plan: 1.5 %) | 1.50 % | 1.37 % | 1.31 % | osc |
| Oscillator differential amplitude, least over codes | 1.00 V | 0.90 V | 1.07 V | osc |
| Frequency error of a count 60 ns after a start | 0.007 % | 0.009 % | 0.002 % | osc |
| vctrl ripple at twice the oscillator frequency | 160 mV | 134 mV | 178 mV | osc |
| Pump current, Icp x R | 391 uA, 2.93 V | 321 uA, 2.87 V | 470 uA, 2.95 V | model |
| Control-node capacitance C3 | 1.45 pF | 1.44 pF | 1.45 pF | model |
| Hold path voltage (plan: 0.85 V) | 0.84 V | 0.80 V | 0.89 V | model |
| Detector reset delay | 138 to 145 ps | 182 to 190 ps | 107 to 114 ps | pfdcp |
| Pump mismatch over the window | within 1.0 % | within 2.4 % | within 0.6 % | pfdcp |
| Oscillator phase noise at 1 MHz (estimate) | -95.9 dBc/Hz | | | noise budget |
| pll_ctrl on sky130_fd_sc_hd | 725 cells, 7,532 um2, 166 flip-flops | | | `make synth` |

![tuning curves at tt](doc/plots/tuning_tt.png)

![closed-loop phase noise by source at tt](doc/plots/phase_noise_tt.png)

## Set-up and use

On a fresh machine of this project's kind, from the repository's root:

```
make loop     # installs what is missing, builds the netlists and the logic, and runs the closed loop at tt
make test     # installs what is missing and runs the tests of the project's own code
```

`make model` runs the block fits and the model at tt, `make loop-full` the 2.5 us transistor loop at every corner,
`make blocks` the block decks at tt, `make synth` the logic's synthesis, and `make signoff` the sign-off.
`.ci/run` is what CI runs: the tests, the build, `signoff run signoff/iglcgen.toml` whole, and the pending list.

The project needs these tools, which the machine provides: ngspice, xschem, netgen, Icarus Verilog, Yosys with
read_slang, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only the last line
`SIGNOFF PASS` of `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed is on the pending
list.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| osc | bias, oscillator with outbuf and tankbuf into the first div2, all sixteen codes from 0.40 to 1.30 V, vctrl held by the filter preset by initial condition and driven through a res_high_po | cover_low_ghz, cover_high_ghz, overlap_min_mhz, each band's frequency, gain and tuning, amplitude, vctrl ripple, frequency 60 and 300 ns after a start |
| pfdcp | lvlshift, pfd and cp with the real bandgap and bias into the filter preset to vctrl; the fb offset where the net charge per cycle is zero | static_phase_ps, reset_delay_ps, pump_mismatch_pct |
| spur | band search and gain counts, then pfd, cp and lpf loaded by the oscillating vco at the lock offset; Fourier sum of vctrl over whole cycles | spur_dbc, spur_2fref_dbc |
| model | block fits (`benches/blocks.py`), the model from reset (`benches/model_run.py`), the loop transfer and the noise budget (`benches/noise.py`, at tt) | pm_min_deg, lock_time_us, jitter_rms_ps and the fitted parameters |
| loop | the whole core on transistors and its comparison with the model | lock_cycles, model_error_pct, power_mw, loop_cpu_s |
| logic | pll_ctrl around the model with the design values, ten cases | failures, cases, lock_time_us, fail_time_us |
| reset | pll_ctrl alone in Icarus, reset twice with every input driven | unknown_outputs |

Benches share no results. The model and loop benches are one script, `benches/pll.py`, which fits the model to
block runs made in its own run folder at the corner it is given.

## Loop bench

The loop bench counts the band the way the sequencer will: the whole core on transistors (bandgap, bias and
regulator driving the oscillator), vctrl held through the pump's hold path and the filter, a binary search from
the MSB with the fifth window, every count at the loop run's time step of 7.8 ps because trapezoidal integration
runs the tank slow by about (2 pi f h)^2 / 12. Each count starts the bandgap, bias and regulator from the nodes
that the count before it left, as they stay powered through the search. Two gain counts and one settled count
of 256 tank cycles are then made with the pump idle and the filter's capacitors preset by initial condition, and
the preset is taken from them. An idle start-up run measures how far the oscillator's start lifts vctrl and vcp,
and the loop run presets them that much lower. The reference edge starts 0.5 ns ahead of the first fb edge, and
the loop runs 1.1 us with every block on transistors. `lock_cycles` counts the reference cycles at the end of the
run whose fb edge lies within 50 ps of the reference edge, and `power_mw` is the mean power from VDD over the last
500 ns.

`model_error_pct` is the largest difference between the transistor run's phase error per reference cycle and the
model's, as a share of the 0.5 ns step. The model is started from the run's own first phase error and the
frequency error of its first cycles, with the gain and band frequency from the bench's own counts and the pump and
filter from block fits in the same run.

pll_ctrl does not run in the transistor loop: its outputs (band, hold, icp, ldo_en and bias_en) are held by
sources, set to what the sequencer would drive after its search.

| Corner | Run | Band | lock_cycles | model_error_pct | power_mw | CPU |
|---|---|---|---|---|---|---|
| tt | 1.1 us, `signoff sim ... loop --corner tt` | 7 | 75 | 7.79 | 18.48 | 1,576 s |
| ss | 1.1 us, `benches/loop.py --corner ss` | 2 | 76 | 9.51 | 17.71 | 1,292 s |
| tt | 2.5 us, `make loop-full` commands | 7 | 187, final error 1.8 ps | 7.96 | 18.49 | 2,238 s |
| ss | 2.5 us, `make loop-full` commands | 2 | 191, final error 24.7 ps | 9.65 | 17.73 | 1,921 s |
| ff | both | | failed | | | |

At ff the whole core finds no operating point: the band search's counts fail gmin and source stepping, with or
without initial conditions, so neither the 1.1 us nor the 2.5 us run has run there
(`doc/failures/loop-ff-operating-point.rst`). The 2.5 us runs were made with the exact arguments of
`make loop-full`, started by hand one after the other. At ss a DC current of about 0.5 uA out of vctrl (125 C)
leaves 25 ps of static phase at 2.5 us, within the 30 ps limit, with its source not found.

![lock transient at tt](doc/plots/lock_tt.png)

## Control logic

pll_ctrl (`rtl/pll_ctrl.sv`) is clocked by ref_in. Its sequencer and band search follow the architecture's
Control logic. A Gray-coded fb counter is sampled on the falling edge of ref_in and synchronised, and serves both
the search and the lock detector. `make synth` maps it on sky130_fd_sc_hd with Yosys and fails on any latch or
logic loop.

| Address | Register | Bits |
|---|---|---|
| 0 | CTRL | {3'b0, icp[1:0], relock, manual, enable}, reset 8'h0D |
| 1 | BAND | band for manual mode; reads the band in use |
| 2 | STATUS, read only | {2'b0, state[2:0], cal_fail, lol, lock} |
| 3 | LOLCLR | writing bit 0 as 1 clears lol |

The states are RESET 0, POWER_UP 1, SEARCH 2, CLOSE 3, ACQUIRE 4, LOCKED 5 and FAIL 6. Read data is registered,
so it follows the address by one cycle. At code 15 the fifth window counts code 15 again, so the search always
takes five windows. A write to CTRL leaves FAIL for POWER_UP when enable is set. Loss of lock with relock clear
returns to ACQUIRE.

## Model

The model (`model/`, described in `model/README.md`) is real-number SystemVerilog for the oscillator, the pump
with its detector, the exact third-order filter, the dividers, the regulator and the bias, around the real
pll_ctrl. It runs in Icarus Verilog, because its scheduler takes real-valued delays directly, so each
oscillator and divider edge lands at its computed time, and the reset test runs there too. Verilator was not
used.

## Repository

| Path | Contents |
|---|---|
| `cells/` | xschem schematics of the fourteen leaf blocks |
| `netlist/iglcgen.spice` | the levels above the leaves |
| `rtl/`, `synth/` | pll_ctrl and its Yosys script |
| `model/` | the real-number model and its testbench tops |
| `benches/` | the sign-off benches (osc, pfdcp, spur, pll for model and loop, logic, reset), the block fits, the noise budget and the shared ngspice helpers |
| `benches/blocks/` | block decks of the first cut, run by `make blocks` |
| `benches/behavioural/` | behavioural stand-ins of the leaf blocks, and the behavioural oscillator and dividers for a settling run |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review, the loop bring-up and the design failures |
| `doc/plots/` | lock transients (`tools/plot_lock.py`), tuning curves (`tools/plot_tuning.py`) and phase noise by source (`tools/plot_noise.py`), drawn from the runs named in their titles |
| `tests/` | tests of the project's own code, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
