#!/usr/bin/env python3
"""Reference spur: detector, pump and filter in lock on transistors, with the oscillator's measured gain, at the
lock point and at both ends of the control window."""
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from loop import search_band  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import SimulationError, corner_from_arguments, figures, need, print_figures, run_ngspice  # noqa: E402

DIVIDE = 32
BANDS = 16
SEARCH_VCTRL = 0.85
VCTRL_LOW, VCTRL_HIGH = 0.40, 1.30
DESIGN_GAIN = 100e6
GAIN_SPAN = 0.1
# the loop can lock anywhere in the window on its band, and the pump's zero-charge waveform grows toward the ends
WINDOW_ENDS = {"low": 0.45, "high": 1.25}
END_GAIN_SPAN = 0.05
SETTLE_NS = 60
COUNT_CYCLES = 24
# the search only ranks bands 1.15 % apart, which a short count without the idle pump does in a quarter of the
# time. It reads 0.26 to 0.31 % high at ss, so the band and the estimate that the gain counts bracket come from
# full counts, of the neighbour across the target too unless its short count puts it clearly farther
SEARCH_SETTLE_NS = 15
SEARCH_CYCLES = 16
SEARCH_DOUBT = 0.003
MAX_STEP_PS = 4
TRIAL_SKEW_PS = 20
SETTLE_CYCLES = 4
RIPPLE_CYCLES = 5
CLOCK_EDGE_PS = 80
CLOCK_SOURCE_OHM = 1000
LOAD_FF = 150
WORKERS = 2


# measurement
def fourier_amplitude(time, values, frequency, start, cycles):
    """Amplitude of the component at frequency over whole cycles from start.

    The trend through the cycle means is taken out first, because a sine has zero mean over each of its
    cycles while a drifting control voltage would otherwise leak into the sum.
    """
    if len(time) != len(values):
        raise MeasureError("time and values differ in length")
    if not (frequency > 0 and isinstance(cycles, int) and cycles >= 1):
        raise MeasureError(f"no whole cycles to sum ({cycles} at {frequency} Hz)")
    period = 1 / frequency
    stop = start + cycles * period
    if len(time) < 2 or time[0] > start or time[-1] < stop:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the data")
    for i in range(1, len(time)):
        if not time[i] > time[i - 1]:
            raise MeasureError(f"time does not increase at sample {i}")
    if any(math.isnan(v) or math.isinf(v) for v in values):
        raise MeasureError("a value is not a number")

    points = _window(time, values, start, stop)
    if len(points) < 16 * cycles:
        raise MeasureError(f"{len(points)} samples are too few for {cycles} cycles")

    # trend through the cycle means
    centres, means = [], []
    for cycle in range(cycles):
        low, high = start + cycle * period, start + (cycle + 1) * period
        piece = _window([t for t, _ in points], [v for _, v in points], low, high)
        centres.append(0.5 * (low + high))
        means.append(_integral(piece, lambda t, v: v) / period)
    if cycles > 1:
        centre = sum(centres) / cycles
        mean = sum(means) / cycles
        slope = (sum((c - centre) * (m - mean) for c, m in zip(centres, means))
                 / sum((c - centre) ** 2 for c in centres))
    else:
        centre, mean, slope = centres[0], means[0], 0.0
    residual = [(t, v - mean - slope * (t - centre)) for t, v in points]

    omega = 2 * math.pi * frequency
    span = cycles * period
    cosine = 2 / span * _integral(residual, lambda t, v: v * math.cos(omega * (t - start)))
    sine = 2 / span * _integral(residual, lambda t, v: v * math.sin(omega * (t - start)))
    return math.hypot(cosine, sine)


def _window(time, values, start, stop):
    """Samples between start and stop, with both ends interpolated."""
    def at(t):
        for i in range(1, len(time)):
            if time[i] >= t:
                share = (t - time[i - 1]) / (time[i] - time[i - 1])
                return values[i - 1] + share * (values[i] - values[i - 1])
        return values[-1]
    inside = [(t, v) for t, v in zip(time, values) if start < t < stop]
    return [(start, at(start))] + inside + [(stop, at(stop))]


def _integral(points, integrand):
    total = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        total += 0.5 * (integrand(t0, v0) + integrand(t1, v1)) * (t1 - t0)
    return total


def spur_dbc(gain, amplitude, offset):
    """Sideband of narrow-band FM: a ripple of amplitude on vctrl at offset, through gain in Hz/V."""
    if not (gain > 0 and offset > 0):
        raise MeasureError(f"gain {gain} Hz/V and offset {offset} Hz must be positive")
    if not amplitude > 0:
        raise MeasureError(f"ripple amplitude {amplitude} V is not positive")
    return 20 * math.log10(gain * amplitude / (2 * offset))


def supplies(corner):
    return f"""vvdd vdd 0 {corner.vdd}
vvreg vreg 0 {corner.vreg}
ven en 0 {corner.vdd}
vlow low 0 0
xbandgap vdd 0 en vbg bandgap
xbias vdd 0 en ib_vco vdd ib_cp bias"""


def oscillator(corner, code, hold):
    """The oscillator with its loads in the loop (div8 hangs behind the second div2 there)."""
    bands = "\n".join(f"vband{bit} band{bit} 0 {((code >> bit) & 1) * corner.vdd}" for bit in range(4))
    return f"""{bands}
vosc_hold osc_hold 0 {corner.vdd if hold else 0}
xvco vreg 0 vctrl band0 band1 band2 band3 ib_vco osc_hold tankp tankn vco
xoutbuf vreg 0 tankp tankn clk2g56_p clk2g56_n outbuf
xtankbuf vreg 0 tankp tankn clk_div tankbuf
xdiv2a vreg 0 clk_div clk_half div2
xdiv2b vreg 0 clk_half clk_quarter div2
xclkbuf vreg 0 clk_half clk1g28 clkbuf
cload_p clk2g56_p 0 {LOAD_FF}f
cload_n clk2g56_n 0 {LOAD_FF}f
cload_1g28 clk1g28 0 {LOAD_FF}f"""


def count_deck(corner, code, vctrl, settle_ns=SETTLE_NS, cycles=COUNT_CYCLES, pump=True):
    stop = settle_ns + (cycles + 2) / 2.0e9 * 1e9
    idle = "xcp vdd 0 low vdd low vdd vbg ib_cp vdd low low vcp cp" if pump else "* pump left out"
    return f"""oscillator count, band {code}, filter preset to {vctrl:.4f} V
{corner.includes(top=False)}
{supplies(corner)}

* pump idle, filter preset by initial condition
{idle}
xlpf 0 vcp vctrl lpf
{oscillator(corner, code, hold=True)}
.ic v(vcp)={vctrl:.4f} v(vctrl)={vctrl:.4f} v(tankp)=0.9 v(tankn)=0.6

.control
set num_threads=1
save v(tankp) v(tankn)
tran 2p {stop:.2f}n 0 {MAX_STEP_PS}p
let tank = v(tankp) - v(tankn)
meas tran first_rise when tank=0 rise=1 from={settle_ns}n
meas tran last_rise when tank=0 rise={cycles + 1} from={settle_ns}n
let f_osc = {cycles}/(last_rise - first_rise)
echo "f_osc = $&f_osc"
.endc
.end
"""


def trial_run(skew_ps, stop, charge, kept):
    """One trial run at a skew; its mean charge per cycle from $from to $to is kept in the const plot, as the
    run's own plot is destroyed."""
    return f"""alterparam skew = {skew_ps}e-12
reset
save i(vsense)
tran 2p {stop:.6e} 0 {MAX_STEP_PS}p
meas tran {charge} integ i(vsense) from=$from to=$to
set run = $curplot
setplot const
unlet {kept}
let {kept} = {{$run}}.{charge}/{RIPPLE_CYCLES}
destroy all"""


def ripple_deck(corner, code, vctrl, table):
    period = 1 / corner.fref
    edge = CLOCK_EDGE_PS * 1e-12
    first = SETTLE_NS * 1e-9
    start, end = ripple_window(corner)
    trial_stop = end + 0.2 * period
    stop = end + 0.45 * period
    return f"""pump and filter in lock, band {code}, vctrl {vctrl:.4f} V
{corner.includes(top=False)}
.param skew=0
{supplies(corner)}
vicp0 icp0 0 {corner.vdd}

* vreg clocks through the shifters, fb later than ref by skew; clocks start once the oscillator has settled
vref ref_source 0 pulse(0 {corner.vreg} {first:.6e} {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})
rref ref_source ref_in {CLOCK_SOURCE_OHM}
vfb fb_source 0 pulse(0 {corner.vreg} {{{first:.6e}+skew}} {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})
rfb fb_source fb_in {CLOCK_SOURCE_OHM}
xshift_ref vreg vdd 0 ref_in ref lvlshift
xshift_fb vreg vdd 0 fb_in fb lvlshift
xbuffer_ref vdd 0 ref ref_buffered clkbuf
xbuffer_fb vdd 0 fb fb_buffered clkbuf
cload_ref ref_buffered 0 {LOAD_FF}f
cload_fb fb_buffered 0 {LOAD_FF}f

* detector, pump and filter, loaded by the oscillator's own control node
xpfd vdd 0 ref fb up upb dn dnb pfd
xcp vdd 0 up upb dn dnb vbg ib_cp icp0 low low pump cp
vsense pump vcp 0
xlpf 0 vcp vctrl lpf
{oscillator(corner, code, hold=False)}
.ic v(vcp)={vctrl:.4f} v(vctrl)={vctrl:.4f} v(tankp)=0.9 v(tankn)=0.6

.control
set num_threads=1

* mean charge per cycle over the ripple window at -20 and +20 ps; the secant's zero is the lock offset
set from = "{start:.6e}"
set to = "{end:.6e}"
{trial_run(-TRIAL_SKEW_PS, trial_stop, "charge_early", "charge_low")}

{trial_run(TRIAL_SKEW_PS, trial_stop, "charge_late", "charge_high")}

unlet offset
unlet slope
let slope = (charge_high - charge_low)/{2 * TRIAL_SKEW_PS}e-12
if slope > 100e-6 & slope < 1e-3
  let offset = -{TRIAL_SKEW_PS}e-12 - charge_low/slope
end
let offset_ps = offset*1e12
let slope_ua = slope*1e6
echo "lock_offset_ps = $&offset_ps"
echo "charge_slope_ua = $&slope_ua"

alterparam skew = $&offset
reset
save v(vctrl) v(vcp) i(vsense)
tran 2p {stop:.6e} 0 {MAX_STEP_PS}p
meas tran charge_lock integ i(vsense) from=$from to=$to
let residual_fc = charge_lock/{RIPPLE_CYCLES}*1e15
echo "residual_charge_fc = $&residual_fc"
set wr_singlescale
set wr_vecnames
wrdata {table} v(vctrl) v(vcp)
.endc
.end
"""


# runs
def count_frequency(corner, code, vctrl, tag, search=False):
    deck = corner.workdir / f"count_{tag}.sp"
    if search:
        deck.write_text(count_deck(corner, code, vctrl, SEARCH_SETTLE_NS, SEARCH_CYCLES, pump=False))
    else:
        deck.write_text(count_deck(corner, code, vctrl))
    (frequency,) = need(figures(run_ngspice(deck)), ["f_osc"], deck)
    return frequency


def choose_band(corner, target):
    """The band nearest the target on full counts, searched on short ones, and its full count."""
    code, short = search_band(lambda c: count_frequency(corner, c, SEARCH_VCTRL, f"search{c}", search=True), target)
    full = {code: count_frequency(corner, code, SEARCH_VCTRL, f"band{code}")}
    ratio = full[code] / short[code]
    for other in (code - 1, code + 1):
        if other in short and (short[other] - target) * (short[code] - target) < 0:
            if abs(short[other] * ratio - target) < abs(full[code] - target) + SEARCH_DOUBT * target:
                full[other] = count_frequency(corner, other, SEARCH_VCTRL, f"band{other}")
    code = min(full, key=lambda c: (abs(full[c] - target), c))
    return code, full[code]


def band_gain(code, low, f_low, high, f_high):
    """The band's gain between two counts, which must rise with vctrl."""
    gain = (f_high - f_low) / (high - low)
    if gain <= 0:
        raise MeasureError(f"band {code} gain {gain / 1e6:.1f} MHz/V between {low:.3f} and {high:.3f} V "
                           f"is not positive")
    return gain


def lock_point(corner, target):
    """The band the search picks, and the gain and vctrl at lock from two counts around the estimate."""
    code, counted = choose_band(corner, target)
    estimate = SEARCH_VCTRL + (target - counted) / DESIGN_GAIN
    estimate = min(max(estimate, VCTRL_LOW + GAIN_SPAN), VCTRL_HIGH - GAIN_SPAN)
    low, high = estimate - GAIN_SPAN, estimate + GAIN_SPAN
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        f_low, f_high = pool.map(lambda v: count_frequency(corner, code, v, f"gain{v:.3f}"), (low, high))
    gain = band_gain(code, low, f_low, high, f_high)
    vctrl = low + (target - f_low) / gain
    reached = VCTRL_LOW <= vctrl <= VCTRL_HIGH
    return code, counted, gain, min(max(vctrl, VCTRL_LOW), VCTRL_HIGH), reached


def ripple_window(corner):
    """Whole reference cycles after the clocks' first edges, each from a quarter period before its edge."""
    period = 1 / corner.fref
    start = SETTLE_NS * 1e-9 + (SETTLE_CYCLES - 0.25) * period
    return start, start + RIPPLE_CYCLES * period


def ripple(corner, code, vctrl, tag):
    """Lock offset, charge slope, residual charge per cycle, fref and 2 fref amplitudes and mean of vctrl."""
    deck = corner.workdir / f"ripple_{tag}.sp"
    table = corner.workdir / f"ripple_{tag}.txt"
    deck.write_text(ripple_deck(corner, code, vctrl, table.name))
    found = figures(run_ngspice(deck))
    offset, slope, residual = need(found, ["lock_offset_ps", "charge_slope_ua", "residual_charge_fc"], deck)
    data = measure.read_table(table, ["time", "v(vctrl)"])
    start, stop = ripple_window(corner)
    amplitudes = [fourier_amplitude(data["time"], data["v(vctrl)"], harmonic * corner.fref, start,
                                    harmonic * RIPPLE_CYCLES) for harmonic in (1, 2)]
    window = _window(data["time"], data["v(vctrl)"], start, stop)
    return offset, slope, residual, amplitudes, _integral(window, lambda t, v: v) / (stop - start)


def end_gains(corner, code):
    """The band's gain at each end of the control window, from two counts either side."""
    spans = {name: (vctrl - END_GAIN_SPAN, vctrl + END_GAIN_SPAN) for name, vctrl in WINDOW_ENDS.items()}
    voltages = [v for span in spans.values() for v in span]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        counted = dict(zip(voltages, pool.map(lambda v: count_frequency(corner, code, v, f"end{v:.3f}"), voltages)))
    return {name: band_gain(code, low, counted[low], high, counted[high]) for name, (low, high) in spans.items()}


def worst(spurs):
    """The point whose spur is highest, and that spur."""
    if not spurs:
        raise MeasureError("no spur to compare")
    name = max(spurs, key=lambda point: (spurs[point], point))
    return name, spurs[name]


def main(argv=None):
    corner, _ = corner_from_arguments(__doc__, argv)
    target = DIVIDE * corner.fref
    try:
        code, f_search, gain, vctrl, reached = lock_point(corner, target)
        if not reached:
            raise MeasureError(f"band {code} does not reach {target / 1e9:.4f} GHz inside the control window "
                               f"(gain {gain / 1e6:.1f} MHz/V)")
        points = {"lock": (vctrl, gain)}
        points.update({name: (WINDOW_ENDS[name], end) for name, end in end_gains(corner, code).items()})
        with ThreadPoolExecutor(max_workers=len(points)) as pool:
            runs = dict(zip(points, pool.map(lambda name: ripple(corner, code, points[name][0], name), points)))

        report = {"band": code, "band_f_ghz": f_search / 1e9}
        spurs, spurs_2fref = {}, {}
        for name, (point_vctrl, point_gain) in points.items():
            offset, slope, residual, (first, second), vctrl_mean = runs[name]
            spurs[name] = spur_dbc(point_gain, first, corner.fref)
            spurs_2fref[name] = spur_dbc(point_gain, second, 2 * corner.fref)
            report.update({
                f"vctrl_{name}_v": point_vctrl,
                f"vctrl_mean_{name}_v": vctrl_mean,
                f"kvco_{name}_mhz_per_v": point_gain / 1e6,
                f"lock_offset_{name}_ps": offset,
                f"charge_slope_{name}_ua": slope,
                f"residual_charge_{name}_fc": residual,
                f"ripple_fref_{name}_uv": first * 1e6,
                f"ripple_2fref_{name}_uv": second * 1e6,
                f"spur_{name}_dbc": spurs[name],
                f"spur_2fref_{name}_dbc": spurs_2fref[name],
            })
        name, report["spur_dbc"] = worst(spurs)
        report["spur_worst_vctrl_v"] = points[name][0]
        report["spur_2fref_dbc"] = worst(spurs_2fref)[1]
    except (SimulationError, MeasureError) as error:
        print(f"spur.py: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report["cpu_s"] = usage.ru_utime + usage.ru_stime
    print_figures(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
