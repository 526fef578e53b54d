# iglcgen

iglcgen is a 2.56 GHz integer-N clock generator for a system on chip, on SKY130 at 1.8 V. It is a
charge-pump PLL that multiplies an 80 MHz reference by 32, with a complementary LC oscillator and its own
low-dropout regulator. The oscillator, its buffers, the reference receiver and the 1.5 V dividers run from the
regulated 1.5 V rail (VREG), and the oscillator core draws its current through a PMOS source whose gate is
referred to that rail. Supply ripple therefore reaches the tank only through the regulator's rejection and the
source's output impedance, and both detector inputs cross back to 1.8 V through identical level shifters. The
pump current is the bandgap voltage across a resistor of the loop filter's type, so the loop gain does not follow
the resistor's spread.

Every analog block is a first-cut transistor schematic, and the loop has been closed on transistors at the
typical corner with the regulator driving VREG. The control logic, the real-number model, the drawn divider and
the corner work are not built yet; `signoff/pending` lists everything that is still open.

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

Figures from the schematic at the typical corner (tt, 27 C, VDD 1.8 V), unless the row says otherwise. The
loop figures are from runs of `benches/loop.py` outside signoff (`make loop` and its `--corner` form), made
before the bench added its 1 pS node shunt and without the hspice mode that signoff's ngspice start-up file
selects. The loop bench of `signoff run` in CI, with both, gave 121 cycles and 17.87 mW at tt, 0 cycles (64 ps
left) at ss and 172 cycles at ff, in 2,862 s of CPU time at tt; the whole CI run took 54 minutes on 8 cores. Block runs are the decks in `benches/blocks`, run by
`make blocks`.

| Row | Limit | Figure | Run | Source | Status |
|---|---|---|---|---|---|
| lock_typical | at least 40 cycles at tt | 119 cycles, final error 0.5 ps | loop bench at tt | schematic | met |
| lock_corners | at least 40 cycles at every corner | tt 119, ff 173, ss 0 (67 ps left at 2.5 us) | loop bench at tt, ss, ff | schematic | open |
| power | at most 36 mW at tt, regulator included | 17.9 mW | loop bench at tt, last 500 ns | schematic | met |
| range_low, range_high | 2.502 and 2.618 GHz covered at every corner | 2.326 to 2.824 GHz at tt only | `benches/blocks/vco.sp` and a copy with all sixteen codes | schematic | open: no osc bench, no corners |
| band_overlap | above 0 MHz | band step at most 1.20 %, each band at least 1.5 % either side of 0.85 V, at tt only | `benches/blocks/vco.sp` | schematic | open |
| static_phase, static_phase_corners | within 30 ps, 3 sigma and every corner | -11.2 ps at vctrl 0.45 V, no mismatch, tt only | `benches/blocks/pfdcp.sp` | schematic | open |
| div2_fmax | at least 3.0 GHz | 4.8 GHz at tt | `benches/blocks/div2.sp` | schematic (not drawn yet) | open |
| model_agreement, phase_margin, lock_time, integrated_jitter | | not run | | model not written | open |
| reference_spur, supply_jitter | | not run | | benches not written | open |
| logic and flow rows | | not run | | logic not written | open |

| Block figure at tt | Value | Run |
|---|---|---|
| Oscillator differential amplitude, code 8, vctrl 0.85 V | 1.09 V peak at 4.50 mA | `benches/blocks/vco.sp` |
| Oscillator gain, mean over the control window | 82 to 122 MHz/V (codes 15 and 0) | `benches/blocks/vco.sp` |
| Oscillator pushing from VREG | -29.5 MHz/V (plan: at most 6) | `benches/blocks/vco.sp` |
| Varactor control-node capacitance | 1.01 pF | `benches/blocks/vco.sp` |
| outbuf duty cycle into 150 fF | 47.7 % | `benches/blocks/vco.sp` |
| VREG at 0, 6 and 12 mA | 1.4997, 1.4985, 1.4983 V | `benches/blocks/ldo.sp` |
| Regulator rejection at 1, 5, 10, 20 MHz | 23, 15, 11, 10 dB (plan: at least 30) | `benches/blocks/ldo.sp` |
| Bandgap over -40 to 125 C | 0.7425 to 0.7498 V | `benches/blocks/bandgap.sp` |
| Pump current, up and down mismatch over vctrl 0.45 to 1.25 V | 386 to 400 uA, within 0.52 % | `benches/blocks/pfdcp.sp` |
| Detector reset delay | 135 to 145 ps | `benches/blocks/pfdcp.sp` |
| Divider chain, 2.56 GHz in | 80.00 MHz out, divides to 4.4 GHz | `benches/blocks/divider.sp` |

Every figure above is from the schematic; nothing is drawn or extracted yet, and no figure comes from a model.

## Set-up and use

On a fresh machine of this project's kind, from the repository's root:

```
make loop     # installs what is missing, builds the netlists and runs the closed loop at tt
make test     # installs what is missing and runs the tests of the project's measurement code
```

`make blocks` runs the block testbenches at tt, and `make signoff` runs the sign-off. `.ci/run` is what CI runs:
the tests, the build, `signoff run signoff/iglcgen.toml` whole, and the pending list.

The project needs these tools, which the machine provides: ngspice, xschem, the SKY130 kit under `$PDK_ROOT`,
and `signoff`, the project's sign-off command. Only the last line `SIGNOFF PASS` of `signoff run` is a
sign-off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is the state of this
first cut.

## Loop bench

The loop bench picks the band the way the sequencer will, by a binary search on the oscillator frequency at
vctrl 0.85 V (a short count on the oscillator with its buffers and dividers, after 60 ns of settling), then
presets vctrl from a second count on the chosen band. It finds the first feedback edge in a 30 ns start-up run
with the reference held low, and starts the reference edge 0.5 ns ahead of it at the detector. The run is
2.5 us of trap integration with a time step of at most 7.8 ps, with every block on transistors and the ldo
driving VREG. `lock_cycles` counts the reference cycles at the end of the run whose feedback edge lies within
50 ps of the reference edge, and `power_mw` is the mean power from VDD over the last 500 ns.

The 2.5 us run at tt took 2,381 s of CPU time (about 40 minutes on one core) for 323,000 time points, and the
band counts and the start-up run add about five minutes; ss and ff take about as long. This is over the
30 minutes for which the plan allows a corner in CI. The two-run form serves there: `benches/loop.py --fallback`
makes the settling run on the behavioural oscillator and dividers of `benches/behavioural/pll_osc.spice`, fitted
by the same two counts on transistors at that corner. Its second part, ten reference cycles on transistors started
in lock, is not written yet, so signoff still runs the whole transistor loop at every corner, the three corners
side by side.

![lock transient at tt](doc/plots/lock_tt.png)

## Repository

| Path | Contents |
|---|---|
| `cells/` | xschem schematics of the fourteen leaf blocks |
| `netlist/iglcgen.spice` | the levels above the leaves |
| `benches/blocks/` | block testbenches |
| `benches/loop.py`, `benches/measure.py` | the loop bench and its measurement code |
| `benches/behavioural/` | behavioural stand-ins of the leaf blocks, and the behavioural oscillator and dividers that serve as the fallback for a slow corner |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review, the loop bring-up and the design failures |
| `doc/plots/` | lock transients, drawn by `tools/plot_lock.py` from loop bench runs (`make plots` after `make loop`) |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
