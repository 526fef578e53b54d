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
loop run is `benches/loop.py` (`make loop`, or the loop bench of `signoff run`). Block runs are the decks in
`benches/blocks`, run by `make blocks`.

@RESULTS@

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

@RUNTIME@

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
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
