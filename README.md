# iglcgen

iglcgen is a 2.56 GHz integer-N clock generator for a system on chip, on SKY130 at 1.8 V. It is a
charge-pump PLL that multiplies an 80 MHz reference by 32, with a complementary LC oscillator and its own
low-dropout regulator. The oscillator, its buffers, the reference receiver and the 1.5 V dividers run from the
regulated 1.5 V rail (VREG), and the oscillator core draws its current through a PMOS source whose gate is
referred to that rail. Supply ripple therefore reaches the tank only through the regulator's rejection and the
source's output impedance, and both detector inputs cross back to 1.8 V through identical level shifters. The
pump current is the bandgap voltage across a resistor of the loop filter's type, so the loop gain does not follow
the resistor's spread.

Every analog block is a transistor schematic of kit devices, and the loop is closed on transistors at every
corner with the regulator driving VREG. The first div2 and its input buffer tankbuf are drawn in Magic Tcl
(`layout/`) and every bench simulates them extracted. The fb edge is retimed by the first div2's 1.28 GHz output
just before its shifter, and refrx carries a matched delay, so both detector inputs move together with VREG. The
control logic pll_ctrl is synthesisable SystemVerilog, and a real-number model built around it is fitted to block
runs at each corner. pll_ctrl goes through the kit's stock OpenROAD flow (`flow/`). Two comparators on vctrl at
0.50 and 1.20 V let pll_ctrl step the bank by one code while locked as the oscillator drifts
(Drift tracking below). `doc/datasheet.md` gives every row with its source and run, and the area, and
`signoff/pending` lists everything that is still open.

## Block diagram

```
ref_in -> refrx -> lvlshift -> pfd -> up/dn -> cp -> lpf -> vctrl -> vco (LC tank) -> outbuf -> clk2g56_p/n
                      (VREG)     ^                                    |
                                 |                                    +-> tankbuf -> div2 -+-> div2 -> div8 -> retime -> lvlshift -> fb
                                 |                                                         +-> clkbuf -> clk1g28  (clocked by div2)
                                 +------------------------------ fb <-------------------------------------------------+-> buffer -> clkbuf -> clk80m
bandgap -> ldo reference and pump current     bias -> vco, ldo and pump currents     ldo: VDD 1.8 V -> VREG 1.5 V
```

| Rail | Level | Blocks |
|---|---|---|
| VDD | 1.8 V (1.71 to 1.89 V) | bandgap, bias, ldo, pfd, cp, output side of both lvlshift, 80 MHz clkbuf, window |
| VREG | 1.5 V from the ldo | vco, tankbuf, both div2, div8, refrx, input side of both lvlshift, outbuf, 1.28 GHz clkbuf |

## Results

Every figure below is from the schematic with tankbuf and both div2 extracted from their layouts, or from the
model fitted to such block runs, as the Source column says.

The last whole CI run (`bash .ci/run` in a fresh clone with an empty HOME, on commit 19ce931) passed 611 tests,
ended `SIGNOFF PASS` on `signoff/div2.toml` (DRC, LVS, `div2_fmax` and the layout fault) and `SIGNOFF OPEN` on
`signoff/iglcgen.toml`, open on the static phase under mismatch at ss and the two regulator rejection rows, all
listed in `signoff/pending`, with its three faults caught (229 s), and wrote `doc/datasheet.md`. It took
32 minutes on 8 cores with no other work on the machine; the two sign-off runs took 30 minutes of wall time and
218 minutes of CPU, summed over every process that they waited for, as `.ci/run` prints it. The plan allows
40 minutes and 180 minutes (`case_ci_time`, `doc/ci-time.rst`). The figures below are that run's
(`build/signoff/iglcgen/spec/values.csv` and each bench's `command.log`), at the five sign-off corners: tt, ss
and ff, sc (ss, 1.71 V, -40 C, low passives, vreg 1.425 V, 78.2 MHz) and fh (ff, 1.71 V, 125 C, high passives,
vreg 1.575 V, 81.8 MHz).

| Row | Limit | tt | ss | ff | sc | fh | Bench | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| lock_typical, lock_corners | at least 40 cycles | 71 | 104 | 78 | 70 | 108 | loop (settling run) | schematic, drawn cells extracted, oscillator and dividers behavioural | met |
| model_agreement | at most 20 % | 4.32 % | 3.24 % | 4.53 % | 5.54 % | 3.18 % | loop (step run) | schematic against model | met |
| power | at most 36 mW at tt | 21.64 mW | | | | | loop (step run) | schematic, drawn cells extracted | met |
| range_low | cover_low at most 2.502 GHz | 2.314 | 2.225 | 2.388 | 2.455 | 2.191 | osc | schematic, drawn cells extracted | met |
| range_high | cover_high at least 2.618 GHz | 2.811 | 2.741 | 2.859 | 2.974 | 2.676 | osc | schematic, drawn cells extracted | met |
| band_overlap | above 0 MHz | 51.5 | 45.9 | 53.5 | 55.0 | 42.2 | osc | schematic, drawn cells extracted | met |
| static_phase | within 30 ps at every corner, 3 sigma of 20 samples | -19.7 to 9.2 ps | -32.1 to 17.3 ps | -11.8 to 5.2 ps | -17.5 to 18.9 ps | -14.5 to 17.0 ps | pfdcp | schematic | missed at ss, pending |
| static_phase_corners | within 30 ps, no mismatch | -8.5 to 2.9 ps | -17.8 to 8.5 ps | -3.0 to -0.3 ps | -3.7 to 7.9 ps | -4.5 to 10.8 ps | pfdcp | schematic | met |
| reference_spur | at most -45 dBc at ss, worst over the control window | | -61.4 dBc | | | | spur | schematic, drawn cells extracted | met |
| supply_jitter | at most 4 ps (stretch 2) | 2.28 ps | 3.40 ps | 1.43 ps | 3.83 ps | 1.19 ps | supply | schematic, drawn cells extracted, through the model's loop transfer | met, stretch met at ff and fh |
| phase_margin | at least 55 degrees | 70.8 | 70.3 | 71.1 | 71.0 | 71.7 | model | model | met |
| lock_time | at most 50 us | 29.4 us | 28.8 us | 30.1 us | 30.1 us | 28.8 us | model | model | met |
| integrated_jitter | at most 1.5 ps rms at tt (stretch 1.1) | 0.67 ps | | | | | model (noise budget) | estimate from schematic device noise | met, stretch met |
| div2_fmax | at least 3.0 GHz | 4.88 GHz | 3.56 GHz | 5.94 GHz | 3.38 GHz | 5.81 GHz | div2 | extracted layout | met |
| logic_bench, logic_cases | 0 failures, at least 5 cases | 0 of 19 | | | | | logic | model with the design values | met |
| reset_unknowns | 0 | 0 | | | | | reset | RTL in Icarus | met |
| flow_violations | 0 | 0 | | | | | flow | the flow's routed layout | met |
| setup_slack_slow, hold_slack_slow | at least 0 | 2.520, 0.289 ns | | | | | flow | the flow's extracted layout, slow Liberty (100 C, 1.60 V) | met |
| setup_slack_fast, hold_slack_fast | at least 0 | 5.359, 0.141 ns | | | | | flow | the flow's extracted layout, fast Liberty (-40 C, 1.95 V) | met |
| regulator_phase_margin (own row) | at least 45 degrees | 49.5 | 49.8 | 50.7 | 51.7 | 49.7 | regulator | schematic | met |
| regulator_start (own row) | at most 1000 ns | 44.0 ns | 53.8 ns | 23.2 ns | 146.8 ns | 0 ns | regulator_start | schematic | met |
| regulator_rejection_tt, regulator_rejection (own rows) | at least 30 dB at tt, 20 dB at every corner | 19.3 dB | 16.5 dB | 21.2 dB | 18.9 dB | 16.7 dB | regulator | schematic | open |
| window_threshold (own row) | at most 40 mV | 12.6 mV | 11.3 mV | 26.4 mV | 26.2 mV | 15.7 mV | window | schematic | met |
| window_hysteresis (own row) | at least 10 mV | 18.0 mV | 18.0 mV | 17.4 mV | 20.3 mV | 16.1 mV | window | schematic | met |
| bandgap_start (own row) | within 2 % at 1.71 and 1.89 V | -0.17, -0.11 % | -0.42, -0.26 % | -1.14, -1.15 % | -1.00, -1.00 % | -0.75, -0.60 % | bandgap_start | schematic | met |

At fh VREG never leaves 1 % of its final value after the oscillator starts, so `regulator_start` reads 0 ns there.
A run of the regulator's start outside signoff read 74.5 ns at tt on the same cells, because signoff runs ngspice
in its hspice compatibility mode (`ngbehavior=hsa`) and that run did not. Every bench run outside signoff now
reads the same start-up settings (`benches/spice.py`), and the start deck then reads 43.8 ns.

The static phase figures span the three control voltages (0.45, 0.85 and 1.25 V). The 3 sigma row is taken about
the mean of 20 fixed-seed mismatch samples at each voltage and corner. It misses at ss and 0.45 V, where mean less
3 sigma is -32.1 ps (mean -18.4 ps, sigma 4.5 ps), and holds within 30 ps everywhere else, the nearest being
-19.7 ps at tt and 0.45 V. Without mismatch the same point reads -17.8 ps, while the pump's steady currents there
differ by 0.36 %, so the down side of detector and pump moves less charge than the up side for pulses of equal
width (`doc/failures/pfdcp-ss-low-vctrl.rst`). The row is on the pending list.

The reference spur is the worst over the control window, because the loop can lock anywhere in it on its
band. The spur bench at ss runs band 2, which its search picks, at vctrl 0.45 V, at the lock point (0.828 V)
and at 1.25 V, and reads -61.4, -86.2 and -65.8 dBc, and -72.7, -89.4 and -78.9 dBc at twice the reference. At
the lock point the pump's up and down pulses nearly cancel at zero net charge, and toward the window's ends they
do not, so the ripple on vctrl grows from 63 uV to 1.42 mV at 0.45 V. Each run sets the detector where the pump's
mean charge per cycle is zero over the five cycles that the Fourier sum reads
(`doc/failures/spur-one-control-voltage.rst`).

The model rows come from the real-number model fitted in the same run to block measurements on
the schematic (`model/README.md`). The integrated jitter is an estimate from .noise of the blocks at the
oscillator's bias points and the oscillator's impulse sensitivity from 20 charge kicks in one transient, never
from a noiseless transient. It is taken at the lowest loop gain over the codes, and its shares at tt are regulator
0.48, pump and detector 0.35, bias 0.25, oscillator 0.17, filter 0.09 and dividers 0.01 ps (CI run on 19ce931). The oscillator's tail gate is
filtered at 7 kHz while the loop is closed and the filter is bypassed while hold is asserted
(`doc/failures/noise-bias-into-tail.rst`). The estimate leaves out the low-frequency noise of the oscillator's
own tail mirror, put at 0.18 ps by a separate .noise run.

The block figures of the same run (oscillator gain, tuning and amplitude, pump current, fitted filter and C3, hold
path, pushing, reset delay, pump mismatch and each supply term) are in `doc/datasheet.md`, Block figures, at the
five corners. pll_ctrl maps to 825 cells of sky130_fd_sc_hd in 8,479 um2, 188 of them flip-flops (`make synth`).

![tuning curves at tt](doc/plots/tuning_tt.png)

![closed-loop phase noise by source at tt](doc/plots/phase_noise_tt.png)

## Set-up and use

On a fresh machine of this project's kind, from the repository's root:

```
make loop     # installs what is missing, builds the netlists and the logic, and runs the closed loop at tt
make test     # installs what is missing and runs the tests of the project's own code
```

`make model` runs the block fits and the model at tt, `make loop-long` and `make loop-full` the 1.1 and 2.5 us
whole transistor loop at every corner, `make loop-drift` the 2.5 us loop at ss with every branch on vctrl probed,
`make blocks` the block decks at tt, `make paths` the detector-path bench at every corner, `make crossings` the
block decks where the passives cross the transistors (ss_rc_low, ff_rc_high), `make layout` the Magic scripts of the drawn cells, `make synth` the
logic's synthesis, `make flow` the logic's OpenROAD flow, `make regulator-characterisation` the regulator's figures
at every corner (`doc/regulator.rst`), `make drift-step` one drift-tracking step of the transistor loop at tt
(`doc/drift-step.rst`), `make datasheet` the datasheet from the last sign-off runs, and `make signoff` the sign-off. `.ci/run` is what CI runs: the tests, the build,
`signoff run` whole on `signoff/iglcgen.toml` and `signoff/div2.toml`, and the pending list.
signoff starts the benches in the order of the specification's rows, on every core, so the loop bench, whose
rows come after the oscillator, detector, spur, supply and model rows, started 15 minutes into the spec check of
the last whole CI run and ended 12 minutes later, after the pfdcp bench's 315 runs had taken the first 9 minutes. The run prints its wall time and the CPU of both sign-off runs.

The project needs these tools, which the machine provides: ngspice, xschem, Magic, netgen, KLayout, Icarus
Verilog, Yosys with read_slang, OpenROAD with its flow scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only the last line
`SIGNOFF PASS` of `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed is on the pending
list.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| osc | bias, oscillator with outbuf and tankbuf into the first div2, all sixteen codes from 0.40 to 1.30 V, vctrl held by the filter preset by initial condition and driven through a res_high_po. Codes 3 and 12 and the settle run start from the operating point and are counted from 60 ns, every other point from the state of the nearest of them at its control voltage, counted from 12 ns | cover_low_ghz, cover_high_ghz, overlap_min_mhz, each band's frequency, gain and tuning, amplitude, vctrl ripple, frequency 60 and 300 ns after a start |
| pfdcp | lvlshift, pfd and cp with the real bandgap and bias into the filter preset to vctrl; the pump's currents in a run of its own with the detector cut off; the fb offset where the net charge per cycle is zero | static_phase_ps, reset_delay_ps, pump_mismatch_pct |
| spur | band search on short counts without the idle pump, full counts of the chosen band, of two gain points and of two points either side of 0.45 and 1.25 V, then pfd, cp and lpf loaded by the oscillating vco at vctrl 0.45 V, at the lock point and at 1.25 V, each at the detector offset where the pump's mean charge per cycle over the cycles read is zero; Fourier sum of vctrl over whole cycles | spur_dbc and spur_2fref_dbc (the worst of the three), each point's spur, gain, offset and residual charge |
| model | block fits (`benches/blocks.py`), the model from reset (`benches/model_run.py`), the loop transfer and the noise budget (`benches/noise.py`, at tt) | pm_min_deg, lock_time_us, jitter_rms_ps and the fitted parameters |
| loop | band, gain and preset counts on the oscillator, its supplies, pump and filter, a settling run with the oscillator and dividers behavioural, ten cycles on transistors from lock (the settling and in-lock runs without the window comparator and the 80 MHz clkbuf) and 0.5 us of the whole transistor loop, and its comparison with the model | lock_cycles, model_error_pct, power_mw, loop_cpu_s (also printed as cpu_s) |
| supply | bandgap, bias and ldo on transistors from VDD carrying each of eight 30 mV tones in turn (1, 2, 3, 5, 10 and 20 MHz and both peaks of the loop's high-pass), loaded by the oscillator's mean VREG current; the oscillator with its loads on transistors under all eight at once and under their negatives, VREG from a source carrying the regulator's output ripple and the bias on the rippled VDD; the idle pump and filter by .ac, the detector paths from the paths bench's runs, through the model's loop transfer at 50 and 200 MHz/V | jitter_pp_ps and its four terms, rejection, oscillator deviation and drift at each tone |
| regulator | bandgap, bias and ldo on transistors: the output at 0 and 12 mA, rejection and noise at 12 mA with VDD 15 mV low, the loop broken at the pass gate at 0, 2, 6 and 12 mA, and two load steps (`benches/regulator.py loop`) | rejection_min_db, pm_min_deg, step_ring_max_pct, noise_max_nv_rthz, cpu_s |
| regulator_start | the same blocks driving VREG into the oscillator with its dividers and the fb shifter, 800 ns from a tank kick (`benches/regulator.py start`) | start_settle_ns, vreg_v, vdd_ma, cpu_s |
| div2 | the drawn tankbuf driven by the tank's least swing at the corner through 132.5 Ohm a side, into the first div2 loaded by the second, the 1.28 GHz clkbuf and div8's retiming flop; bisection from 2 to 6 GHz | fmax_ghz |
| logic | pll_ctrl around the model with the design values, nineteen cases, nine of them on drift tracking | failures, cases, lock_time_us, fail_time_us, step_phase_error_ps |
| reset | pll_ctrl alone in Icarus, reset twice with every input driven | unknown_outputs |
| flow | pll_ctrl through the kit's stock OpenROAD flow on sky130_fd_sc_hd (`flow/run.sh`), timed at the slow and fast Liberty corners with a 5 % derate | violations, setup and hold slack at each corner |
| window | bandgap, bias, ldo and the window comparator, vctrl swept slowly both ways through the filter's capacitance | switching points, threshold_error_max_mv, hysteresis_min_mv, delay, current |
| bandgap_start | the bandgap alone, VDD and enable ramped together from zero in 10 us, read at 40 us, at 1.71 and 1.89 V | vbg_error_pct, start_up_current_na, start_us |

Benches share no results. The model and loop benches are one script, `benches/pll.py`, which fits the model to
block runs made in its own run folder at the corner it is given. The div2 bench serves both configurations:
`signoff/div2.toml` (kind analog) holds the drawn cells' DRC, LVS and `div2_fmax`, and `signoff/iglcgen.toml`
holds the same row with the cells extracted. The paths bench (`benches/paths.py`, `make paths`) is not a sign-off
bench; the supply bench uses its sensitivity runs.

## Loop bench

The loop bench closes the whole core on transistors (bandgap, bias and regulator driving the oscillator, tankbuf
and both div2 extracted) and runs in the two-run form of the specification, because a transistor run long enough
to settle takes about 30 minutes of CPU a corner. pll_ctrl does not run in it: its outputs (band, hold, icp,
ldo_en and bias_en) are held by sources, set to what the sequencer drives after its search.

The band and the preset are counted on the whole core at the loop run's time step of 7.8 ps, because
trapezoidal integration runs the tank slow by about (2 pi f h)^2 / 12. Bandgap, bias and regulator first start
alone into a resistor that draws the core's VREG current, which gives the first count its starting state, and
each count then starts the regulator and bandgap from the voltages that the count before it left on their large
capacitors. The two bands either side of the target are counted on the whole core through the pump's hold path
(16 tank cycles from 15 ns), starting from code 8 and the design's band step. Two counts with the pump idle and
the filter preset 0.1 V apart (64 cycles from 40 ns) give the gain, and a last count at the estimate (128 cycles
from 100 ns, after the regulator has settled) gives the preset. These three run on the oscillator with its loads,
its supplies, the pump and the filter alone, the detector held by sources at its resting levels, which reads
8 ppm from the whole core. Every deck guesses the band switches' bias from the code
(`doc/failures/loop-ff-operating-point.rst`), presets the regulator's pass gate with VREG, and starts div8 at a
count of zero with each flop's output, slave and master latch pinned (`doc/failures/loop-divider-pinned-start.rst`).
An idle start measures how far the oscillator's start lifts vctrl and vcp, and the runs preset them that much
lower.

| Run | Circuit | Length | Figures |
|---|---|---|---|
| settling run | oscillator and dividers behavioural (`benches/behavioural/pll_osc.spice`), fitted to the counts, every other block on transistors | 1.5 us from the 0.5 ns start | `lock_cycles`, `final_error_ps` |
| in-lock run | every block on transistors, the reference edge on the first fb edge | ten reference cycles | `in_lock_ref_edges`, `in_lock_fb_edges`, `in_lock_pump_gain_ua` |
| step run | every block on transistors | 0.5 us from the 0.5 ns start | `power_mw`, `model_error_pct`, `step_final_error_ps` |

`lock_cycles` counts the reference cycles at the end of the settling run whose fb edge lies within 50 ps of the
reference edge. The in-lock run fails the bench unless it has one fb edge for every reference edge and a pump
charge per cycle that rises with the phase error. `power_mw` is the mean power from VDD over the last 400 ns of
the step run. `model_error_pct` is the largest difference between the step run's phase error per reference cycle
and the model's, as a share of the 0.5 ns step. The model is started from the step run's first phase error and
the frequency error that the step run's first two cycles show, fitted through two short model runs 100 ppm
apart (`doc/failures/loop-model-start-frequency.rst`), with the band's gain and frequency from the counts and the pump, filter and C3
fitted in the same run (`blocks.measure_pump_filter`, `blocks.measure_control_capacitance`). `make loop-long`
(1.1 us) and `make loop-full` (2.5 us) run the whole transistor loop from the same start at every corner, side by
side, outside CI.

| Corner | Band | lock_cycles (settling run) | In-lock run: edges, pump gain | Start frequency error (step run) | model_error_pct (step run) | power_mw | CPU |
|---|---|---|---|---|---|---|---|
| tt | 6 | 71 | 10 and 10, 400 uA | -474 ppm | 4.32 | 21.64 | 540 s |
| ss | 2 | 104 | 10 and 10, 415 uA | -815 ppm | 3.24 | 20.23 | 511 s |
| ff | 12 | 78 | 10 and 10, 360 uA | 29 ppm | 4.53 | 23.27 | 637 s |
| sc | 14 | 70 | 10 and 10, 465 uA | -154 ppm | 5.54 | 19.64 | 547 s |
| fh | 0 | 108 | 10 and 10, 243 uA | -665 ppm | 3.18 | 21.86 | 521 s |

These are the loop benches of the whole CI run in a fresh clone on commit 19ce931 (schematic with tankbuf and div2
extracted), with the other benches on the 8 cores and no other work. The counts took 129 to 175 s of each, the
settling run 63 to 79 s, the in-lock run 70 to 110 s and the step run 245 to 272 s, so every corner is within the
plan's 720 s. In the run on ef52a8b, with five whole-loop runs beside it, the same bench took 1,272 to 1,620 s
(`doc/ci-time.rst`).

At ss the phase error of the whole transistor loop did not settle to the pfdcp bench's static phase: the 2.5 us
run ended 41.6 ps off and still rising. The oscillator alone at the loop's lock point, with vctrl and VREG from
ideal sources (`python3 benches/osc_drift.py --corner ss`), slows by 144 and then 122 ppm/us at ngspice's default
reltol of 1e-3, by 27 ppm/us at 1e-4 and not at all with its tail gate on an ideal source. The creep is the
simulator's integration error on the tail gate, which carries 73 pF and is held only through R1; at reltol 3e-5
only the start's 0.32 mV on the gate is left, about 20 ppm/us (`doc/failures/loop-ss-drift.rst`). The oscillator
cell is unchanged for it, and `make loop-long` and `make loop-full` run every deck at reltol 1e-4. The loop's own
tail after the 0.5 ns start step, C1 draining through R1 with about 1.3 us, moves the phase by about 10 ps over
the last microsecond of a 2.5 us run at ss, so less than 2 ps there needs about 4.6 us.

The lock transient below is the 1.1 us whole transistor run at tt of the loop bench before the two-run form (commit 8f0fc2d), before the cells were drawn.

![lock transient at tt](doc/plots/lock_tt.png)

## Drawn cells

tankbuf and the first div2 are drawn by one short Magic Tcl script each (`layout/tankbuf.tcl`,
`layout/div2.tcl`, `make layout`), which places the kit's device generators and draws every wire by hand: VREG
and its n-tap on top, VSS and its p-tap at the bottom, signal from left to right, the div2 clock on one 6 um
metal2 track to its four gates. tankbuf's two MIM capacitors sit on the left and its two 40 um resistors, five
8 um bars each, in the middle. Both div2 instances of the loop use the drawn cell. The figures are signoff's
(`signoff sim signoff/div2.toml div2 --corner CORNER` and `signoff run signoff/div2.toml --only drawn`).

| Cell | Area | Size | Wiring capacitance | DRC (Magic, KLayout) | LVS |
|---|---|---|---|---|---|
| tankbuf | 331.6 um2 | 24.30 x 13.64 um | 46.7 fF | 0, 0 | 14 devices, 5 ports match |
| div2 | 106.0 um2 | 9.30 x 11.39 um | 23.3 fF | 0, 0 | 13 devices, 4 ports match |

| div2_fmax (at least 3.0 GHz) | tt | ss | ff |
|---|---|---|---|
| extracted layout | 4.31 GHz | 3.38 GHz | 5.50 GHz |
| schematic, no wire loads | above 5.9 GHz | 4.81 GHz | above 5.9 GHz |
| tank swing that drives tankbuf | 1.00 V | 0.90 V | 1.06 V |

The search stops at 5.94 GHz. At ss the wiring of both cells costs speed: with div2's extracted capacitors
removed the extracted netlist reads 4.25 GHz, with tankbuf's removed 3.75 GHz. The planted layout fault
(`tests/faults/fault_layout.patch`) runs div2's inner net `second` over a poly strap around the first stage, 8.9 fF
against 3.2 fF, and reads 2.88 GHz at ss.

![div2 as drawn](doc/plots/layout_div2.png)

![tankbuf as drawn](doc/plots/layout_tankbuf.png)

## Detector paths and supply

The fb edge leaves div8 through two flops: f4 on div8's own 640 MHz clock, then f5 on the rising edge of the first
div2's 1.28 GHz output, so the dividers' own delay never reaches the edge. f5's clock passes two inverters first,
which give it setup margin at sc, and the counter and f4 have wide clock buffers and slave stages, so the ripple
reaches f4 at least 356 ps before its next edge. refrx follows its input stage with four loaded inverters sized
like div8's flop stages and drives its shifter with div8's output driver. Each shifter drives the pfd and one
clkbuf, and the 80 MHz clkbuf and pll_ctrl hang behind the fb side's. The paths bench (`make paths`, schematic
with tankbuf and div2 extracted) steps VREG and VDD by 50 mV either way with the reference source at the corner's
nominal VDD, and sums the fb edge's shift over both steps through the nominal run.

| Paths bench | tt | ss | ff | sc | fh | Plan |
|---|---|---|---|---|---|---|
| fb and reference delay against VREG, ps/V | -1183, -1132 | -1480, -1447 | -832, -838 | -2816, -2846 | -597, -553 | |
| difference against VREG, ps/V | -51.6 | -32.8 | 6.1 | 29.2 | -43.8 | at most 150 |
| difference against VDD, ps/V | -0.4 | -1.8 | -0.8 | -0.7 | -0.9 | at most 15 |
| counter's slack before f4, ps | 794 | 512 | 1016 | 356 | 966 | positive |
| f5 setup and hold margin, ps | 385, 391 | 245, 513 | 506, 293 | 181, 612 | 472, 287 | positive |
| fb phase spread over starts and a 1.4 % step, ps | 0.11 | 0.13 | 0.06 | 0.64 | 0.06 | |

These are `python3 benches/paths.py --corner CORNER` on the present cells. Before the counter and f4 were
widened, the retiming slipped a whole cycle at sc when VREG fell 50 mV, which no slope shows
(`doc/failures/paths-retiming-slip-sc.rst`), and the bench, which then folded the fb shift into one tank period,
read that corner as 4405 ps/V (`doc/failures/paths-fb-shift-folded.rst`).

The regulator feeds VREG into the output cascode's source through its compensation capacitor and filters both
cascode gates (`doc/failures/ldo-gate-dominant-margin.rst`, `ldo-cascode-bias-ripple.rst`). The regulator bench
runs at 12 mA with VDD 15 mV below the corner's.

| Regulator bench | tt | ss | ff | sc | fh | Row |
|---|---|---|---|---|---|---|
| rejection at 1, 2, 5, 10, 20 MHz, dB | 40.5, 51.4, 32.5, 25.8, 19.3 | 35.5, 32.9, 26.8, 21.4, 16.5 | 39.9, 47.9, 34.4, 27.8, 21.2 | 33.7, 33.2, 28.9, 24.5, 18.9 | 34.1, 32.9, 27.3, 21.8, 16.7 | least 30 dB at tt, 20 dB at every corner: open |
| least loop margin, 0 to 12 mA | 49.5 deg | 49.8 deg | 50.7 deg | 51.7 deg | 49.7 deg | at least 45: met |
| VREG within 1 % after the oscillator starts (regulator_start bench, CI run on 19ce931) | 44.0 ns | 53.8 ns | 23.2 ns | 146.8 ns | 0 ns | at most 1000 ns: met |
| output noise at 100 kHz, nV/rtHz | 479 | 565 | 440 | 443 | 542 | plan 500 |

These are the regulator benches of the whole CI run on eff5695 (schematic).

| Supply bench, ps peak-to-peak | tt | ss | ff | sc | fh |
|---|---|---|---|---|---|
| pushing through the loop's high-pass | 2.14 | 3.14 | 1.35 | 3.52 | 1.02 |
| VREG path difference | 0.026 | 0.023 | 0.001 | 0.013 | 0.032 |
| VDD path difference | 0.013 | 0.051 | 0.008 | 0.019 | 0.034 |
| pump's coupling from VDD | 0.10 | 0.19 | 0.07 | 0.28 | 0.11 |
| supply_jitter (at most 4, stretch 2) | 2.28 | 3.40 | 1.43 | 3.83 | 1.19 |

These are the supply benches of the whole CI run on 19ce931 (schematic with tankbuf and div2 extracted). The
regulator runs each tone in turn, loaded by the oscillator's mean VREG current, and the oscillator then runs
under all eight tones at once and again under their negatives, with VREG carrying the ripple that the regulator
passed. Half the difference of the two oscillator runs is the tone's share, and half their sum the oscillator's
own settling drift, which a single run had read as part of the 1 MHz tone (`doc/failures/supply-drift-at-1mhz.rst`).
The pump's coupling from VDD was 2.13 ps at ss until its switch wells, the gate of its cross switch and its hold
inverter moved to a quiet level inside the pump, 500 kOhm from VDD with 10.9 pF
(`doc/failures/supply-pump-coupling.rst`). Pushing sets the figure at every corner and misses at sc: the
oscillator pushes -52, -58, -65, -132 and -25 MHz/V of VREG at tt, ss, ff, sc and fh (model bench fits), against
the plan's 5 MHz/V, because the tail source has little headroom (`case_vco_pushing`, `doc/failures/vco-pushing.rst`).

## Control logic

pll_ctrl (`rtl/pll_ctrl.sv`) is clocked by ref_in. Its sequencer and band search follow the architecture's
Control logic. A Gray-coded fb counter is sampled on the falling edge of ref_in and synchronised, and serves both
the search and the lock detector. `make synth` maps it on sky130_fd_sc_hd with Yosys and fails on any latch or
logic loop.

| Address | Register | Bits |
|---|---|---|
| 0 | CTRL | {2'b0, track, icp[1:0], relock, manual, enable}, reset 8'h2D |
| 1 | BAND | band for manual mode; reads the band in use |
| 2 | STATUS, read only | {outside, limit, state[2:0], cal_fail, lol, lock} |
| 3 | LOLCLR | writing bit 0 as 1 clears lol |

| STATUS bit | Name | Set while |
|---|---|---|
| 0 | lock | in TRACK, and in LOCKED unless tracking wants a step that it cannot take |
| 1 | lol | from the first slip in LOCKED or TRACK until LOLCLR is written |
| 2 | cal_fail | in FAIL |
| 5 to 3 | state | the sequencer's state |
| 6 | limit | in LOCKED while tracking wants a step that it cannot take |
| 7 | outside | a comparator is asserted, after its synchroniser |

The states are RESET 0, POWER_UP 1, SEARCH 2, CLOSE 3, ACQUIRE 4, LOCKED 5, FAIL 6 and TRACK 7. Read data is
registered, so it follows the address by one cycle. At code 15 the fifth window counts code 15 again, so the
search always takes five windows. A write to CTRL leaves FAIL for POWER_UP when enable is set. Loss of lock with
relock clear returns to ACQUIRE.

### Drift tracking

Two comparators watch vctrl against a window of 0.50 to 1.20 V, inside the 0.40 to 1.30 V control window, so
that a band whose frequency drifts with temperature is replaced before the pump runs out of range. Their outputs are
asynchronous to ref_in and pass through two synchroniser flops each.

| Input | Asserted while |
|---|---|
| vctrl_low | vctrl is below 0.50 V |
| vctrl_high | vctrl is above 1.20 V |

In LOCKED, with track set and manual clear, an asserted comparator starts a step, and lock stays asserted through
it. On one edge the sequencer enters TRACK, asserts hold and moves the band by one code toward the middle of the
window. vctrl high means the band is too slow, so the code steps down, and vctrl low steps it up. Hold lasts 16
cycles, which is long enough for vctrl's fast modes under hold (time constants of 7 to 10 ns at ff and ss) to
settle about 60 % of the way from C1's voltage to the hold value. C1 itself follows through R and the hold path
with a time constant of 142 reference cycles at ff and 274 at ss. Holding that long would leave the loop open while
the phase runs off at the residual frequency error, so the loop closes again after the 16 cycles and takes out the
rest with the new band. TRACK lasts another 512 cycles, about three times R x C1 at ss, before the sequencer
returns to LOCKED and looks at the comparators again. A loop that locks outside the window after the search
goes from ACQUIRE straight to TRACK, and lock rises on the edge that takes the step.

| Step | Reference cycles |
|---|---|
| comparator edge to TRACK | 2 to 3 |
| hold asserted, new band from its first edge | 16 |
| loop closed, still in TRACK | 512 |
| lock low | none |

The slip detector stays armed through a step. A slip in TRACK clears lock, sets lol, counts toward the relock guard
and leaves TRACK exactly as a slip in LOCKED does.

The band changes on the edge that asserts hold. The hold path pulls vctrl toward the hold value within a few
nanoseconds, which cancels most of the band's frequency step from the first cycle. Moving the band later leaves
the old band running at the pulled vctrl first, and the phase runs off the other way. The table gives the largest
phase error in a step for other holds, from the model with the hold changed in a copy of pll_ctrl, in the drift and
drift_cooling cases in that order. The design column uses the logic bench's design values, and the ss and ff
columns use the parameters fitted to the schematic's block runs in the model bench of the whole CI run (Real-number
model, Results).

| Hold (cycles) | Band change | Design | ss | ff |
|---|---|---|---|---|
| none | | 1.04, 1.06 ns | | |
| 8 | first edge | 0.98, 1.00 ns | 0.99, 0.88 ns | 0.66, 0.63 ns |
| 16 | first edge | 0.94, 0.96 ns | 0.94, 0.85 ns | 0.59, 0.56 ns |
| 32 | first edge | 1.01, 1.03 ns | 0.85, 1.12 ns | 0.48, 1.20 ns |
| 32 | cycle 16 | 1.77, 1.75 ns | | |
| 32 | release | 3.62, 3.61 ns | | |
| 64 | first edge | 1.57, 1.69 ns | | |
| 128 | first edge | 1.86, 2.16 ns | | |
| 512 | first edge | 17 to 19 slips | | |

One band step moves vctrl by about 0.3 V at the design values. At the plan's lowest gain of 50 MHz/V and its
widest band spacing of 1.5 %, a step moves it by 0.77 V, more than the 0.70 V window, so a step taken at 1.20 V
lands below 0.50 V and the low comparator asks for the step back. A step opposite to the last one is therefore
refused for 4,096 reference cycles after it. Steps in the same direction are not held back.

Where tracking wants a step and none can be taken (code 0 with vctrl high, code 15 with vctrl low, or a step back
within the guard), the comparators gate lock. The sequencer stays in LOCKED with limit (STATUS bit 6) set, and
lock falls until vctrl is back inside the window or the guard runs out, when the step is taken. The loop has not
slipped, so lol stays clear and the relock guard is not touched. Further drift takes vctrl to the pump's
compliance, where the first slip is loss of lock as usual.

With track clear or a manual band, lock is the phase lock alone and limit stays clear. The band search leaves
the chosen band up to about 1.1 % off at the hold voltage, because one count in 256 is 0.39 % and bands may be
1.5 % apart, so at a low gain the loop can lock anywhere from 0.43 to 1.26 V. That is inside the oscillator's 0.40
to 1.30 V but outside the comparators' window, and the loop there is locked and in range. The outside bit
(STATUS bit 7) is set while either synchronised comparator is asserted, whatever track and manual say, so software
can still see it.

The logic bench drives every band of the model with a temperature drift of 300 ppm a microsecond. That is far
faster than any temperature change, so that vctrl walks from the middle of the window past an edge in 37 to 57 us
of simulated time. It is still slow against the loop, which follows it with about 50 ps of phase error before a
step. The ramp continues through each step. The largest phase error is taken while TRACK lasts, against a slip at
half a reference period, where the falling-edge sample of the fb count moves by one. The figures below come from
the model with the design values (`signoff sim signoff/iglcgen.toml logic`).

| Case | Drift (ppm/us) | Band | vctrl at the step | vctrl at release | Largest phase error | Slips | Lock low |
|---|---|---|---|---|---|---|---|
| drift | -300 | 8 to 7 | 1.207 V | 0.980 V | 943 ps, 0.075 of a period | 0 | never |
| drift_cooling | +300 | 8 to 9 | 0.492 V | 0.720 V | 956 ps, 0.076 of a period | 0 | never |

After each drift case a slip forced in LOCKED clears lock and sets lol. The step_slip case forces a slip 8 cycles
into the hold of a step, and it clears lock, sets lol and restarts the search.

In the cases below vctrl leaves the window where no step is taken. The ramp stops 1,024 cycles after a
comparator asserts and then runs backwards until vctrl is inside again. STATUS is read with the ramp stopped.

| Case | Drift (ppm/us) | Band | Outside after | vctrl with the ramp stopped | STATUS | Lock low | Inside after the ramp reverses |
|---|---|---|---|---|---|---|---|
| limit_code_0 | -300 | stays at 0 | 1,700 cycles | 1.212 V | outside, limit | 1,273 cycles | 248 cycles |
| limit_code_15 | +300 | stays at 15 | 1,674 cycles | 0.488 V | outside, limit | 1,270 cycles | 244 cycles |
| track_off | -300 | stays at 8 | 3,002 cycles | 1.212 V | outside, lock | never | 246 cycles |
| manual_outside | -300 | manual 8 | 3,002 cycles | 1.212 V | outside, lock | never | 246 cycles |

The acquire_outside case gives band 8 a gain of 50 MHz/V and puts it 0.75 % slow at the hold voltage, with band 7
1.2 % fast, so the search picks band 8 and the loop locks at 1.236 V. The sequencer goes from ACQUIRE to TRACK
with lock rising on the same edge, hold is released at 0.995 V, and band 7 settles at 0.543 V. The largest phase
error in the step is 4,094 ps, 0.33 of a reference period, with no slip and lock never low. The excursion is four
times that of a drift step, because vctrl must cross most of the window while hold only takes it 60 % of the way
to the hold value.

The ping_pong case uses bands 1.5 % apart at 50 MHz/V with band 8 on the target, and the -300 ppm/us ramp stops
when the first step is taken. That step, at 1.206 V, leaves vctrl at 0.439 V, below the window. The step back is
refused and STATUS reads outside, limit and LOCKED with lock low for 3,569 cycles, until the guard runs out and
the step is taken 4,097 cycles after the first. Band 8 then sits at 1.216 V, above the window again, and the next
step down waits for the guard in turn. The bank swaps once in about 4,100 cycles instead of every 528, with no
slip in the run.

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
