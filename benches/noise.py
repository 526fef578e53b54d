#!/usr/bin/env python3
"""Loop transfer, phase margin and random-jitter budget of the PLL.

The jitter is an estimate from simulated sensitivities and device noise (.noise at the schematic's operating
points, the oscillator's impulse sensitivity function and its response to a bias current step), never the
jitter of a noiseless transient.
"""
import cmath
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_table  # noqa: E402
from spice import TOP, SimulationError, corner_from_arguments, figures, print_figures, run_ngspice  # noqa: E402

BANDS = 16
JITTER_BAND = (10e3, 40e6)
POINTS_PER_DECADE = 50

SOURCES = ("oscillator", "pump_detector", "regulator", "bias", "filter", "dividers")

KICKS = 20
KICK_SPACING_CYCLES = 18
KICK_STEP = 7 / KICKS
KICK_CHARGE = 20e-15
KICK_WIDTH = 10e-12
KICK_SKIP_CYCLES = 10
KICK_BEFORE_CYCLES = 8
SETTLE_CYCLES = 100
SETTLED_AMPLITUDE = 0.02

# a small unequal start: the coil shorts the tank nodes at the operating point, and a large step throws the
# tank and the buffer inputs beyond the rails
START_V, START_STEP_V = 0.6, 0.04
POINTS_PER_CYCLE = 100
ISF_HARMONICS = 5
BIAS_POINTS = 12
FORCE_OHM = 1e-3
LOAD_FF = 150
DRIVE_SQUARES = 20

# div8's last flop is clocked by the first div2, so the fb edge passes tankbuf, that div2, the last flop and its
# shifter; the reference edge passes refrx's six inverters (its matched delay included), its shifter and the
# detector's flop, which are not simulated here and are counted as eight more stages of the same kind
FB_STAGES = ("clk_div", "clk_half", "fb_reg", "fb_pfd")
REFERENCE_SIDE_STAGES = 8

VARACTOR_GATES = ("vgp", "vgn")

# the bias block's low-frequency noise reaches the tank through the tail current and the varactor gates' bias,
# partly by paths that differential kicks do not see, so it is counted through the oscillator's measured
# sensitivity to an extra current drawn from ib_vco
BIAS_STEP_A = 0.5e-6
SENSE_OHM = 1e-3
TAIL_GATE = "tgate"
BIAS_GATE_TABLE = "noise_bias_gate.txt"
SENSITIVITY_CYCLES = 40
NOISE_SWEEP = "dec 5 1e3 1e10"
BLOCK_SWEEP = "dec 10 1e3 1e8"

# the noise decks name the default solver and check that it ran, since KLU gives wrong .noise results
SOLVER = ".option sparse"


class BudgetError(Exception):
    pass


# parameters
def number(params, name, positive=True):
    try:
        value = params[name]
    except (KeyError, TypeError):
        raise BudgetError(f"parameter {name} is missing") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError(f"parameter {name} is not a number: {value!r}")
    if positive and value <= 0:
        raise BudgetError(f"parameter {name} must be positive, not {value}")
    return float(value)


def band_table(params, name):
    try:
        values = params[name]
    except (KeyError, TypeError):
        raise BudgetError(f"parameter {name} is missing") from None
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__") or len(values) != BANDS:
        raise BudgetError(f"parameter {name} must list {BANDS} values")
    return [number({name: value}, name) for value in values]


def read_params(path):
    """A parameter file of the model: one 'name value' a line, band tables as name_0 .. name_15."""
    params, tables = {}, {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"{path}: cannot be read ({error.strerror})") from None
    for line_number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise BudgetError(f"{path}:{line_number}: expected 'name value'")
        try:
            value = float(fields[1])
        except ValueError:
            raise BudgetError(f"{path}:{line_number}: {fields[1]} is not a number") from None
        table = re.fullmatch(r"(band_f_hz|band_kvco_hz_per_v)_(\d+)", fields[0])
        if table:
            tables.setdefault(table.group(1), {})[int(table.group(2))] = value
        else:
            params[fields[0]] = value
    for name, entries in tables.items():
        if sorted(entries) != list(range(BANDS)):
            raise BudgetError(f"{path}: {name} needs entries 0 to {BANDS - 1}")
        params[name] = [entries[code] for code in range(BANDS)]
    if "n_div" in params:
        if params["n_div"] != int(params["n_div"]):
            raise BudgetError(f"{path}: n_div {params['n_div']} is not a whole number")
        params["n_div"] = int(params["n_div"])
    return params


# loop transfer
def filter_impedance(params, frequency):
    """vctrl over pump current: R and C1 in series, C2 across them, then R3 to vctrl loaded by C3."""
    r, c1, c2 = number(params, "r_ohm"), number(params, "c1_f"), number(params, "c2_f")
    r3, c3 = number(params, "r3_ohm"), number(params, "c3_f")
    s = 2j * math.pi * frequency
    series = r + 1 / (s * c1)
    output = r3 + 1 / (s * c3)
    node = 1 / (1 / series + s * c2 + 1 / output)
    return node / (s * c3 * output)


def open_loop(params, kvco, frequency, delay=True):
    """Loop gain with the detector's half-period delay."""
    icp, fref = number(params, "icp_a"), number(params, "fref_hz")
    n = number(params, "n_div")
    s = 2j * math.pi * frequency
    gain = icp * filter_impedance(params, frequency) * kvco / (n * s)
    if delay:
        gain *= cmath.exp(-s / (2 * fref))
    return gain


def crossover(params, kvco):
    low, high = 1.0, 10 * number(params, "fref_hz")
    if not abs(open_loop(params, kvco, low)) > 1 > abs(open_loop(params, kvco, high)):
        raise BudgetError("the loop gain does not cross unity between 1 Hz and ten times the reference")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(open_loop(params, kvco, middle)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def margin(params, kvco, delay=True):
    """Crossover and phase margin in degrees for one oscillator gain."""
    if not isinstance(kvco, (int, float)) or isinstance(kvco, bool) or not kvco > 0 or not math.isfinite(kvco):
        raise BudgetError(f"oscillator gain {kvco!r} is not a positive number")
    fc = crossover(params, kvco)
    # the filter is passive, so its phase stays within -180 and 0 degrees and needs no unwrapping
    phase = math.degrees(cmath.phase(filter_impedance(params, fc))) - 90
    if delay:
        phase -= 360 * fc / (2 * number(params, "fref_hz"))
    return fc, 180 + phase


def phase_margins(params):
    """Phase margin in degrees for each band code, at the default pump current."""
    return [margin(params, kvco)[1] for kvco in band_table(params, "band_kvco_hz_per_v")]


def crossover_hz(params):
    return [margin(params, kvco)[0] for kvco in band_table(params, "band_kvco_hz_per_v")]


def reference_transfer(params, kvco, frequency):
    """Output timing over timing at the detector input (low-pass)."""
    gain = open_loop(params, kvco, frequency)
    return abs(gain / (1 + gain)) ** 2


def oscillator_transfer(params, kvco, frequency):
    """Output phase over the free-running oscillator's phase (high-pass)."""
    return abs(1 / (1 + open_loop(params, kvco, frequency))) ** 2


# spectra
def log_grid(start, stop, per_decade=POINTS_PER_DECADE):
    count = max(2, int(round(math.log10(stop / start) * per_decade)) + 1)
    return [start * (stop / start) ** (i / (count - 1)) for i in range(count)]


def integrate(frequency, density):
    """Integral of a one-sided density, taken as a power law between points."""
    if len(frequency) != len(density) or len(frequency) < 2:
        raise BudgetError("a spectrum needs matching frequency and density lists of two or more points")
    total = 0.0
    for i in range(1, len(frequency)):
        f0, f1, s0, s1 = frequency[i - 1], frequency[i], density[i - 1], density[i]
        if not f1 > f0 > 0 or s0 < 0 or s1 < 0 or not (math.isfinite(s0) and math.isfinite(s1)):
            raise BudgetError(f"bad spectrum point near {f1:.4g} Hz")
        if s0 > 0 and s1 > 0:
            slope = math.log(s1 / s0) / math.log(f1 / f0)
            if abs(slope + 1) < 1e-9:
                total += s0 * f0 * math.log(f1 / f0)
            else:
                total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
        else:
            total += (s0 + s1) / 2 * (f1 - f0)
    return total


def interpolate(frequency, density, at):
    """Log-log interpolation of a density, held flat beyond its ends."""
    if at <= frequency[0]:
        return density[0]
    if at >= frequency[-1]:
        return density[-1]
    for i in range(1, len(frequency)):
        if frequency[i] >= at:
            f0, f1, s0, s1 = frequency[i - 1], frequency[i], density[i - 1], density[i]
            if s0 <= 0 or s1 <= 0:
                return s0 + (s1 - s0) * (at - f0) / (f1 - f0)
            return s0 * (s1 / s0) ** (math.log(at / f0) / math.log(f1 / f0))
    raise BudgetError("frequency grid is not increasing")


def dbc(phase_density):
    """Single-sideband phase noise from the one-sided phase density in rad^2/Hz."""
    return 10 * math.log10(phase_density / 2) if phase_density > 0 else -math.inf


# edges and the impulse sensitivity function
def rising_crossings(time, signal):
    """Upward zero crossings, by a cubic through the four samples around each sign change."""
    if len(time) != len(signal) or len(time) < 4:
        raise BudgetError("a waveform needs matching time and value lists of four or more points")
    crossings = []
    for i in range(1, len(signal)):
        if signal[i - 1] < 0 <= signal[i]:
            if time[i] <= time[i - 1]:
                raise BudgetError(f"time does not increase at sample {i}")
            t = time[i - 1] - signal[i - 1] * (time[i] - time[i - 1]) / (signal[i] - signal[i - 1])
            if 2 <= i <= len(signal) - 2:
                points = list(zip(time[i - 2:i + 2], signal[i - 2:i + 2]))
                t = refine_root(points, t, time[i - 1], time[i])
            crossings.append(t)
    return crossings


def refine_root(points, guess, low, high):
    def value(t):
        total = 0.0
        for j, (tj, vj) in enumerate(points):
            term = vj
            for k, (tk, _) in enumerate(points):
                if k != j:
                    term *= (t - tk) / (tj - tk)
            total += term
        return total

    v_low, v_high = value(low), value(high)
    if v_low > 0 or v_high < 0:
        return guess
    for _ in range(40):
        middle = (low + high) / 2
        if value(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise BudgetError("singular least-squares fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(column + 1, size):
            factor = rows[r][column] / rows[column][column]
            for c in range(column, size + 1):
                rows[r][c] -= factor * rows[column][c]
    result = [0.0] * size
    for r in reversed(range(size)):
        result[r] = (rows[r][size] - sum(rows[r][c] * result[c] for c in range(r + 1, size))) / rows[r][r]
    return result


def least_squares(basis_rows, values):
    size = len(basis_rows[0])
    normal = [[sum(row[i] * row[j] for row in basis_rows) for j in range(size)] for i in range(size)]
    right = [sum(row[i] * value for row, value in zip(basis_rows, values)) for i in range(size)]
    return solve(normal, right)


def kick_response(crossings, kick, previous_kick, next_kick, period_guess):
    """Phase step in radians that one kick gives, and its phase in the cycle (radians from the rising crossing).

    Crossings from the settled stretch before the kick and after it share one quadratic trend, so the run's
    own slow drift drops out, and the step between the two stretches is the kick's delay.
    """
    before = [t for t in crossings if previous_kick + KICK_SKIP_CYCLES * period_guess < t < kick]
    after = [t for t in crossings if kick + KICK_SKIP_CYCLES * period_guess < t < next_kick]
    before = before[-KICK_BEFORE_CYCLES:]
    if len(before) < 4 or len(after) < 4:
        raise BudgetError(f"kick at {kick * 1e9:.3f} ns has too few settled cycles around it")
    period = (before[-1] - before[0]) / (len(before) - 1)
    first = crossings.index(before[0])
    last_before = crossings.index(before[-1])
    index = {t: crossings.index(t) - first for t in before + after}
    middle = (index[before[-1]] + index[after[0]]) / 2
    rows, values = [], []
    for t in before + after:
        k = index[t] - middle
        rows.append([1.0, k, k * k, 1.0 if t > kick else 0.0])
        values.append(t - crossings[first] - (index[t]) * period)
    step = least_squares(rows, values)[3]
    phase = 2 * math.pi * ((kick - crossings[last_before]) / period % 1.0)
    if kick - crossings[last_before] > 1.5 * period:
        raise BudgetError(f"kick at {kick * 1e9:.3f} ns falls in a cycle with no crossing")
    return phase, -2 * math.pi * step / period


def isf_from_kicks(crossings, kick_times, charge, period_guess):
    """Phase shift per unit charge at each kick's phase, in rad/C, from one kicked run."""
    if charge == 0:
        raise BudgetError("kick charge is zero")
    samples = []
    for j, kick in enumerate(kick_times):
        previous_kick = kick_times[j - 1] if j else kick - (KICK_BEFORE_CYCLES + KICK_SKIP_CYCLES + 1) * period_guess
        next_kick = kick_times[j + 1] if j + 1 < len(kick_times) else math.inf
        phase, shift = kick_response(crossings, kick, previous_kick, next_kick, period_guess)
        samples.append((phase, shift / charge))
    return samples


def fourier_fit(samples, harmonics=ISF_HARMONICS):
    """Coefficients [a0, a1, b1, a2, b2, ...] of a truncated Fourier series through (phase, value) samples."""
    if len(samples) < 2 * harmonics + 1:
        raise BudgetError(f"{len(samples)} samples cannot fit {harmonics} harmonics")
    rows = []
    for phase, _ in samples:
        row = [1.0]
        for n in range(1, harmonics + 1):
            row += [math.cos(n * phase), math.sin(n * phase)]
        rows.append(row)
    return least_squares(rows, [value for _, value in samples])


def fourier_value(coefficients, phase):
    total = coefficients[0]
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        total += coefficients[2 * n - 1] * math.cos(n * phase) + coefficients[2 * n] * math.sin(n * phase)
    return total


def oscillator_phase_density(isf, white, flicker, frequency):
    """One-sided phase density in rad^2/Hz of one noise source of the oscillator.

    isf: phase shift per charge (rad/C) at each bias point; white: the source's differential current density
    (A^2/Hz) at each bias point near the oscillation frequency; flicker: its signed flicker current amplitude
    (A/rtHz) at each bias point at the offset. After Hajimiri and Lee, "A general theory of phase noise in
    electrical oscillators": white noise enters through the mean square of the ISF weighted by the
    cyclostationary density, flicker noise through the mean of the ISF times the noise modulation.
    """
    count = len(isf)
    if not count or len(white) != count or len(flicker) != count:
        raise BudgetError("ISF and noise densities need one value at each bias point")
    if min(white) < 0:
        raise BudgetError("a noise density is negative")
    squared = sum(h * h * s for h, s in zip(isf, white)) / count
    upconverted = sum(h * a for h, a in zip(isf, flicker)) / count
    return (squared + upconverted ** 2) / (2 * math.pi * frequency) ** 2


def differential_amplitude(positive, negative, difference, reference_positive):
    """Signed amplitude of (ip - in)/2 for one source from the densities of ip, in and ip - in.

    A single source drives both nodes with real gains a and b, so ab = (Sp + Sn - Sd)/2 gives their relative
    sign; the node that carries more of the source over the cycle is taken as positive at every bias point.
    """
    product = (positive + negative - difference) / 2
    a, b = math.sqrt(max(positive, 0.0)), math.sqrt(max(negative, 0.0))
    if reference_positive:
        b = math.copysign(b, product)
    else:
        a = math.copysign(a, product)
    return (a - b) / 2


def edge_jitter(noise_volts, slews):
    """Timing noise of each edge stage from its output noise voltage over its own slew rate."""
    if len(noise_volts) != len(slews) or not slews:
        raise BudgetError("edge jitter needs one noise voltage and one slew rate for each stage")
    if min(noise_volts) < 0 or min(slews) <= 0:
        raise BudgetError("edge jitter needs non-negative noise voltages and positive slew rates")
    return [volts / slew for volts, slew in zip(noise_volts, slews)]


# ngspice raw files
def read_raw(path):
    """Vectors of an ASCII raw file with one plot, by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BudgetError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + i].split()[1] for i in range(variables)]
        values = [float(field) for line in lines[lines.index("Values:") + 1:] for field in line.split()]
    except (StopIteration, ValueError, IndexError):
        raise BudgetError(f"{path}: not an ASCII raw file") from None
    if len(values) != points * (variables + 1):
        raise BudgetError(f"{path}: {len(values)} numbers for {points} points of {variables} vectors")
    data = {name: [] for name in names}
    for p in range(points):
        row = values[p * (variables + 1):(p + 1) * (variables + 1)]
        if int(row[0]) != p:
            raise BudgetError(f"{path}: point {p} is out of order")
        for name, value in zip(names, row[1:]):
            data[name].append(value)
    return data


PART_SUFFIXES = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs",
                 "thermal", "flicker", "shot", "ig", "ibd", "ibs", "rb", "rc", "re", "ib", "ic"}


def device_densities(data):
    """Each noise generator's output density (V^2/Hz) by device name, checked against the total."""
    names = {name for name in data if name.startswith("onoise") and name != "onoise_spectrum"}

    def part(name):
        for separator in "._":
            head, _, tail = name.rpartition(separator)
            if tail in PART_SUFFIXES and head in names:
                return True
        return False

    devices = sorted(name for name in names if not part(name))
    if "onoise_spectrum" not in data or "frequency" not in data:
        raise BudgetError("noise table has no frequency or onoise_spectrum")
    for name in devices + ["onoise_spectrum"]:
        if not all(math.isfinite(v) for v in data[name]):
            raise BudgetError(f"noise of {name} is not a number at some frequency")
    result = {name: [v * v for v in data[name]] for name in devices}
    for i, total in enumerate(data["onoise_spectrum"]):
        summed = sum(values[i] for values in result.values())
        if abs(summed - total * total) > 0.02 * total * total + 1e-60:
            raise BudgetError(f"device noise does not add up to the total at {data['frequency'][i]:.3g} Hz")
    return result


def instance_of(device):
    """Top-level instance that holds a noise generator, from ngspice's vector name."""
    path = re.sub(r"^onoise(\.[a-z]\.|_[a-z]\.|_)", "", device)
    return path.split(".")[0]


def group_densities(densities, groups):
    """Per-group density lists; every device must belong to a known instance."""
    grouped = {}
    for device, values in densities.items():
        instance = instance_of(device)
        if instance not in groups:
            raise BudgetError(f"noise from {device} belongs to no known block")
        group = groups[instance]
        if group is None:
            continue
        grouped.setdefault(group, {})[device] = values
    return grouped


# netlist pieces
def subckt_body(text, name):
    found = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, flags=re.S | re.M | re.I)
    if not found:
        raise BudgetError(f"{TOP}: no subcircuit {name}")
    ports = found.group(1).split()
    lines = [line for line in joined_lines(found.group(2)) if line and not line.startswith("*")]
    return ports, lines


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_line(lines, name, nets, suffix=""):
    """One instance of the top level, with its nets renamed; unnamed nets get the suffix."""
    for line in lines:
        fields = line.split()
        if fields[0].lower() == name:
            renamed = [nets.get(net, net + suffix) for net in fields[1:-1]]
            return " ".join([fields[0] + suffix] + renamed + [fields[-1]])
    raise BudgetError(f"{TOP}: no instance {name}")


def oscillator_lines(top_text):
    """The oscillator level, flattened so that the tank nodes are reachable, and its tank node names."""
    _, lines = subckt_body(top_text, "pll_osc")
    body = []
    tank = None
    for line in lines:
        fields = line.split()
        nets = ["0" if net == "vss" else net for net in fields[1:-1]]
        body.append(" ".join([fields[0]] + nets + [fields[-1]]))
        if fields[-1] == "vco":
            tank = (nets[-2], nets[-1])
            vco_instance = fields[0].lower()
    if tank is None:
        raise BudgetError(f"{TOP}: pll_osc holds no vco")
    return body, tank, vco_instance


class Setup:
    """The corner, the locking band and vctrl, and the run folder of one budget."""

    def __init__(self, corner, params):
        self.corner = corner
        self.params = params
        self.fref = number(params, "fref_hz")
        self.n = int(number(params, "n_div"))
        self.target = self.n * self.fref
        bands = band_table(params, "band_f_hz")
        gains = band_table(params, "band_kvco_hz_per_v")
        self.code = min(range(BANDS), key=lambda c: (abs(bands[c] - self.target), c))
        hold = number(params, "vctrl_hold_v")
        self.vctrl = min(max(hold + (self.target - bands[self.code]) / gains[self.code], 0.4), 1.3)
        self.kvco_lock = gains[self.code]
        self.kvco_low = min(gains)
        self.period = 1 / self.target
        self.workdir = Path(corner.workdir)
        self.top = TOP.read_text()
        self.osc_body, self.tank, self.vco_instance = oscillator_lines(self.top)
        _, self.top_lines = subckt_body(self.top, "iglcgen")


def includes(setup):
    return setup.corner.includes(top=False)


def oscillator_frame(setup):
    """Supplies, band, bias block, vctrl held through the filter, and the oscillator's loads."""
    corner = setup.corner
    bits = [(setup.code >> bit) & 1 for bit in range(4)]
    drive = (f"xrdrive hold_src vcp 0 sky130_fd_pr__res_high_po W=1 L={DRIVE_SQUARES}")
    lines = [
        f"vvdd vdd 0 dc {corner.vdd} ac 1",
        f"vvreg vreg 0 dc {corner.vreg}",
        *(f"vband{i} band{i} 0 {bit * corner.vdd}" for i, bit in enumerate(bits)),
        instance_line(setup.top_lines, "xbias", {"vdd": "vdd", "vss": "0", "bias_en": "vdd", "ib_vco": "ib_bias"}),
        f"rsense ib_bias ib_vco {SENSE_OHM} noisy=0",
        "* vctrl held through the filter from a source behind a kit resistor",
        f"vhold hold_src 0 {setup.vctrl:.4f}",
        drive,
        instance_line(setup.top_lines, "xlpf", {"vss": "0", "vcp": "vcp", "vctrl": "vctrl"}),
        "* hold low as in lock, so the tail gate is filtered",
        "vosc_hold hold 0 0",
        *setup.osc_body,
        instance_line(setup.top_lines, "xshift_fb", {"vreg": "vreg", "vdd": "vdd", "vss": "0", "fb_reg": "fb_reg",
                                                      "fb_pfd": "fb_pfd"}),
        f"cload_p clk2g56_p 0 {LOAD_FF}f",
        f"cload_n clk2g56_n 0 {LOAD_FF}f",
        f"cload_1g28 clk1g28 0 {LOAD_FF}f",
        f"cload_fb fb_pfd 0 {LOAD_FF}f",
    ]
    return "\n".join(lines)


def kick_times(setup):
    start = SETTLE_CYCLES * setup.period
    spacing = (KICK_SPACING_CYCLES + KICK_STEP) * setup.period
    return [start + j * spacing for j in range(KICKS)]


def kick_source(setup, times):
    """Triangular current pulses into one tank node and out of the other."""
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for t in times:
        points += [f"{t - KICK_WIDTH / 2:.6e} 0", f"{t:.6e} {peak:.6e}", f"{t + KICK_WIDTH / 2:.6e} 0"]
    positive, negative = setup.tank
    return f"ikick {negative} {positive} pwl({' '.join(points)})"


def transient_deck(setup, times, table, extra_bias=0.0):
    """The kicked run, or with no kicks its unkicked start with an extra current drawn from ib_vco."""
    positive, negative = setup.tank
    if extra_bias:
        stop = times[0]
        stimulus = f"ibias_step ib_vco 0 dc {extra_bias:.4e}"
    else:
        stop = times[-1] + (KICK_SPACING_CYCLES + 1) * setup.period
        stimulus = kick_source(setup, times)
    record_from = (SETTLE_CYCLES - SENSITIVITY_CYCLES - 4) * setup.period
    step = setup.period / POINTS_PER_CYCLE
    nodes = " ".join(f"v({node})" for node in FB_STAGES)
    return f"""oscillator impulse sensitivity by charge kicks
{includes(setup)}
{oscillator_frame(setup)}
{stimulus}
.ic v({positive})={START_V + START_STEP_V / 2} v({negative})={START_V - START_STEP_V / 2}
.control
set num_threads=1
save v({positive}) v({negative}) i(vvreg) {nodes}
tran {step:.4e} {stop:.6e} {record_from:.6e} {step:.4e}
set wr_singlescale
set wr_vecnames
wrdata {table} v({positive}) v({negative}) i(vvreg) {nodes}
.endc
.end
"""


def frequency_before(crossings, end, cycles):
    """Mean frequency over the last cycles before a time."""
    window = [t for t in crossings if t < end][-(cycles + 1):]
    if len(window) < cycles + 1:
        raise BudgetError(f"fewer than {cycles} cycles before {end * 1e9:.2f} ns")
    return cycles / (window[-1] - window[0])


def read_columns(path, columns):
    """A wrdata table of the noise runs, with four rows or more."""
    try:
        data = read_table(path, columns)
    except MeasureError as error:
        raise BudgetError(str(error)) from None
    if len(data[columns[0]]) < 4:
        raise BudgetError(f"{path}: too few rows")
    return data


def slew_rates(time, signal, level):
    """Mean |dV/dt| at the level's crossings, both directions."""
    rates = []
    for i in range(1, len(signal)):
        if (signal[i - 1] - level) * (signal[i] - level) < 0:
            rates.append(abs(signal[i] - signal[i - 1]) / (time[i] - time[i - 1]))
    if len(rates) < 4:
        raise BudgetError("a divider node does not switch")
    return sum(rates) / len(rates)


def run_transient(setup):
    """The kicked run: ISF samples, one settled cycle's tank voltages, VREG current and divider slews."""
    times = kick_times(setup)
    table = "noise_isf.txt"
    decks = [setup.workdir / "noise_isf.sp", setup.workdir / "noise_bias_step.sp"]
    decks[0].write_text(transient_deck(setup, times, table))
    decks[1].write_text(transient_deck(setup, times, "noise_bias_step.txt", BIAS_STEP_A))
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(run_ngspice, decks))
    positive, negative = setup.tank
    columns = ["time", f"v({positive})", f"v({negative})", "i(vvreg)"] + [f"v({node})" for node in FB_STAGES]
    data = read_columns(setup.workdir / table, columns)
    time = data["time"]
    difference = [p - n for p, n in zip(data[f"v({positive})"], data[f"v({negative})"])]
    crossings = rising_crossings(time, difference)
    samples = isf_from_kicks(crossings, times, KICK_CHARGE, setup.period)

    # one settled cycle before the first kick gives the bias points
    settled = [t for t in crossings if t < times[0] - setup.period]
    if len(settled) < 3:
        raise BudgetError("no settled cycle before the first kick")
    start, period = settled[-2], settled[-1] - settled[-2]
    points = []
    for k in range(BIAS_POINTS):
        t = start + k * period / BIAS_POINTS
        i = next(i for i in range(len(time)) if time[i] >= t)
        fraction = (t - time[i - 1]) / (time[i] - time[i - 1])
        points.append(tuple(data[name][i - 1] + fraction * (data[name][i] - data[name][i - 1])
                            for name in (f"v({positive})", f"v({negative})")))
    before = [abs(v) for t, v in zip(time, difference) if start <= t < start + period]
    last = [abs(v) for t, v in zip(time, difference) if time[-1] - period <= t]
    if abs(max(last) / max(before) - 1) > SETTLED_AMPLITUDE:
        raise BudgetError(f"the tank's swing moves from {max(before):.3f} V before the kicks to {max(last):.3f} V "
                          "at the end, so the oscillator had not settled")
    window = [i for i, t in enumerate(time) if t >= times[0]]
    load = -sum(data["i(vvreg)"][i] for i in window) / len(window)
    slews = {}
    for node in FB_STAGES:
        level = (setup.corner.vdd if node == "fb_pfd" else setup.corner.vreg) / 2
        slews[node] = slew_rates(time, data[f"v({node})"], level)
    frequency = (len(settled) - 1) / (settled[-1] - settled[0])

    # same start, same drift: only the extra bias current differs before the first kick
    stepped = read_columns(setup.workdir / "noise_bias_step.txt", columns[:3])
    stepped_crossings = rising_crossings(stepped["time"], [p - n for p, n in zip(stepped[columns[1]],
                                                                                  stepped[columns[2]])])
    end = times[0] - setup.period
    sensitivity = (frequency_before(stepped_crossings, end, SENSITIVITY_CYCLES)
                   - frequency_before(crossings, end, SENSITIVITY_CYCLES)) / BIAS_STEP_A
    return samples, points, load, slews, frequency, sensitivity


def bias_point_deck(setup, points, raw_names):
    """The oscillator frozen at each bias point of its cycle, its tank nodes held through noiseless resistors."""
    positive, negative = setup.tank
    mean_p = sum(p for p, _ in points) / len(points)
    mean_n = sum(n for _, n in points) / len(points)
    outputs = [f"v({positive},force_p)", f"v({negative},force_n)", f"v({positive},{negative})"]
    control = ["set num_threads=1", "set filetype=ascii"]
    plot = 0
    names = iter(raw_names)
    for vp, vn in points:
        control += [f"alter vforce_p dc = {vp:.6f}", f"alter vforce_n dc = {vn:.6f}"]
        for output in outputs:
            plot += 1
            control += [f"noise {output} vvdd {NOISE_SWEEP} 1", f"setplot noise{2 * plot - 1}",
                        f"write {next(names)}"]
    control += [f"alter vforce_p dc = {mean_p:.6f}", f"alter vforce_n dc = {mean_n:.6f}"]
    gates = [f"{setup.vco_instance}.{gate}" for gate in VARACTOR_GATES]
    for output in (f"v({gates[0]})", f"v({gates[1]})", f"v({gates[0]},{gates[1]})", "v(ib_vco,ib_bias)"):
        plot += 1
        control += [f"noise {output} vvdd {BLOCK_SWEEP} 1", f"setplot noise{2 * plot - 1}",
                    f"write {next(names)}"]
    # edge stages: integrated output noise in a static logic state
    for node in FB_STAGES[1:]:
        plot += 1
        control += [f"noise v({node}) vvdd {NOISE_SWEEP} 1", f"setplot noise{2 * plot}",
                    "let total = onoise_total", f'echo "stage_{node} = $&total"']
    # the tail gate's response to a current at ib_vco: every bias path to the tank passes that node
    control += ["alter @vvdd[acmag] = 0", "alter @iib_ac[acmag] = 1", f"ac {BLOCK_SWEEP}",
                f"let gate_gain = mag(v({setup.vco_instance}.{TAIL_GATE}))", "set wr_singlescale",
                "set wr_vecnames", f"wrdata {BIAS_GATE_TABLE} gate_gain"]
    body = "\n".join(control)
    return f"""oscillator noise at the bias points of its cycle
{includes(setup)}
{oscillator_frame(setup)}
vforce_p force_p 0 dc {points[0][0]:.6f}
rforce_p {positive} force_p {FORCE_OHM} noisy=0
vforce_n force_n 0 dc {points[0][1]:.6f}
rforce_n {negative} force_n {FORCE_OHM} noisy=0
iib_ac ib_vco 0 dc 0 ac 0
{SOLVER}
.control
{body}
.endc
.end
"""


def run_noise_deck(deck):
    log = run_ngspice(deck)
    if "Using SPARSE" not in log or re.search(r"Using KLU", log):
        raise SimulationError(f"{deck}: .noise did not run on the default solver")
    return log


def oscillator_groups(setup):
    groups = {line.split()[0].lower(): "oscillator" for line in setup.osc_body}
    groups.update({"xshift_fb": "oscillator", "xbias": "bias", "xlpf": None, "xrdrive": None})
    return groups


def block_deck(setup, load_a, raw_names):
    """Regulator, pump and filter, each with its own supply, in one netlist."""
    corner, params = setup.corner, setup.params
    lines = setup.top_lines
    supply = {"vss": "0"}

    def block(suffix, names, nets):
        return [instance_line(lines, name, dict(supply, **nets), suffix) for name in names]

    regulator = block("_a", ["xbandgap", "xbias", "xldo"],
                      {"vdd": "vdd_a", "bias_en": "vdd_a", "ldo_en": "vdd_a", "vreg": "vreg_a"})
    pump = block("_b", ["xbandgap", "xbias", "xcp"],
                 {"vdd": "vdd_b", "bias_en": "vdd_b", "up": "up_b", "upb": "upb_b", "dn": "dn_b",
                  "dnb": "dnb_b", "icp0": "vdd_b", "icp1": "0", "hold": "0", "vcp": "vcp_b"})
    filter_ = block("_c", ["xlpf"], {"vcp": "vcp_c", "vctrl": "vctrl_c"})
    # the up switch is taken on alone. With the down switch on, a DC operating point leaves the replica
    # amplifier without its balance, a state that the short reset pulse never reaches.
    netlist = "\n".join([
        f"vvdd_a vdd_a 0 dc {corner.vdd} ac 1",
        *regulator,
        f"iload_a vreg_a 0 {load_a:.6e}",
        f"vvdd_b vdd_b 0 dc {corner.vdd}",
        f"vup_b up_b 0 {corner.vdd}",
        "vupb_b upb_b 0 0",
        "vdn_b dn_b 0 0",
        f"vdnb_b dnb_b 0 {corner.vdd}",
        *pump,
        f"vforce_b force_b 0 {setup.vctrl:.4f}",
        f"rforce_b vcp_b force_b {FORCE_OHM} noisy=0",
        *filter_,
        "* the varactors' measured control-node capacitance loads vctrl",
        f"cvaractor_c vctrl_c 0 {number(params, 'c3_f'):.4e}",
        f"vhold_c hold_c 0 {setup.vctrl:.4f}",
        "rhold_c vcp_c hold_c 1e12 noisy=0",
    ])
    control = f"""set num_threads=1
set filetype=ascii
op
let pump_up = i(vforce_b)
echo "pump_up_a = $&pump_up"
noise v(vreg_a) vvdd_a {BLOCK_SWEEP} 1
setplot noise1
write {raw_names[0]}
noise v(vcp_b,force_b) vvdd_a {BLOCK_SWEEP} 1
setplot noise3
write {raw_names[1]}
noise v(vctrl_c) vvdd_a {BLOCK_SWEEP} 1
setplot noise5
write {raw_names[2]}
"""
    return f"""regulator, pump and filter noise
{includes(setup)}
{netlist}
{SOLVER}
.control
{control}.endc
.end
"""


# densities on the budget's grid
def on_grid(frequency, density, grid):
    return [interpolate(frequency, density, f) for f in grid]


def flicker_part(table, device):
    for separator in "._":
        name = f"{device}{separator}1overf"
        if name in table:
            return table[name]
    return None


def oscillator_noise(setup, isf, point_tables, f_osc, grid):
    """Phase density of the free-running oscillator by source group, from the bias-point runs.

    point_tables holds, for each bias point, the noise tables of ip, in and ip - in.
    """
    groups = oscillator_groups(setup)
    frequency = point_tables[0][2]["frequency"]
    weights = Interpolation(frequency, grid)
    square = 1 / FORCE_OHM ** 2
    result = {}
    differences = [group_densities(device_densities(tables[2]), groups) for tables in point_tables]
    for group, devices in differences[0].items():
        total = [0.0] * len(grid)
        for device in devices:
            white = [interpolate(frequency, point[group][device], f_osc) * square / 4 for point in differences]
            parts = [[flicker_part(table, device) for table in tables] for tables in point_tables]
            if group == "bias" or any(part is None for three in parts for part in three):
                flicker = [[0.0] * len(isf) for _ in grid]
            else:
                spectra = [[weights.apply([v * v * square for v in part]) for part in three] for three in parts]
                reference_positive = sum(sum(s[0]) for s in spectra) >= sum(sum(s[1]) for s in spectra)
                flicker = [[differential_amplitude(s[0][i], s[1][i], s[2][i], reference_positive)
                            for s in spectra] for i in range(len(grid))]
            for i, f in enumerate(grid):
                total[i] += oscillator_phase_density(isf, white, flicker[i], f)
        result[group] = total
    return result


class Interpolation:
    """Log-log interpolation weights from one frequency list onto a grid, reused for many spectra."""

    def __init__(self, frequency, grid):
        self.steps = []
        for at in grid:
            if at <= frequency[0]:
                self.steps.append((0, 0, 0.0))
                continue
            if at >= frequency[-1]:
                last = len(frequency) - 1
                self.steps.append((last, last, 0.0))
                continue
            i = next(i for i in range(1, len(frequency)) if frequency[i] >= at)
            self.steps.append((i - 1, i, math.log(at / frequency[i - 1]) / math.log(frequency[i] / frequency[i - 1])))

    def apply(self, density):
        values = []
        for low, high, weight in self.steps:
            s0, s1 = density[low], density[high]
            if s0 > 0 and s1 > 0:
                values.append(s0 * (s1 / s0) ** weight)
            else:
                values.append(s0 + (s1 - s0) * weight)
        return values


def varactor_noise(setup, tables, grid):
    """Frequency noise from the varactor gates' common voltage, by source group."""
    groups = oscillator_groups(setup)
    positive, negative, difference = (group_densities(device_densities(table), groups) for table in tables)
    frequency = tables[0]["frequency"]
    result = {}
    for group, devices in positive.items():
        if group == "bias":
            continue
        total = [0.0] * len(grid)
        for device in devices:
            common = [max(0.0, (2 * p + 2 * n - d) / 4) for p, n, d in
                      zip(positive[group][device], negative[group][device], difference[group][device])]
            for i, f in enumerate(grid):
                total[i] += setup.kvco_lock ** 2 * interpolate(frequency, common, f) / f ** 2
        result[group] = total
    return result


def gate_response(table):
    """Tail gate response to a current at ib_vco, as a share of its low-frequency value."""
    gain = table["gate_gain"]
    if gain[0] <= 0:
        raise BudgetError("the tail gate does not respond to a current at ib_vco")
    return [value / gain[0] for value in gain]


def bias_noise(setup, table, sensitivity, gate, grid):
    """Phase density from the bias block's current into ib_vco through the oscillator's measured sensitivity.

    The sensitivity is a step response, so the tail gate's own filter (gate: frequency and share) shapes it.
    """
    grouped = group_densities(device_densities(table), oscillator_groups(setup))
    frequency = table["frequency"]
    total = [0.0] * len(grid)
    for values in grouped.get("bias", {}).values():
        for i, f in enumerate(grid):
            shape = interpolate(gate["frequency"], gate["share"], f)
            total[i] += (sensitivity * shape) ** 2 * interpolate(frequency, values, f) / SENSE_OHM ** 2 / f ** 2
    return {"bias": total}


def block_noise(table, groups, grid, scale, flicker_scale=None):
    """Per-group densities of one block on the grid; flicker may be scaled apart from the rest."""
    grouped = group_densities(device_densities(table), groups)
    frequency = table["frequency"]
    result = {}
    for group, devices in grouped.items():
        total = [0.0] * len(grid)
        for device, values in devices.items():
            part = flicker_part(table, device)
            flicker = [v * v for v in part] if part is not None and flicker_scale is not None else [0.0] * len(values)
            rest = [max(0.0, v - f) for v, f in zip(values, flicker)]
            for i, value in enumerate(on_grid(frequency, rest, grid)):
                total[i] += value * scale
            if flicker_scale is not None:
                for i, value in enumerate(on_grid(frequency, flicker, grid)):
                    total[i] += value * flicker_scale
        result[group] = total
    return result


def add_into(sums, parts, factor=lambda i: 1.0):
    for group, values in parts.items():
        target = sums.setdefault(group, [0.0] * len(values))
        for i, value in enumerate(values):
            target[i] += value * factor(i)


def closed_loop(setup, kvco, grid, oscillator_side, reference_side, filter_voltage):
    """Output timing density (s^2/Hz) by source at one oscillator gain."""
    omega_out = 2 * math.pi * setup.target
    high = [oscillator_transfer(setup.params, kvco, f) for f in grid]
    low = [reference_transfer(setup.params, kvco, f) for f in grid]
    output = {source: [0.0] * len(grid) for source in SOURCES}
    for source, values in oscillator_side.items():
        for i, value in enumerate(values):
            output[source][i] += value / omega_out ** 2 * high[i]
    for source, values in reference_side.items():
        for i, value in enumerate(values):
            output[source][i] += value * low[i]
    for i, f in enumerate(grid):
        output["filter"][i] += kvco ** 2 * filter_voltage[i] / f ** 2 / omega_out ** 2 * high[i]
    return output


def write_curves(path, grid, output, free_running, target, title):
    omega_out = 2 * math.pi * target
    names = ["frequency_hz", "total"] + list(SOURCES) + ["free_running_oscillator"]
    with open(path, "w") as handle:
        handle.write(f"# {title}\n")
        handle.write(" ".join(names) + "\n")
        for i, f in enumerate(grid):
            row = [sum(output[source][i] for source in SOURCES)] + [output[source][i] for source in SOURCES]
            values = [dbc(value * omega_out ** 2) for value in row] + [dbc(free_running[i])]
            handle.write(f"{f:.6e} " + " ".join(f"{value:.3f}" for value in values) + "\n")


def budget(corner, params):
    """Random jitter from 10 kHz to 40 MHz, its share by source, and the oscillator's phase noise at 1 MHz.

    An estimate from the schematic's device noise (.noise) and the oscillator's impulse sensitivity function,
    shaped by the loop at the locking band's gain and at the lowest gain over the codes.
    """
    setup = Setup(corner, params)
    grid = log_grid(*JITTER_BAND)

    samples, points, load, slews, f_osc, bias_sensitivity = run_transient(setup)
    coefficients = fourier_fit(samples)
    isf = [fourier_value(coefficients, 2 * math.pi * k / BIAS_POINTS) for k in range(BIAS_POINTS)]

    names = [f"noise_point{k}_{part}.raw" for k in range(BIAS_POINTS) for part in ("p", "n", "d")] + \
        ["noise_gate_p.raw", "noise_gate_n.raw", "noise_gate_pn.raw", "noise_bias_current.raw"]
    deck = setup.workdir / "noise_points.sp"
    deck.write_text(bias_point_deck(setup, points, names))
    found = figures(run_noise_deck(deck))
    stages = [f"stage_{node}" for node in FB_STAGES[1:]]
    missing = [name for name in stages if name not in found]
    if missing:
        raise SimulationError(f"{deck}: no {', '.join(missing)}")
    tables = [read_raw(setup.workdir / name) for name in names]
    points_tables = [tables[3 * k:3 * k + 3] for k in range(BIAS_POINTS)]

    oscillator_side = oscillator_noise(setup, isf, points_tables, f_osc, grid)
    add_into(oscillator_side, varactor_noise(setup, tables[3 * BIAS_POINTS:3 * BIAS_POINTS + 3], grid))
    gate_table = read_columns(setup.workdir / BIAS_GATE_TABLE, ["frequency", "gate_gain"])
    gate = {"frequency": gate_table["frequency"], "share": gate_response(gate_table)}
    add_into(oscillator_side, bias_noise(setup, tables[-1], bias_sensitivity, gate, grid))

    block_names = ["noise_regulator.raw", "noise_pump.raw", "noise_filter.raw"]
    deck = setup.workdir / "noise_blocks.sp"
    deck.write_text(block_deck(setup, load, block_names))
    found.update(figures(run_noise_deck(deck)))
    icp = number(params, "icp_a")
    if "pump_up_a" not in found:
        raise SimulationError(f"{deck}: no pump current")
    if not 0.5 * icp < found["pump_up_a"] < 2 * icp:
        raise BudgetError(f"the pump's up current is {found['pump_up_a'] * 1e6:.1f} uA in its noise deck, "
                          f"against {icp * 1e6:.1f} uA")
    regulator, pump, filter_ = (read_raw(setup.workdir / name) for name in block_names)

    pushing = number(params, "kvco_vreg_hz_per_v", positive=False)
    add_into(oscillator_side, block_noise(regulator, {"xbandgap_a": "regulator", "xldo_a": "regulator",
                                                      "xbias_a": "bias", "xbandgap_b": None, "xbias_b": None,
                                                      "xcp_b": None, "xlpf_c": None}, grid, pushing ** 2),
             lambda i: 1 / grid[i] ** 2)

    # the pump's noise flows only while its switches are on, for the reset delay of each reference cycle. White
    # noise is then scaled by that duty, flicker, which holds over many cycles, by its square. The down current
    # is taken to carry the up current's noise, and the two are added as if independent.
    duty = number(params, "reset_delay_s") * setup.fref
    timing = 2 / (FORCE_OHM * icp * setup.fref) ** 2
    reference_side = block_noise(pump, {"xbandgap_b": "pump_detector", "xcp_b": "pump_detector",
                                        "xbias_b": "bias", "xbandgap_a": None, "xbias_a": None, "xldo_a": None,
                                        "xlpf_c": None}, grid, duty * timing, duty ** 2 * timing)
    filter_parts = block_noise(filter_, {"xlpf_c": "filter", "xbandgap_a": None, "xbias_a": None,
                                         "xldo_a": None, "xbandgap_b": None, "xbias_b": None, "xcp_b": None},
                               grid, 1.0)
    filter_voltage = filter_parts.get("filter", [0.0] * len(grid))

    # edge stages: the self-biased tankbuf sits at its trip point in a DC operating point, where its noise is a
    # linear amplifier's and says nothing of its edges, so it is counted as a stage like the mean of the others
    jitters = edge_jitter([found[name] for name in stages], [slews[node] for node in FB_STAGES[1:]])
    stage_variance = sum(j * j for j in jitters) / len(jitters)
    fb_variance = sum(j * j for j in jitters) + stage_variance
    reference_variance = REFERENCE_SIDE_STAGES * stage_variance
    add_into(reference_side, {"dividers": [2 * fb_variance / setup.fref] * len(grid),
                              "pump_detector": [2 * reference_variance / setup.fref] * len(grid)})

    rows = {}
    for name, kvco in (("locking_band", setup.kvco_lock), ("lowest_gain", setup.kvco_low)):
        output = closed_loop(setup, kvco, grid, oscillator_side, reference_side, filter_voltage)
        shares = {source: math.sqrt(integrate(grid, output[source])) * 1e12 for source in SOURCES}
        rows[name] = (math.sqrt(sum(s * s for s in shares.values())), shares, output, kvco)
    worst = max(rows, key=lambda name: rows[name][0])
    total, shares, output, kvco = rows[worst]

    free_running = [sum(values[i] for values in oscillator_side.values()) for i in range(len(grid))]
    free_running_oscillator = [sum(values[i] for group, values in oscillator_side.items()
                                   if group in ("oscillator", "bias")) for i in range(len(grid))]
    title = (f"closed-loop phase noise at {corner.name}, band {setup.code}, {kvco / 1e6:.0f} MHz/V: "
             f"estimate from the schematic's device noise (noise budget in {setup.workdir.name})")
    write_curves(setup.workdir / "noise_curves.txt", grid, output, free_running, setup.target, title)

    at_1mhz = interpolate(grid, free_running_oscillator, 1e6)
    result = {
        "jitter_rms_ps": total,
        "jitter_locking_band_ps": rows["locking_band"][0],
        "jitter_lowest_gain_ps": rows["lowest_gain"][0],
        "phase_noise_1mhz_dbc": dbc(at_1mhz),
        "band": setup.code,
        "kvco_hz_per_v": kvco,
        "oscillator_hz": f_osc,
        "vreg_load_a": load,
        "isf_rms_rad_per_c": math.sqrt(sum(h * h for h in isf) / len(isf)),
        "bias_sensitivity_hz_per_ua": bias_sensitivity * 1e-6,
        "bias_noise_1mhz_pa_rthz": math.sqrt(interpolate(tables[-1]["frequency"],
                                                         [v * v for v in tables[-1]["onoise_spectrum"]], 1e6))
        / SENSE_OHM * 1e12,
        "fb_edge_jitter_ps": math.sqrt(fb_variance) * 1e12,
    }
    result.update({f"{source}_ps": shares[source] for source in SOURCES})
    return result


def parameters(corner, path):
    """The model's parameters from a file, or measured at the corner by the block benches."""
    if path:
        return read_params(path), f"parameters from {path}"
    import blocks
    try:
        return blocks.measure(corner), "parameters measured by the block benches"
    except blocks.FitError as error:
        raise BudgetError(f"block measurements: {error}") from None


def main(argv=None):
    corner, args = corner_from_arguments(
        "Noise budget and phase margin at one corner (an estimate from the schematic's device noise).", argv,
        lambda parser: parser.add_argument("--params", help="parameter file of the model ('name value' lines)"))
    try:
        params, origin = parameters(corner, args.params)
        print(f"noise budget at {corner.name} from {origin}")
        margins = phase_margins(params)
        crossings = crossover_hz(params)
        for code, (pm, fc) in enumerate(zip(margins, crossings)):
            print(f"pm_band{code}_deg = {pm:.2f}")
            print(f"crossover_band{code}_mhz = {fc / 1e6:.4f}")
        print(f"pm_min_deg = {min(margins):.2f}")
        result = budget(corner, params)
    except (BudgetError, SimulationError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("random jitter below is an estimate from the schematic's device noise and the oscillator's simulated "
          "sensitivities, not the jitter of a noiseless transient")
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
