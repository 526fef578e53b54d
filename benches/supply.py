#!/usr/bin/env python3
"""Supply-induced jitter: a 30 mV peak-to-peak sine on VDD from 1 to 20 MHz, through the model's loop response.

Bandgap, bias and ldo run on transistors under each ripple tone in turn at full amplitude. The oscillator with
its loads then runs on transistors under all tones at once, VREG carrying the ripple that the regulator passed
and the bias VDD's own ripple, once with the tones and once with their negatives. The idle pump and filter's coupling from VDD to vctrl comes from an AC run on
transistors, and the detector paths' supply sensitivities from quasi-static runs. The figure is a deterministic
peak-to-peak deviation; no noise enters it.
"""
import bisect
import cmath
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_run  # noqa: E402
import noise  # noqa: E402
import spur  # noqa: E402
from loop import band_bias_nodes, band_bits  # noqa: E402
from measure import MeasureError  # noqa: E402
from noise import BudgetError  # noqa: E402
from spice import SimulationError, corner_from_arguments, figures, need, print_figures, run_ngspice  # noqa: E402

RIPPLE_PP_V = 30e-3
TONES_HZ = (1e6, 2e6, 3e6, 5e6, 10e6, 20e6)
BAND_LOW_HZ, BAND_HIGH_HZ = 1e6, 20e6
# the plan's range of oscillator gain over bands and corners; the loop is taken at both ends of it
KVCO_LOW, KVCO_HIGH = 50e6, 200e6
TERMS = ("pushing", "vreg_path", "vdd_path", "pump")

COUNT_BAND = 8
SEARCH_VCTRL = 0.85
DESIGN_GAIN = 100e6
VCTRL_LOW, VCTRL_HIGH = 0.40, 1.30
MAX_STEP_PS = 7.8
REGULATOR_STEP_PS = 500
LOAD_FF = 150
HOLD_NS = (30, 31)
IDLE_PUMP = ("xcp ", "xbandgap ")
PUMP_BIAS_DIODE = "xdcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 m=1"
SETTLE_NS = 40
LEAD_NS = 50
OSCILLATOR_LEAD_NS = 200
FIT_HARMONICS = 3
TAIL_NS = 2
AC_POINTS_PER_DECADE = 40
PATH_STEP_V = 0.05
PATH_RUN_NS = 30
PATH_FB_AFTER_NS = 14
REF_EDGE_PS = 200
REF_SOURCE_OHM = 50
HOLD_OHM = "10meg"
WORKERS = 2


# ripple stimulus
def schedule(tones, settle, lead):
    """Each tone's segment, highest frequency first: (frequency, start, measured window start, end).

    A tone is measured over its last whole period, after a lead-in in which the regulator's response to the
    change of tone dies down."""
    segments, start = [], settle
    for frequency in sorted(tones, reverse=True):
        if not frequency > 0:
            raise MeasureError(f"ripple frequency {frequency} Hz is not positive")
        period = 1 / frequency
        segments.append((frequency, start, start + lead, start + lead + period))
        start += lead + period
    return segments


def ripple_offsets(segments):
    """Each tone's starting phase, so that it takes up VDD's value and the sign of its slope where the tone
    before stopped, and VDD never steps."""
    offsets, offset = [], 0.0
    previous = None
    for frequency, start, _, end in segments:
        if previous is not None:
            last_frequency, last_start, last_offset = previous
            phase = 2 * math.pi * last_frequency * (start - last_start) + last_offset
            offset = math.asin(max(-1.0, min(1.0, math.sin(phase))))
            if math.cos(phase) < 0:
                offset = math.pi - offset
        offsets.append(offset)
        previous = (frequency, start, offset)
    return offsets


def ripple_at(t, dc, amplitude, segments):
    """VDD at time t: flat until the first tone, then each tone in turn, held flat after the last."""
    offsets = ripple_offsets(segments)
    if t < segments[0][1]:
        return dc
    for (frequency, start, _, end), offset in zip(segments, offsets):
        if t < end:
            return dc + amplitude * math.sin(2 * math.pi * frequency * (t - start) + offset)
    frequency, start, _, end = segments[-1]
    return dc + amplitude * math.sin(2 * math.pi * frequency * (end - start) + offsets[-1])


def ripple_expression(dc, amplitude, segments):
    """ripple_at as an expression of time for a behavioural source. A PWL source would put a breakpoint at
    each of its corners, where the time step restarts small."""
    offsets = ripple_offsets(segments)
    frequency, start, _, end = segments[-1]
    expression = f"{math.sin(2 * math.pi * frequency * (end - start) + offsets[-1]):.9f}"
    for (frequency, start, _, end), offset in reversed(list(zip(segments, offsets))):
        expression = (f"(time < {end:.9e} ? sin({2 * math.pi * frequency:.9e}*(time-{start:.9e})+{offset:.9f})"
                      f" : {expression})")
    return f"{dc} + {amplitude}*(time < {segments[0][1]:.9e} ? 0 : {expression})"


def tone_phases(count):
    """Schroeder's phases, which keep the sum of equal sines near the least crest: 64 mV for the eight tones
    of 15 mV, against 120 mV in phase."""
    return [-math.pi * k * k / count for k in range(count)]


def tones_expression(dc, parts):
    """dc plus a sine for each (frequency, amplitude, phase), all from time zero, for a behavioural source."""
    terms = "".join(f" + {amplitude:.6e}*sin({2 * math.pi * frequency:.9e}*time+{phase:.9f})"
                    for frequency, amplitude, phase in parts)
    return f"{dc:.6f}{terms}"


def crest(parts, start, stop):
    """Largest excursion of the sum of (frequency, amplitude, phase) sines between start and stop."""
    points = 20 * max(1, round((stop - start) * max(f for f, _, _ in parts)))
    return max(abs(sum(a * math.sin(2 * math.pi * f * (start + i * (stop - start) / points) + p)
                       for f, a, p in parts)) for i in range(points + 1))


# measurement
def _fit_rows(time, values, frequencies, start, stop, harmonics):
    if len(time) != len(values):
        raise MeasureError("time and values differ in length")
    if not (min(frequencies) > 0 and stop > start):
        raise MeasureError(f"no window for {min(frequencies)} Hz from {start} to {stop} s")
    if len(time) < 2 or time[0] > start or time[-1] < stop:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the data")
    first, last = bisect.bisect_left(time, start), bisect.bisect_right(time, stop)
    cycles = (stop - start) * max(frequencies)
    if last - first < 16 * max(1.0, cycles):
        raise MeasureError(f"{last - first} samples are too few for {cycles:.2f} cycles")
    middle, half = 0.5 * (start + stop), 0.5 * (stop - start)
    rows, targets = [], []
    for i in range(first, last):
        before = time[i - 1] if i > first else time[i]
        after = time[i + 1] if i + 1 < last else time[i]
        if not after >= time[i] >= before:
            raise MeasureError(f"time does not increase near sample {i}")
        if not math.isfinite(values[i]):
            raise MeasureError(f"value {values[i]} at {time[i]:.4g} s is not a number")
        root = math.sqrt(0.5 * (after - before))
        row = [root, root * (time[i] - middle) / half]
        for frequency in frequencies:
            phase = 2 * math.pi * frequency * (time[i] - start)
            for harmonic in range(1, harmonics + 1):
                row += [root * math.cos(harmonic * phase), root * math.sin(harmonic * phase)]
        rows.append(row)
        targets.append(root * values[i])
    try:
        return noise.least_squares(rows, targets)
    except BudgetError as error:
        raise MeasureError(str(error)) from None


def tones(time, values, frequencies, start, stop):
    """Phasor (cosine + j sine amplitude, phase at start) of each of several tones present together between
    start and stop, and the mean, from one least-squares fit with a straight line for the drift.

    Harmonics are left out of the fit, since among these tones they fall on other tones."""
    if len(set(frequencies)) != len(frequencies) or not frequencies:
        raise MeasureError("the tones must be distinct")
    solution = _fit_rows(time, values, list(frequencies), start, stop, 1)
    return ({f: complex(solution[2 + 2 * i], solution[3 + 2 * i]) for i, f in enumerate(frequencies)},
            solution[0])


def tone(time, values, frequency, start, stop):
    """Phasor (cosine + j sine amplitude) and mean of the component at frequency between start and stop.

    A least-squares fit of a straight line, the sine and its second and third harmonics, each sample weighted
    by its share of the window, so an uneven time step and the oscillator's slow settling are not read as
    ripple. The line alone would take up part of the harmonics and move the result with the window's phase."""
    offset, _, cosine, sine, *_ = _fit_rows(time, values, [frequency], start, stop, FIT_HARMONICS)
    return complex(cosine, sine), offset


def period_deviation(crossings):
    """Frequency of each period between rising crossings, at the period's middle."""
    if len(crossings) < 3:
        raise MeasureError(f"{len(crossings)} crossings are too few for a frequency")
    times, frequencies = [], []
    for early, late in zip(crossings, crossings[1:]):
        if not late > early:
            raise MeasureError(f"crossings out of order at {early:.6g} s")
        times.append(0.5 * (early + late))
        frequencies.append(1 / (late - early))
    return times, frequencies


# conversion to time
def pushing_pp_ps(deviation_hz, ripple_hz, f_osc, highpass):
    """Peak-to-peak output deviation from the oscillator's frequency moved by deviation_hz (a sine's
    amplitude) at ripple_hz, through the loop's high-pass magnitude."""
    return 2 * deviation_hz / (2 * math.pi * ripple_hz * f_osc) * highpass * 1e12


def path_pp_ps(ps_per_v, ripple_v, lowpass):
    """Peak-to-peak output deviation from a detector input whose delay moves by ps_per_v, under a ripple of
    amplitude ripple_v, through the loop's low-pass magnitude."""
    return 2 * abs(ps_per_v) * ripple_v * lowpass


def worst(values):
    """The largest value and its key, from {key: value}."""
    if not values:
        raise MeasureError("nothing to take the worst of")
    for key, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"term at {key} is {value}")
    key = max(values, key=lambda k: values[k])
    return values[key], key


def highpass(params, kvco, frequency):
    return math.sqrt(noise.oscillator_transfer(params, kvco, frequency))


def lowpass(params, kvco, frequency):
    return math.sqrt(noise.reference_transfer(params, kvco, frequency))


def peaking(params, kvco):
    """Frequency of the high-pass's peak, where the loop gives back most of the oscillator's deviation."""
    grid = noise.log_grid(BAND_LOW_HZ / 10, BAND_HIGH_HZ * 5, 400)
    return max(grid, key=lambda f: highpass(params, kvco, f))


def label(frequency):
    text = f"{frequency / 1e6:.3g}".replace(".", "p")
    return f"{text}mhz"


def terms(params, tones, paths, pump_gain, f_osc, ripple_v):
    """Each term's worst peak-to-peak in ps over the ripple frequencies and both loop gains.

    tones maps a frequency to its measured (deviation_hz, vreg_ripple_v); pump_gain maps frequencies to the
    vctrl over VDD magnitude of the idle pump and filter."""
    table = {name: {} for name in TERMS}
    for kvco in (KVCO_LOW, KVCO_HIGH):
        for frequency, (deviation, vreg_ripple) in tones.items():
            table["pushing"][frequency, kvco] = pushing_pp_ps(deviation, frequency, f_osc,
                                                              highpass(params, kvco, frequency))
            table["vreg_path"][frequency, kvco] = path_pp_ps(paths["vreg_difference_ps_per_v"], vreg_ripple,
                                                             lowpass(params, kvco, frequency))
        for frequency, gain in pump_gain.items():
            table["vdd_path"][frequency, kvco] = path_pp_ps(paths["vdd_difference_ps_per_v"], ripple_v,
                                                            lowpass(params, kvco, frequency))
            table["pump"][frequency, kvco] = pushing_pp_ps(kvco * gain * ripple_v, frequency, f_osc,
                                                           highpass(params, kvco, frequency))
    return {name: worst(values) for name, values in table.items()}


# decks
def start_state(corner, code, ic=True):
    """Band switch nodes by nodeset (a closed switch at ground, an open one at VREG) and the tank buffer's output
    low, as the loop bench starts the core. At ff and -40 C gmin stepping fails without them, and the count
    deck's transient operating point did not finish."""
    bits = band_bits(code)
    guesses = " ".join(f"v(xvco.{node})={0 if bits[bit] else corner.vreg:.4f}"
                       for node, bit in band_bias_nodes(Path(corner.cells).read_text()).items())
    return f".nodeset {guesses}\n{'.ic' if ic else '.nodeset'} v(clk_div)=0"


def count_deck(corner, code, vctrl):
    """The band search's count deck, with the start state and the oscillator's mean current from VREG. The count
    only places the lock point, so it runs at this bench's step limit, not the band search's 4 ps.

    The idle pump and the bandgap that feeds it are left out and a diode takes the pump's bias current, as in the
    ripple deck. Both sit on VDD, and they took half the count's time for 28 ppm of frequency at tt."""
    full = spur.count_deck(corner, code, vctrl)
    lines = full.splitlines()
    kept = [line for line in lines if not line.startswith(IDLE_PUMP)]
    if len(lines) - len(kept) != len(IDLE_PUMP) or "\nxlpf 0 vcp vctrl lpf\n" not in full:
        raise SimulationError("the count deck's pump is not where it was")
    deck = "\n".join(kept).replace("\nxlpf ", f"\n{PUMP_BIAS_DIODE}\nxlpf ") + "\n"
    stop = spur.SETTLE_NS + (spur.COUNT_CYCLES + 2) / 2.0e9 * 1e9
    step = f" 0 {spur.MAX_STEP_PS}p\n"
    measures = f"""meas tran vreg_current avg i(vvreg) from={spur.SETTLE_NS}n to={stop:.2f}n
let vreg_load = -vreg_current
echo "vreg_load_a = $&vreg_load"
.endc"""
    if (deck.count("\n.control") != 1 or deck.count(".endc") != 1 or "\nvvreg vreg 0 " not in deck
            or deck.count(step) != 1 or deck.count("\ntran ") != 1):
        raise SimulationError("the count deck is not laid out as expected")
    deck = deck.replace(step, f" 0 {MAX_STEP_PS}p\n")
    deck = re.sub(r"\nsave [^\n]*", "", deck).replace("\ntran ", "\nsave v(tankp) v(tankn) i(vvreg)\ntran ")
    deck = deck.replace("\n.control", f"\n{start_state(corner, code)}\n\n.control")
    return deck.replace(".endc", measures)


def regulator_deck(corner, segments, load, table):
    """Bandgap, bias and ldo under each tone in turn, VREG loaded by the running oscillator's mean current.
    The oscillator's bias mirror is on VDD here, so that its current is not drawn from VREG twice."""
    expression = ripple_expression(corner.vdd, RIPPLE_PP_V / 2, segments)
    stop = segments[-1][3] + TAIL_NS * 1e-9
    return f"""regulator under VDD ripple, load {load * 1e3:.3f} mA
{corner.includes(top=False)}
bvdd vdd_source 0 v={expression}
vvdd vdd vdd_source 0
ven en 0 {corner.vdd}
xbandgap vdd 0 en vbg bandgap
xbias vdd 0 en ib_vco ib_ldo ib_cp bias
xldo vdd 0 en vbg ib_ldo vreg ldo
{PUMP_BIAS_DIODE}
xdvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=4 m=1
iload vreg 0 {load:.6e}

.control
set num_threads=1
save v(vreg) v(vdd)
tran 10p {stop:.6e} 0 {REGULATOR_STEP_PS}p
set wr_singlescale
set wr_vecnames
wrdata {table} v(vreg) v(vdd)
.endc
.end
"""


def held_oscillator(corner, code):
    """The oscillator with its tail filter shorted by hold through the start, as during the band search.

    Released from the start, the tail gate was still 25 mV from its settled level 200 ns later, and it settles
    with the filter's time constant, about 24 us since R1 is 300 um long."""
    free = spur.oscillator(corner, code, hold=False)
    line = "vosc_hold osc_hold 0 0"
    if line not in free:
        raise SimulationError("the oscillator's hold source is not where it was")
    held = f"vosc_hold osc_hold 0 pwl(0 {corner.vdd} {HOLD_NS[0]}n {corner.vdd} {HOLD_NS[1]}n 0)"
    return free.replace(line, held)


def oscillator_deck(corner, code, vctrl, vreg, vdd_parts, vreg_parts, stop, table):
    """The oscillator with its loads under every tone at once: VREG from a source that carries the regulator's
    output ripple, and the bias on VDD with the ripple itself."""
    return f"""oscillator under supply ripple, band {code}, vctrl held through the filter at {vctrl:.4f} V
{corner.includes(top=False)}
bvreg vreg 0 v={tones_expression(vreg, vreg_parts)}
bvdd vdd 0 v={tones_expression(corner.vdd, vdd_parts)}
ven en 0 {corner.vdd}
xbias vdd 0 en ib_vco ib_ldo ib_cp bias
xdldo ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 m=1
{PUMP_BIAS_DIODE}

* the filter is held from a quiet source through a kit resistor far above its own impedance
vhold hold_source 0 {vctrl:.4f}
xrhold hold_source vcp 0 sky130_fd_pr__res_high_po w=0.35 l=1000
xlpf 0 vcp vctrl lpf

* the oscillator with its loads as in the spur bench. div8 and the fb shifter hang behind the second div2 and
* load no tank node, and they doubled the run time
{held_oscillator(corner, code)}

{start_state(corner, code)}

* a 0.1 V kick, because 0.3 V stalled the start at tt in its first femtoseconds (time step too small)
.ic v(vcp)={vctrl:.4f} v(vctrl)={vctrl:.4f} v(tankp)=0.8 v(tankn)=0.7

.control
set num_threads=1
save v(tankp) v(tankn) v(vreg) v(vdd) v(vctrl)
tran 2p {stop:.6e} 0 {MAX_STEP_PS}p
let tank = v(tankp) - v(tankn)
set wr_singlescale
set wr_vecnames
wrdata {table} tank v(vreg) v(vdd) v(vctrl)
.endc
.end
"""


def pump_deck(corner, code, vctrl, frequencies):
    """The idle pump and filter from a rippled VDD, loaded by the oscillator on a quiet VREG; the pump's
    switch gates and select bits sit on VDD, as the detector and the logic drive them."""
    lines = []
    for i, frequency in enumerate(frequencies):
        lines.append(f"meas ac gain{i} find vm(vctrl) at={frequency:.6e}")
        lines.append(f'echo "vctrl_gain_{i} = $&gain{i}"')
    measures = "\n".join(lines)
    return f"""idle pump and filter coupling from VDD to vctrl, band {code}
{corner.includes(top=False)}
vvdd vdd 0 dc {corner.vdd} ac 1
ven en 0 {corner.vdd}
xbandgap vdd 0 en vbg bandgap
xbias vdd 0 en ib_vco ib_ldo ib_cp bias
vvreg vreg 0 {corner.vreg}
xdldo ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 m=1

* pump idle between detector pulses
vlow low 0 0
xcp vdd 0 low vdd low vdd vbg ib_cp vdd low low vcp cp
xlpf 0 vcp vctrl lpf
{spur.oscillator(corner, code, hold=False)}
{start_state(corner, code, ic=False)}

* sets the idle filter's level without loading it
rhold vcp hold_source {HOLD_OHM}
vhold hold_source 0 {vctrl:.4f}

.control
set num_threads=1
save v(vctrl)
ac dec {AC_POINTS_PER_DECADE} {BAND_LOW_HZ / 2:.6e} {BAND_HIGH_HZ * 2:.6e}
{measures}
.endc
.end
"""


PATH_CASES = (("vreg_low", -1, 0), ("vreg_high", 1, 0), ("vdd_low", 0, -1), ("vdd_high", 0, 1))


def path_deck(corner):
    """Both detector paths at VREG and VDD each moved by the step, after the method of the block deck."""
    f_osc = 32 * corner.fref
    period = 1 / corner.fref
    edge = REF_EDGE_PS * 1e-12
    runs = []
    for name, reg, dd in PATH_CASES:
        rail_reg = corner.vreg + reg * PATH_STEP_V
        rail_dd = corner.vdd + dd * PATH_STEP_V
        runs.append(f"""alterparam rail_reg = {rail_reg:.4f}
alterparam rail_dd = {rail_dd:.4f}
reset
tran {1 / (50 * f_osc):.4e} {PATH_RUN_NS}n 0 {1 / (50 * f_osc):.4e}
meas tran fb_edge when v(fb_pfd)={rail_dd / 2:.4f} rise=1 td={PATH_FB_AFTER_NS}n
meas tran ref_in_edge when v(ref_in)={corner.vdd / 2:.4f} rise=2
meas tran ref_edge when v(ref_pfd)={rail_dd / 2:.4f} rise=2
let ref_delay = ref_edge - ref_in_edge
echo "fb_edge_{name} = $&fb_edge"
echo "ref_delay_{name} = $&ref_delay"
""")
    return f"""reference and feedback path delays against VREG and VDD
{corner.includes(top=False)}
.param rail_reg={corner.vreg} rail_dd={corner.vdd}
vsupply vreg 0 {{rail_reg}}
vdd vdd 0 {{rail_dd}}

* reference path: 50 ohm source, 200 ps edges
vref_src ref_src 0 pulse(0 {corner.vdd} 2n {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})
rref_src ref_src ref_in {REF_SOURCE_OHM}
xrefrx vreg 0 ref_in ref_reg refrx
xshift_ref vreg vdd 0 ref_reg ref_pfd lvlshift

* feedback path from a 0.5 V tank swing, 265 ohm differential
vtank_p tank_p 0 sin(0.75 0.5 {f_osc:.6e} 0 0 0)
vtank_n tank_n 0 sin(0.75 0.5 {f_osc:.6e} 0 0 180)
rtank_p tank_p inp 132
rtank_n tank_n inn 132
xtankbuf vreg 0 inp inn clk tankbuf
xdiv2_first vreg 0 clk half div2
xdiv2_second vreg 0 half quarter div2
xdiv8 vreg 0 quarter half fb_reg div8
xclkbuf vreg 0 half clk1g28 clkbuf
cclk1g28 clk1g28 0 {LOAD_FF}f
xshift_fb vreg vdd 0 fb_reg fb_pfd lvlshift
xpfd vdd 0 ref_pfd fb_pfd up upb dn dnb pfd

.control
set num_threads=1
{"".join(runs)}.endc
.end
"""


def wrapped_shift(early, late, period):
    """late - early folded into one period about zero: the tank source is the same in every run, so fb edges
    differ by the delay change and whole tank periods."""
    shift = late - early + period / 2
    return shift - math.floor(shift / period) * period - period / 2


def path_sensitivities(found, step, f_osc):
    """Each path's delay change in ps/V of VREG and of VDD, and the fb path's less the reference path's."""
    names = [f"{kind}_{case}" for case, _, _ in PATH_CASES for kind in ("fb_edge", "ref_delay")]
    values = dict(zip(names, need(found, names, "path deck")))
    period = 1 / f_osc
    result = {}
    for rail in ("vreg", "vdd"):
        fb = wrapped_shift(values[f"fb_edge_{rail}_low"], values[f"fb_edge_{rail}_high"], period)
        ref = values[f"ref_delay_{rail}_high"] - values[f"ref_delay_{rail}_low"]
        result[f"fb_{rail}_ps_per_v"] = 1e12 * fb / (2 * step)
        result[f"ref_{rail}_ps_per_v"] = 1e12 * ref / (2 * step)
        result[f"{rail}_difference_ps_per_v"] = result[f"fb_{rail}_ps_per_v"] - result[f"ref_{rail}_ps_per_v"]
    return result


# runs
def measure_paths(corner):
    """The detector paths' sensitivities from their own bench where it is there, else from the deck here.

    Only the supply points of the paths bench are run; its retiming and reset checks are its own rows."""
    try:
        import paths
    except ImportError:
        paths = None
    if paths is not None:
        try:
            return paths.Paths(corner).sensitivities(nominal=False)
        except (SimulationError, MeasureError):
            raise
        except Exception as error:
            raise MeasureError(f"detector paths: {error}") from None
    deck = corner.workdir / "paths.sp"
    deck.write_text(path_deck(corner))
    return path_sensitivities(figures(run_ngspice(deck)), PATH_STEP_V, 32 * corner.fref)


def count(corner, code, vctrl):
    """The oscillator's frequency and its mean current from VREG, by one count on a quiet VREG."""
    deck = corner.workdir / f"count_band{code}.sp"
    deck.write_text(count_deck(corner, code, vctrl))
    frequency, load = need(figures(run_ngspice(deck)), ["f_osc", "vreg_load_a"], deck)
    if not 0 < load < 50e-3:
        raise MeasureError(f"{deck}: the oscillator draws {load * 1e3:.2f} mA from VREG")
    return frequency, load


def lock_point(corner, params, target):
    """The band nearest the target by one count and the design's band step, and vctrl along the design gain.

    A whole band search costs four or five counts; this bench needs a point near lock, not the sequencer's
    choice."""
    counted, load = count(corner, COUNT_BAND, SEARCH_VCTRL)
    bands = params["band_f_hz"]
    step = bands[1] / bands[0]
    code = COUNT_BAND + round(math.log(target / counted) / math.log(step))
    code = min(max(code, 0), len(bands) - 1)
    estimate = counted * step ** (code - COUNT_BAND)
    vctrl = SEARCH_VCTRL + (target - estimate) / DESIGN_GAIN
    return code, counted, min(max(vctrl, VCTRL_LOW), VCTRL_HIGH), load


def pump_coupling(corner, code, vctrl, frequencies):
    deck = corner.workdir / "pump.sp"
    deck.write_text(pump_deck(corner, code, vctrl, frequencies))
    found = figures(run_ngspice(deck))
    gains = need(found, [f"vctrl_gain_{i}" for i in range(len(frequencies))], deck)
    for frequency, gain in zip(frequencies, gains):
        if not (math.isfinite(gain) and gain > 0):
            raise MeasureError(f"{deck}: vctrl gain {gain} at {frequency:.4g} Hz")
    return dict(zip(frequencies, gains))


def signed_ratio(response, cause):
    """|response / cause|, negative where the response is more than 90 degrees from its cause."""
    if cause == 0:
        raise MeasureError("no ripple to refer the response to")
    ratio = response / cause
    return math.copysign(abs(ratio), ratio.real)


def read_regulator(path, segments):
    """Per tone in turn: the VDD and VREG phasors and VREG's mean."""
    data = measure.read_table(path, ["time", "v(vreg)", "v(vdd)"])
    result = {}
    for frequency, _, start, stop in segments:
        vdd, _ = tone(data["time"], data["v(vdd)"], frequency, start, stop)
        vreg, vreg_mean = tone(data["time"], data["v(vreg)"], frequency, start, stop)
        result[frequency] = dict(vdd=vdd, vreg=vreg, vreg_mean=vreg_mean)
    return result


def read_oscillator(path, frequencies, start, stop):
    """Per tone, all present together: the VDD, VREG and vctrl phasors and the oscillator's frequency
    deviation, and the oscillator's mean frequency."""
    data = measure.read_table(path, ["time", "tank", "v(vreg)", "v(vdd)", "v(vctrl)"])
    time = data["time"]
    try:
        crossings = noise.rising_crossings(time, data["tank"])
    except BudgetError as error:
        raise MeasureError(f"{path}: {error}") from None
    middles, periods = period_deviation(crossings)
    vdd, _ = tones(time, data["v(vdd)"], frequencies, start, stop)
    vreg, _ = tones(time, data["v(vreg)"], frequencies, start, stop)
    vctrl, _ = tones(time, data["v(vctrl)"], frequencies, start, stop)
    deviation, f_osc = tones(middles, periods, frequencies, start, stop)
    return {f: dict(vdd=vdd[f], vreg=vreg[f], vctrl=vctrl[f], deviation=deviation[f]) for f in frequencies}, f_osc


def oscillator_stimulus(frequencies, regulator, amplitude):
    """Each tone's (frequency, amplitude, phase) on the bias VDD and on VREG, VREG's at the regulator's ratio to
    VDD in amplitude and phase."""
    vdd_parts, vreg_parts = [], []
    for frequency, phase in zip(frequencies, tone_phases(len(frequencies))):
        ratio = regulator[frequency]["vreg"] / regulator[frequency]["vdd"]
        vdd_parts.append((frequency, amplitude, phase))
        vreg_parts.append((frequency, amplitude * abs(ratio), phase - cmath.phase(ratio)))
    return vdd_parts, vreg_parts


def negated(parts):
    return [(frequency, amplitude, phase + math.pi) for frequency, amplitude, phase in parts]


def pair_difference(plus, minus):
    """Half the difference of the runs under the tones and under their negatives: the oscillator's slow drift
    after its start is the same in both and drops out, with any even-order response. Half the sum of the
    deviations is kept as the drift's share."""
    result = {}
    for frequency in plus:
        result[frequency] = {name: (plus[frequency][name] - minus[frequency][name]) / 2
                             for name in ("vdd", "vreg", "vctrl", "deviation")}
        result[frequency]["drift"] = (plus[frequency]["deviation"] + minus[frequency]["deviation"]) / 2
    return result


def run_oscillator(corner, name, deck_text, wait=None):
    """One oscillator run; with wait, only once that job is done, so the bench keeps to two runs at a time."""
    if wait is not None:
        wait.result()
    deck = corner.workdir / f"{name}.sp"
    deck.write_text(deck_text)
    run_ngspice(deck)
    return corner.workdir / f"{name}.txt"


def check_ripple(name, phasors, amplitudes):
    for frequency, phasor in phasors.items():
        if abs(abs(phasor) - amplitudes[frequency]) > 0.02 * amplitudes[frequency]:
            raise MeasureError(f"{name} ripple at {frequency / 1e6:.3g} MHz reads {abs(phasor) * 1e3:.4f} mV, "
                               f"not {amplitudes[frequency] * 1e3:.4f} mV")


def main(argv=None):
    corner, _ = corner_from_arguments(__doc__, argv)
    params = model_run.design_parameters(corner.fref)
    f_osc = params["n_div"] * corner.fref
    amplitude = RIPPLE_PP_V / 2
    try:
        peaks = {kvco: peaking(params, kvco) for kvco in (KVCO_LOW, KVCO_HIGH)}
        frequencies = sorted(set(TONES_HZ) | {f for f in peaks.values() if BAND_LOW_HZ <= f <= BAND_HIGH_HZ})
        segments = schedule(frequencies, SETTLE_NS * 1e-9, LEAD_NS * 1e-9)
        grid = sorted(set(noise.log_grid(BAND_LOW_HZ, BAND_HIGH_HZ, 20)) | set(frequencies))
        window = (OSCILLATOR_LEAD_NS * 1e-9, OSCILLATOR_LEAD_NS * 1e-9 + 1 / min(frequencies))

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            path_job = pool.submit(measure_paths, corner)
            code, f_counted, vctrl, load = lock_point(corner, params, f_osc)
            pump_job = pool.submit(pump_coupling, corner, code, vctrl, grid)

            table = corner.workdir / "regulator.txt"
            deck = corner.workdir / "regulator.sp"
            deck.write_text(regulator_deck(corner, segments, load, table.name))
            run_ngspice(deck)
            regulator = read_regulator(table, segments)
            check_ripple("VDD", {f: m["vdd"] for f, m in regulator.items()}, dict.fromkeys(frequencies, amplitude))
            vreg_mean = regulator[min(frequencies)]["vreg_mean"]

            vdd_parts, vreg_parts = oscillator_stimulus(frequencies, regulator, amplitude)
            stop = window[1] + TAIL_NS * 1e-9
            minus_job = pool.submit(run_oscillator, corner, "oscillator_negated",
                                    oscillator_deck(corner, code, vctrl, vreg_mean, negated(vdd_parts),
                                                    negated(vreg_parts), stop, "oscillator_negated.txt"), path_job)
            plus_table = run_oscillator(corner, "oscillator", oscillator_deck(
                corner, code, vctrl, vreg_mean, vdd_parts, vreg_parts, stop, "oscillator.txt"))
            minus_table = minus_job.result()
            paths, pump_gain = path_job.result(), pump_job.result()
        plus, f_running = read_oscillator(plus_table, frequencies, *window)
        minus, _ = read_oscillator(minus_table, frequencies, *window)
        measured = pair_difference(plus, minus)

        check_ripple("bias VDD", {f: m["vdd"] for f, m in measured.items()}, dict.fromkeys(frequencies, amplitude))
        check_ripple("VREG", {f: m["vreg"] for f, m in measured.items()},
                     {f: abs(regulator[f]["vreg"]) for f in frequencies})
        tone_terms = {f: (abs(m["deviation"]), abs(regulator[f]["vreg"])) for f, m in measured.items()}
        result = terms(params, tone_terms, paths, pump_gain, f_osc, amplitude)
    except (SimulationError, MeasureError, BudgetError) as error:
        print(f"supply.py: {error}", file=sys.stderr)
        return 1

    report = {"jitter_pp_ps": sum(value for value, _ in result.values())}
    for name in TERMS:
        value, (frequency, kvco) = result[name]
        report[f"{name}_ps"] = value
        report[f"{name}_worst_mhz"] = frequency / 1e6
        report[f"{name}_worst_kvco_mhz_per_v"] = kvco / 1e6
    report.update({
        "band": code, f"band{COUNT_BAND}_f_ghz": f_counted / 1e9, "vctrl_v": vctrl, "vreg_load_ma": load * 1e3,
        "running_f_ghz": f_running / 1e9, "vreg_mean_v": vreg_mean,
        "bias_vdd_crest_mv": 1e3 * crest(vdd_parts, *window),
        "kvco_low_mhz_per_v": KVCO_LOW / 1e6, "kvco_high_mhz_per_v": KVCO_HIGH / 1e6,
        "peaking_low_gain_mhz": peaks[KVCO_LOW] / 1e6, "peaking_high_gain_mhz": peaks[KVCO_HIGH] / 1e6,
    })
    for frequency in frequencies:
        m, r = measured[frequency], regulator[frequency]
        name = label(frequency)
        report[f"rejection_{name}_db"] = 20 * math.log10(abs(r["vdd"]) / abs(r["vreg"]))
        report[f"vreg_ripple_{name}_mv_pp"] = 2e3 * abs(r["vreg"])
        report[f"vreg_mean_{name}_v"] = r["vreg_mean"]
        report[f"deviation_{name}_khz"] = abs(m["deviation"]) / 1e3
        report[f"drift_{name}_khz"] = abs(m["drift"]) / 1e3
        report[f"pushing_vreg_{name}_mhz_per_v"] = signed_ratio(m["deviation"], m["vreg"]) / 1e6
        report[f"pushing_vdd_{name}_mhz_per_v"] = signed_ratio(m["deviation"], m["vdd"]) / 1e6
        report[f"vctrl_ripple_{name}_uv_pp"] = 2e6 * abs(m["vctrl"])
        report[f"vctrl_from_vdd_{name}_db"] = 20 * math.log10(pump_gain[frequency])
    report.update(paths)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report["cpu_s"] = usage.ru_utime + usage.ru_stime
    print_figures(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
