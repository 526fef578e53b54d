#!/usr/bin/env python3
"""Supply-induced jitter: a 30 mV peak-to-peak sine on VDD from 1 to 20 MHz, through the model's loop response.

Bandgap, bias, ldo and the oscillator with its loads run on transistors under the ripple, the idle pump and
filter's coupling from VDD to vctrl comes from an AC run on transistors, and the detector paths' supply
sensitivities from quasi-static runs. The figure is a deterministic peak-to-peak deviation; no noise enters it.
"""
import bisect
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_run  # noqa: E402
import noise  # noqa: E402
import spur  # noqa: E402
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
LOAD_FF = 150
PRE_NS = 60
CURRENT_WINDOW_NS = (45, 60)
RELEASE_NS = (2, 10)
HOLD_NS = (30, 31)
SETTLE_NS = 40
LEAD_NS = 50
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


# measurement
def tone(time, values, frequency, start, stop):
    """Phasor (cosine + j sine amplitude) and mean of the component at frequency between start and stop.

    A least-squares fit of a straight line, the sine and its second and third harmonics, each sample weighted
    by its share of the window, so an uneven time step and the oscillator's slow settling are not read as
    ripple. The line alone would take up part of the harmonics and move the result with the window's phase."""
    if len(time) != len(values):
        raise MeasureError("time and values differ in length")
    if not (frequency > 0 and stop > start):
        raise MeasureError(f"no window for {frequency} Hz from {start} to {stop} s")
    if len(time) < 2 or time[0] > start or time[-1] < stop:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the data")
    first, last = bisect.bisect_left(time, start), bisect.bisect_right(time, stop)
    cycles = (stop - start) * frequency
    if last - first < 16 * max(1.0, cycles):
        raise MeasureError(f"{last - first} samples are too few for {cycles:.2f} cycles")
    middle, half = 0.5 * (start + stop), 0.5 * (stop - start)
    omega = 2 * math.pi * frequency
    rows, targets = [], []
    for i in range(first, last):
        before = time[i - 1] if i > first else time[i]
        after = time[i + 1] if i + 1 < last else time[i]
        if not after >= time[i] >= before:
            raise MeasureError(f"time does not increase near sample {i}")
        if not math.isfinite(values[i]):
            raise MeasureError(f"value {values[i]} at {time[i]:.4g} s is not a number")
        root = math.sqrt(0.5 * (after - before))
        phase = omega * (time[i] - start)
        row = [root, root * (time[i] - middle) / half]
        for harmonic in range(1, FIT_HARMONICS + 1):
            row += [root * math.cos(harmonic * phase), root * math.sin(harmonic * phase)]
        rows.append(row)
        targets.append(root * values[i])
    try:
        offset, _, cosine, sine, *_ = noise.least_squares(rows, targets)
    except BudgetError as error:
        raise MeasureError(str(error)) from None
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
def supplies(corner, vdd_source):
    return f"""{vdd_source}
ven en 0 {corner.vdd}
xbandgap vdd 0 en vbg bandgap
xbias vdd 0 en ib_vco ib_ldo ib_cp bias"""


def held_oscillator(corner, code):
    """The oscillator with its tail filter shorted by hold through the start, as during the band search.

    Released from the start, the tail gate was still 25 mV from its settled level 200 ns later, and it settles
    with the filter's 5.7 us time constant."""
    free = spur.oscillator(corner, code, hold=False)
    line = "vosc_hold osc_hold 0 0"
    if line not in free:
        raise SimulationError("the oscillator's hold source is not where it was")
    held = f"vosc_hold osc_hold 0 pwl(0 {corner.vdd} {HOLD_NS[0]}n {corner.vdd} {HOLD_NS[1]}n 0)"
    return free.replace(line, held)


def oscillator_circuit(corner, code, vctrl, vdd_source, start_load):
    release = f"{RELEASE_NS[0]}n {start_load:.6e} {RELEASE_NS[1]}n 0"
    return f"""{corner.includes(top=False)}
{supplies(corner, vdd_source)}
vvdd vdd vdd_source 0
xldo vdd 0 en vbg ib_ldo vreg ldo
xdcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 m=1

* the filter is held from a quiet source through a kit resistor far above its own impedance
vhold hold_source 0 {vctrl:.4f}
xrhold hold_source vcp 0 sky130_fd_pr__res_high_po w=0.35 l=1000
xlpf 0 vcp vctrl lpf

* the oscillator with its loads as in the spur bench. div8 and the fb shifter hang behind the second div2 and
* load no tank node, and they doubled the run time
{held_oscillator(corner, code)}

* the dividers and buffers are still at the operating point and draw some 4 mA more once the oscillator runs;
* this load stands in for them until the oscillator starts, so the regulator does not spend a microsecond
* recovering from the start
iload vreg 0 pwl(0 {start_load:.6e} {release})

* a 0.1 V kick, because 0.3 V stalled the start deck at tt in its first femtoseconds (time step too small)
.ic v(vcp)={vctrl:.4f} v(vctrl)={vctrl:.4f} v(tankp)=0.8 v(tankn)=0.7"""


def start_deck(corner, code, vctrl):
    """The oscillator's start on a quiet VDD, for the extra VREG load that the running oscillator draws."""
    return f"""oscillator start, band {code}
{oscillator_circuit(corner, code, vctrl, f"vquiet vdd_source 0 {corner.vdd}", 0.0)}

.control
set num_threads=1
tran 2p {PRE_NS}n 0 {MAX_STEP_PS}p
meas tran idle_current find i(vvdd) at=0
meas tran running_current avg i(vvdd) from={CURRENT_WINDOW_NS[0]}n to={CURRENT_WINDOW_NS[1]}n
let start_load = idle_current - running_current
echo "start_load_a = $&start_load"
.endc
.end
"""


def ripple_deck(corner, code, vctrl, segments, table, start_load):
    """The oscillator under the ripple tones. The load that stands in for the still dividers at the operating
    point is set from a separate start run: the same run after alterparam and reset at times failed its first
    step in hsa mode."""
    expression = ripple_expression(corner.vdd, RIPPLE_PP_V / 2, segments)
    stop = segments[-1][3] + TAIL_NS * 1e-9
    return f"""oscillator under VDD ripple, band {code}, vctrl held through the filter at {vctrl:.4f} V
{oscillator_circuit(corner, code, vctrl, "bvdd vdd_source 0 v=" + expression, start_load)}

.control
set num_threads=1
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
{supplies(corner, f"vvdd vdd 0 dc {corner.vdd} ac 1")}
vvreg vreg 0 {corner.vreg}
xdldo ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 m=1

* pump idle between detector pulses
vlow low 0 0
xcp vdd 0 low vdd low vdd vbg ib_cp vdd low low vcp cp
xlpf 0 vcp vctrl lpf
{spur.oscillator(corner, code, hold=False)}

* sets the idle filter's level without loading it
rhold vcp hold_source {HOLD_OHM}
vhold hold_source 0 {vctrl:.4f}

.control
set num_threads=1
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


def lock_point(corner, params, target):
    """The band nearest the target by one count and the design's band step, and vctrl along the design gain.

    A whole band search costs four or five counts; this bench needs a point near lock, not the sequencer's
    choice."""
    counted = spur.count_frequency(corner, COUNT_BAND, SEARCH_VCTRL, f"band{COUNT_BAND}")
    bands = params["band_f_hz"]
    step = bands[1] / bands[0]
    code = COUNT_BAND + round(math.log(target / counted) / math.log(step))
    code = min(max(code, 0), len(bands) - 1)
    estimate = counted * step ** (code - COUNT_BAND)
    vctrl = SEARCH_VCTRL + (target - estimate) / DESIGN_GAIN
    return code, counted, min(max(vctrl, VCTRL_LOW), VCTRL_HIGH)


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


def read_ripple(path, segments):
    """Per tone: VDD and VREG ripple amplitudes, the oscillator's frequency deviation and vctrl's ripple."""
    data = measure.read_table(path, ["time", "tank", "v(vreg)", "v(vdd)", "v(vctrl)"])
    time = data["time"]
    try:
        crossings = noise.rising_crossings(time, data["tank"])
    except BudgetError as error:
        raise MeasureError(f"{path}: {error}") from None
    middles, frequencies = period_deviation(crossings)
    result = {}
    for frequency, _, start, stop in segments:
        vdd, _ = tone(time, data["v(vdd)"], frequency, start, stop)
        vreg, vreg_mean = tone(time, data["v(vreg)"], frequency, start, stop)
        vctrl, _ = tone(time, data["v(vctrl)"], frequency, start, stop)
        deviation, f_osc = tone(middles, frequencies, frequency, start, stop)
        result[frequency] = dict(vdd=abs(vdd), vreg=abs(vreg), vreg_mean=vreg_mean, vctrl=abs(vctrl),
                                 deviation=abs(deviation), f_osc=f_osc, pushing_vreg=signed_ratio(deviation, vreg),
                                 pushing_vdd=signed_ratio(deviation, vdd))
    return result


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

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            path_job = pool.submit(measure_paths, corner)
            code, f_counted, vctrl = lock_point(corner, params, f_osc)
            pump_job = pool.submit(pump_coupling, corner, code, vctrl, grid)
            deck = corner.workdir / "start.sp"
            deck.write_text(start_deck(corner, code, vctrl))
            (start_load,) = need(figures(run_ngspice(deck)), ["start_load_a"], deck)
            if not 0 <= start_load < 20e-3:
                raise MeasureError(f"{deck}: the running oscillator draws {start_load * 1e3:.2f} mA more")
            table = corner.workdir / "ripple.txt"
            deck = corner.workdir / "ripple.sp"
            deck.write_text(ripple_deck(corner, code, vctrl, segments, table.name, start_load))
            run_ngspice(deck)
            paths, pump_gain = path_job.result(), pump_job.result()
        measured = read_ripple(table, segments)

        for frequency, tone_figures in measured.items():
            if abs(tone_figures["vdd"] - amplitude) > 0.02 * amplitude:
                raise MeasureError(f"VDD ripple at {frequency / 1e6:.3g} MHz reads {tone_figures['vdd'] * 1e3:.3f} "
                                   f"mV, not {amplitude * 1e3:.1f} mV")
        tones = {f: (m["deviation"], m["vreg"]) for f, m in measured.items()}
        result = terms(params, tones, paths, pump_gain, f_osc, amplitude)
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
        "band": code, f"band{COUNT_BAND}_f_ghz": f_counted / 1e9, "vctrl_v": vctrl, "start_load_ma": start_load * 1e3,
        "kvco_low_mhz_per_v": KVCO_LOW / 1e6, "kvco_high_mhz_per_v": KVCO_HIGH / 1e6,
        "peaking_low_gain_mhz": peaks[KVCO_LOW] / 1e6, "peaking_high_gain_mhz": peaks[KVCO_HIGH] / 1e6,
    })
    for frequency in frequencies:
        m = measured[frequency]
        name = label(frequency)
        report[f"rejection_{name}_db"] = 20 * math.log10(m["vdd"] / m["vreg"])
        report[f"vreg_ripple_{name}_mv_pp"] = 2e3 * m["vreg"]
        report[f"vreg_mean_{name}_v"] = m["vreg_mean"]
        report[f"deviation_{name}_khz"] = m["deviation"] / 1e3
        report[f"pushing_vreg_{name}_mhz_per_v"] = m["pushing_vreg"] / 1e6
        report[f"pushing_vdd_{name}_mhz_per_v"] = m["pushing_vdd"] / 1e6
        report[f"vctrl_ripple_{name}_uv_pp"] = 2e6 * m["vctrl"]
        report[f"vctrl_from_vdd_{name}_db"] = 20 * math.log10(pump_gain[frequency])
    report.update(paths)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report["ngspice_cpu_s"] = usage.ru_utime + usage.ru_stime
    print_figures(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
