"""Block measurements at one corner, fitted to the parameters of the real-number model."""
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import window_segments  # noqa: E402
from spice import SimulationError, figures, need, run_ngspice  # noqa: E402

N_DIV = 32
BANDS = 16
WORKERS = 2
VCTRL_BAND_V = 0.85

# oscillator sweeps: these codes are simulated, the rest follow the tank's capacitance law
SWEPT_CODES = (0, 5, 15)
PUSHING_CODE = 5
PUSHING_STEP_V = 0.05
# the sweep starts at once, from a preset filter, and is read from 80 ns on: the oscillator's frequency takes
# about 80 ns after a start to come within 0.02 % at ss.
SWEEP_FROM_V, SWEEP_TO_V = 0.74, 0.96
SWEEP_START_NS, SWEEP_STOP_NS = 80.0, 240.0
WINDOW_CYCLES = 32
# the loop bench's sweep for C3 alone keeps the slope but stops once six windows are in
CONTROL_SWEEP_NS = (80.0, 160.0)
# the loop bench's step, since trapezoidal integration slows the tank by (2 pi f h)^2 / 12
OSC_STEP_PS = 7.8

# detector and pump: fb skew of each reference cycle, settling cycles first. The pump works into a preset
# store of 180 pF, so its output stays at 0.85 V; C2 of the filter would throw it out of compliance within 1 ns.
PUMP_SKEWS_NS = (0.0, 0.0, 0.5, -0.5, 1.0, -1.0)
PUMP_STORE_UNITS = 100
HOLD_PRESET_V = 0.55
HOLD_TIMES_NS = (20.0, 120.0)

# filter impedance points
AC_LOW_HZ, AC_HIGH_HZ = 1e3, 10e6
AC_BIAS_OHM = 1e9

LDO_LOAD_OHM = 155.0
LDO_ENABLE_NS = 100.0
LDO_STOP_US = 10.0
SETTLED_SHARE = 0.99

TANK_SOURCE_OHM = 132
TANK_SWING_V = 0.5
# the first fb edge after 10 ns keeps its place in the tank cycle to 0.001 ps at tt
DIVIDER_SETTLE_NS = 10

# the sweep drives the filter through a resistor drawn as the filter's R, so its value at the corner is known
FILTER_R_WIDTH_UM, FILTER_R_LENGTH_UM = 1, 21.92

# diode stand-ins of the bias outputs' loads: instance and width in um
STAND_INS = {"ib_vco": ("xdvco", 20), "ib_ldo": ("xdldo", 8), "ib_cp": ("xdcp", 8)}


class FitError(Exception):
    pass


def code_bits(code, vdd):
    return [vdd if code >> bit & 1 else 0.0 for bit in range(4)]


def deck(corner, title, body):
    return f"{title}\n{corner.includes(top=False)}\n{body}\n.end\n"


def stand_in(output, supply):
    """Diode stand-in of the load on one bias output, its source on the supply named."""
    name, width = STAND_INS[output]
    return f"{name} {output} {output} {supply} {supply} sky130_fd_pr__pfet_01v8_lvt w={width} l=1 nf=1 m=1"


def bias_blocks(**loads):
    """Bandgap and bias on; each bias output named in loads, as output=supply, drives a diode stand-in."""
    lines = ["xbg vdd 0 en vbg bandgap", "xbias vdd 0 en ib_vco ib_ldo ib_cp bias"]
    lines += [stand_in(output, supply) for output, supply in loads.items()]
    return "\n".join(lines) + "\n"


def run_decks(decks, workdir):
    """Write each deck to a file in its own folder, since some write data files, and run them WORKERS at a time."""
    paths = []
    for name, text in decks.items():
        folder = Path(workdir) / name
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{name}.sp"
        path.write_text(text)
        paths.append(path)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        logs = list(pool.map(run_ngspice, paths))
    return dict(zip(decks, logs))


def read_columns(path, columns):
    """Rows of a wrdata file, each cut to its first `columns` numbers; a short or garbled row fails."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise FitError(f"{path}:{number}: not a number row") from None
        if len(values) < columns:
            raise FitError(f"{path}:{number}: {len(values)} columns, {columns} needed")
        rows.append(values[:columns])
    if not rows:
        raise FitError(f"{path}: no rows")
    return rows


# regulator and bias start-up
def ldo_deck(corner):
    return deck(corner, "regulator and bias start-up", f"""
vsup vdd 0 {corner.vdd}
ven en_drive 0 pwl(0 0 {LDO_ENABLE_NS}n 0 {LDO_ENABLE_NS + 0.1}n {corner.vdd})
ren en_drive en 1k
{bias_blocks()}xldo vdd 0 en vbg ib_ldo vreg ldo
{stand_in("ib_vco", "vreg")}
vmcp vdd cp_top 0
{stand_in("ib_cp", "cp_top")}
rload vreg 0 {LDO_LOAD_OHM}
.control
set num_threads=1
save v(vreg) i(vmcp)
tran 2n {LDO_STOP_US}u
meas tran vreg_final avg v(vreg) from={LDO_STOP_US - 1}u to={LDO_STOP_US}u
meas tran icp_final avg i(vmcp) from={LDO_STOP_US - 1}u to={LDO_STOP_US}u
let vreg_mark = {SETTLED_SHARE}*vreg_final
let icp_mark = {SETTLED_SHARE}*icp_final
meas tran t_vreg when v(vreg)=$&vreg_mark rise=1
meas tran t_bias when i(vmcp)=$&icp_mark cross=1
let ldo_start = t_vreg - {LDO_ENABLE_NS}n
let bias_start = t_bias - {LDO_ENABLE_NS}n
echo "vreg_v = $&vreg_final"
echo "ldo_start_s = $&ldo_start"
echo "bias_start_s = $&bias_start"
.endc
""")


# filter: impedance at vcp with vctrl open, and across R3 from vctrl
def lpf_deck(corner):
    return deck(corner, "loop filter impedances", f"""
vbias bias 0 {VCTRL_BAND_V}
iin_a 0 avcp dc 0 ac 1
rbias_a bias avcp {AC_BIAS_OHM}
xa 0 avcp avctrl lpf
iin_b 0 bvctrl dc 0 ac 1
rbias_b bias bvcp {AC_BIAS_OHM}
xb 0 bvcp bvctrl lpf
.control
set num_threads=1
ac dec 1 {AC_LOW_HZ} {AC_HIGH_HZ}
wrdata lpf_ac.txt v(avcp) v(bvctrl)-v(bvcp)
.endc
""")


def fit_filter(rows, bias_ohm=AC_BIAS_OHM, low_hz=AC_LOW_HZ, high_hz=AC_HIGH_HZ):
    """R, C1, C2 and R3 from the impedance at vcp (vctrl open) and across R3, both for 1 A.

    rows: frequency, re and im of v(vcp), frequency, re and im of v(vctrl) - v(vcp). The bias resistor at vcp
    is taken out. Below the zero the cell is C1 + C2; above it C2 in parallel with R in series with C1."""
    table = {round(row[0]): row for row in rows}
    try:
        low, high = table[round(low_hz)], table[round(high_hz)]
    except KeyError:
        raise FitError(f"no impedance at {low_hz:g} and {high_hz:g} Hz") from None
    r3 = low[4]
    admittance_low = 1 / complex(low[1], low[2]) - 1 / bias_ohm
    total = admittance_low.imag / (2 * math.pi * low_hz)
    omega = 2 * math.pi * high_hz
    admittance = 1 / complex(high[1], high[2]) - 1 / bias_ohm
    conductance, susceptance = admittance.real, admittance.imag
    if total <= 0 or conductance <= 0 or r3 <= 0:
        raise FitError(f"not a filter: C1 + C2 {total:g} F, G {conductance:g} S, R3 {r3:g} Ohm")

    # the series branch R - j X holds G = R / (R^2 + X^2); C1 follows from the total
    c2 = susceptance / omega
    for _ in range(20):
        c1 = total - c2
        if c1 <= 0:
            raise FitError(f"C2 {c2:g} F exceeds the total {total:g} F")
        reactance = 1 / (omega * c1)
        discriminant = 1 - 4 * (conductance * reactance) ** 2
        if discriminant < 0:
            raise FitError("no series resistance fits the impedance")
        r = (1 + math.sqrt(discriminant)) / (2 * conductance)
        c2 = (susceptance - reactance / (r * r + reactance * reactance)) / omega
    return dict(r_ohm=r, c1_f=total - c2, c2_f=c2, r3_ohm=r3)


# detector and pump
def pump_deck(corner, skews_ns=PUMP_SKEWS_NS):
    period = 1 / corner.fref
    edges = []
    for cycle, skew in enumerate(skews_ns):
        start = 2e-9 + cycle * period + skew * 1e-9
        edges.append((start, start + period / 2))
    fb_points = ["0 0"]
    for rise, fall in edges:
        fb_points += [f"{rise:.6e} 0", f"{rise + 50e-12:.6e} {corner.vreg}",
                      f"{fall:.6e} {corner.vreg}", f"{fall + 50e-12:.6e} 0"]
    stop = 2e-9 + len(skews_ns) * period
    windows = "\n".join(
        f"meas tran q_{cycle} integ i(vsense) from={2e-9 + (cycle - 0.25) * period:.6e} "
        f"to={2e-9 + (cycle + 0.75) * period:.6e}\necho \"q_{cycle} = $&q_{cycle}\""
        for cycle in range(len(skews_ns)))
    widest = max(range(len(skews_ns)), key=lambda cycle: skews_ns[cycle])
    return deck(corner, "detector and pump at vctrl 0.85 V", f"""
vdd vdd 0 {corner.vdd}
vvreg vreg 0 {corner.vreg}
ven en 0 {corner.vdd}
{bias_blocks(ib_vco="vreg", ib_ldo="vdd")}vicp0 icp0 0 {corner.vdd}
vicp1 icp1 0 0
vhold hold 0 0
vref ref_src 0 pulse(0 {corner.vreg} 2n 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})
rref ref_src ref_in 1k
vfb fb_src 0 pwl({" ".join(fb_points)})
rfb fb_src fb_in 1k
xshift_ref vreg vdd 0 ref_in ref_pfd lvlshift
xshift_fb vreg vdd 0 fb_in fb_pfd lvlshift
xbuf_ref vdd 0 ref_pfd ref_load clkbuf
xbuf_fb vdd 0 fb_pfd fb_load clkbuf
cref_load ref_load 0 150f
cfb_load fb_load 0 150f
xpfd vdd 0 ref_pfd fb_pfd up upb dn dnb pfd
xcp vdd 0 up upb dn dnb vbg ib_cp icp0 icp1 hold vcp_out cp
vsense vcp_out vcp 0
xstore vcp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m={PUMP_STORE_UNITS}
.ic v(vcp)={VCTRL_BAND_V}
.control
set num_threads=1
save i(vsense) v(dn)
tran 5p {stop:.6e} 0 10p
{windows}
meas tran dn_rise when v(dn)={corner.vdd / 2} rise=1 from={2e-9 + (widest - 0.25) * period:.6e}
meas tran dn_fall when v(dn)={corner.vdd / 2} fall=1 from={2e-9 + (widest - 0.25) * period:.6e}
let reset_delay = dn_fall - dn_rise
echo "reset_delay_s = $&reset_delay"
.endc
""")


def fit_pump(charges, skews_ns=PUMP_SKEWS_NS):
    """Up and down currents from the charge difference between two skews on each side."""
    by_skew = {}
    for skew, charge in zip(skews_ns, charges):
        by_skew.setdefault(skew, charge)
    late = sorted(skew for skew in by_skew if skew > 0)
    early = sorted(skew for skew in by_skew if skew < 0)
    if len(late) < 2 or len(early) < 2:
        raise FitError("the pump needs two skews on each side")
    up = (by_skew[late[-1]] - by_skew[late[0]]) / ((late[-1] - late[0]) * 1e-9)
    down = (by_skew[early[-1]] - by_skew[early[0]]) / ((early[-1] - early[0]) * 1e-9)
    if up <= 0 or down <= 0:
        raise FitError(f"pump currents up {up:g} A, down {down:g} A")
    mean = (up + down) / 2
    return dict(icp_a=mean, icp_mismatch=(up - down) / mean, icp_up_a=up, icp_down_a=down)


def hold_deck(corner):
    first, second = HOLD_TIMES_NS
    return deck(corner, "pump hold path", f"""
vdd vdd 0 {corner.vdd}
ven en 0 {corner.vdd}
{bias_blocks(ib_vco="vdd", ib_ldo="vdd")}vicp0 icp0 0 {corner.vdd}
vicp1 icp1 0 0
vhold hold 0 {corner.vdd}
vlow low 0 0
vhigh high 0 {corner.vdd}
xcp vdd 0 low high low high vbg ib_cp icp0 icp1 hold vcp_out cp
vsense vcp_out vcp 0
xlpf 0 vcp vctrl lpf
xvaractor vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
.ic v(vcp)={HOLD_PRESET_V} v(vctrl)={HOLD_PRESET_V} v(xlpf.zero)={HOLD_PRESET_V}
.control
set num_threads=1
save i(vsense) v(vcp)
tran 50p {second + 1}n
meas tran i_first find i(vsense) at={first}n
meas tran v_first find v(vcp) at={first}n
meas tran i_second find i(vsense) at={second}n
meas tran v_second find v(vcp) at={second}n
echo "i_first = $&i_first"
echo "v_first = $&v_first"
echo "i_second = $&i_second"
echo "v_second = $&v_second"
.endc
""")


def fit_hold(i_first, v_first, i_second, v_second):
    """Norton source of the hold path from two points of its current into vcp."""
    if i_first == i_second:
        raise FitError("hold path current did not change")
    resistance = (v_second - v_first) / (i_first - i_second)
    if resistance <= 0:
        raise FitError(f"hold path resistance {resistance:g} Ohm")
    return dict(hold_r_ohm=resistance, vctrl_hold_v=v_first + i_first * resistance)


# oscillator: vctrl swept through the filter, whose input is driven through a kit resistor
def osc_deck(corner, code, vreg, filter_fit, vreg_offset=0.0,
             sweep=(SWEEP_FROM_V, SWEEP_TO_V, SWEEP_START_NS, SWEEP_STOP_NS)):
    from_v, to_v, start_ns, stop_ns = sweep
    slope = (to_v - from_v) / ((stop_ns - start_ns) * 1e-9)
    start = from_v - slope * start_ns * 1e-9
    current = filter_fit["c1_f"] * slope
    node = start
    zero = start - filter_fit["r_ohm"] * current
    source = start + filter_fit["r_ohm"] * current
    stop = stop_ns * 1e-9
    bits = code_bits(code, corner.vdd)
    return deck(corner, f"oscillator sweep, code {code}", f"""
vdd vdd 0 {corner.vdd}
vvreg vreg 0 {vreg + vreg_offset}
ven en 0 {corner.vdd}
{bias_blocks(ib_cp="vdd", ib_ldo="vdd")}vsweep sweep 0 pwl(0 {source:.6f} {stop:.6e} {source + slope * stop:.6f})
xdrive sweep vcp 0 sky130_fd_pr__res_high_po w={FILTER_R_WIDTH_UM} l={FILTER_R_LENGTH_UM} m=1
xlpf 0 vcp vfilter lpf
vammeter vfilter vctrl 0
vb0 b0_src 0 {bits[0]}
vb1 b1_src 0 {bits[1]}
vb2 b2_src 0 {bits[2]}
vb3 b3_src 0 {bits[3]}
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k
* hold high: the model's bands stand in for the band search's counts
vhold hold 0 {corner.vdd}
xvco vreg 0 vctrl b0 b1 b2 b3 ib_vco hold tankp tankn vco
xoutbuf vreg 0 tankp tankn clkp clkn outbuf
cclkp clkp 0 150f
cclkn clkn 0 150f
xtankbuf vreg 0 tankp tankn clk_div tankbuf
xdiv2 vreg 0 clk_div clk_half div2
chalf clk_half 0 5f
.ic v(tankp)=0.9 v(tankn)=0.6 v(vcp)={node:.6f} v(vfilter)={node:.6f} v(vctrl)={node:.6f} v(xlpf.zero)={zero:.6f}
.control
set num_threads=1
save v(tankp) v(tankn) v(vctrl) i(vammeter)
tran {OSC_STEP_PS}p {stop:.6e} 0 {OSC_STEP_PS}p
wrdata osc_sweep.txt v(tankp)-v(tankn) v(vctrl) i(vammeter)
.endc
""")


def rising_crossings(times, values):
    """Times where values cross zero upwards, by linear interpolation."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if before < 0 <= after:
            t0, t1 = times[index - 1], times[index]
            found.append(t0 - before * (t1 - t0) / (after - before))
    return found


def mean_over(times, values, start, stop):
    """Trapezoidal mean of a sampled signal over start..stop."""
    area = span = 0.0
    for t0, t1, v0, v1 in window_segments(times, values, start, stop):
        area += (v0 + v1) / 2 * (t1 - t0)
        span += t1 - t0
    if span <= 0:
        raise FitError("empty window")
    return area / span


def sweep_windows(rows, start_s, cycles=WINDOW_CYCLES):
    """(vctrl, frequency, control current, start) of each window of whole tank cycles after start_s."""
    times = [row[0] for row in rows]
    tank = [row[1] for row in rows]
    vctrl = [row[3] for row in rows]
    current = [row[5] for row in rows]
    edges = [edge for edge in rising_crossings(times, tank) if edge >= start_s]
    windows = []
    for first in range(0, len(edges) - cycles, cycles):
        a, b = edges[first], edges[first + cycles]
        windows.append((mean_over(times, vctrl, a, b), cycles / (b - a), mean_over(times, current, a, b), a))
    if len(windows) < 4:
        raise FitError(f"{len(windows)} windows of {cycles} cycles; the oscillator did not run")
    return windows


def solve3(matrix, vector):
    """Cramer's rule for a 3 x 3 system."""
    def det(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    whole = det(matrix)
    if whole == 0:
        raise FitError("singular fit")
    result = []
    for column in range(3):
        replaced = [row[:column] + [vector[index]] + row[column + 1:] for index, row in enumerate(matrix)]
        result.append(det(replaced) / whole)
    return result


def quadratic_fit(points, centre):
    """Least-squares a + b x + c x^2 in x = v - centre; returns value and slope at the centre."""
    sums = [[0.0] * 3 for _ in range(3)]
    right = [0.0] * 3
    for v, y in points:
        x = v - centre
        powers = (1.0, x, x * x)
        for i in range(3):
            right[i] += powers[i] * y
            for j in range(3):
                sums[i][j] += powers[i] * powers[j]
    a, b, _ = solve3(sums, right)
    return a, b


def fit_sweep(windows, centre=VCTRL_BAND_V):
    """Frequency and gain at the centre, and the control-node capacitance, from one sweep."""
    voltages = [window[0] for window in windows]
    if not min(voltages) < centre < max(voltages):
        raise FitError(f"sweep {min(voltages):.3f} to {max(voltages):.3f} V misses {centre} V")
    frequency, gain = quadratic_fit([(window[0], window[1]) for window in windows], centre)
    first, last = windows[0], windows[-1]
    slope = (last[0] - first[0]) / (last[3] - first[3])
    current = sum(window[2] for window in windows) / len(windows)
    if slope <= 0:
        raise FitError("vctrl did not rise during the sweep")
    return dict(f_hz=frequency, kvco_hz_per_v=gain, c3_f=current / slope)


def band_law(swept):
    """Every band from a few. The frequency follows the tank's capacitance law, 1/f^2 linear in the code, since
    the bank adds equal units; the gain follows a power of the frequency between neighbouring swept codes, as
    a varactor's share of the tank does. swept: {code: (f_hz, kvco_hz_per_v)}, with the first and last code
    among them."""
    codes = sorted(swept)
    if len(codes) < 3 or codes[0] != 0 or codes[-1] != BANDS - 1:
        raise FitError(f"the band law needs three codes or more, 0 and {BANDS - 1} among them")
    ys = [1 / swept[code][0] ** 2 for code in codes]
    mean_x, mean_y = sum(codes) / len(codes), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in codes)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(codes, ys)) / spread
    offset = mean_y - slope * mean_x
    if slope <= 0:
        raise FitError("the bank does not lower the frequency with the code")
    frequencies = [1 / math.sqrt(offset + slope * code) for code in range(BANDS)]
    gains = []
    for code in range(BANDS):
        upper = next(index for index, swept_code in enumerate(codes) if swept_code >= code)
        if codes[upper] == code:
            gains.append(swept[code][1])
            continue
        low, high = codes[upper - 1], codes[upper]
        share = math.log(frequencies[code] / swept[low][0]) / math.log(swept[high][0] / swept[low][0])
        gains.append(swept[low][1] * (swept[high][1] / swept[low][1]) ** share)
    residual = max(abs(frequencies[code] / swept[code][0] - 1) for code in codes)
    return dict(band_f_hz=frequencies, band_kvco_hz_per_v=gains, law_residual=residual)


# dividers: tank to fb at the detector
def divider_deck(corner):
    frequency = N_DIV * corner.fref
    stop = DIVIDER_SETTLE_NS * 1e-9 + 1.2 / corner.fref
    return deck(corner, "dividers from the tank to the detector", f"""
vsupply vreg 0 {corner.vreg}
vdd vdd 0 {corner.vdd}
vtank_p tank_p 0 sin(0.75 {TANK_SWING_V} {frequency:.6e} 0 0 0)
vtank_n tank_n 0 sin(0.75 {TANK_SWING_V} {frequency:.6e} 0 0 180)
rtank_p tank_p inp {TANK_SOURCE_OHM}
rtank_n tank_n inn {TANK_SOURCE_OHM}
xtankbuf vreg 0 inp inn clk tankbuf
xdiv2_first vreg 0 clk half div2
xdiv2_second vreg 0 half quarter div2
xdiv8 vreg 0 quarter half fb_reg div8
xclkbuf vreg 0 half clk1g28 clkbuf
cclk1g28 clk1g28 0 150f
xshift_fb vreg vdd 0 fb_reg fb_pfd lvlshift
xbuf_fb vdd 0 fb_pfd fb_load clkbuf
cfb_load fb_load 0 150f
vlow low 0 0
xpfd vdd 0 low fb_pfd up upb dn dnb pfd
.control
set num_threads=1
save v(fb_pfd)
let step = 1/(50*{frequency:.6e})
tran $&step {stop:.6e} 0 $&step
meas tran fb_edge when v(fb_pfd)={corner.vdd / 2} rise=1 from={DIVIDER_SETTLE_NS}n
echo "fb_edge_s = $&fb_edge"
.endc
""")


def divider_delay(fb_edge_s, tank_hz):
    """Delay of the fb edge after the last rising zero crossing of the tank (sine from phase 0 at t = 0)."""
    period = 1 / tank_hz
    return fb_edge_s - math.floor(fb_edge_s / period) * period


def measure(corner, checks=None):
    """Every model parameter at the corner. checks, a dict if given, receives the fit's own figures."""
    workdir = Path(corner.workdir) / "blocks"
    workdir.mkdir(parents=True, exist_ok=True)
    params = dict(fref_hz=corner.fref, n_div=N_DIV)

    first = run_decks(dict(ldo=ldo_deck(corner), lpf=lpf_deck(corner)), workdir)
    params.update(zip(("vreg_v", "ldo_start_s", "bias_start_s"),
                      need(figures(first["ldo"]), ("vreg_v", "ldo_start_s", "bias_start_s"), "ldo deck")))
    filter_fit = fit_filter(read_columns(workdir / "lpf" / "lpf_ac.txt", 6))
    params.update(filter_fit)

    decks = dict(pump=pump_deck(corner), hold=hold_deck(corner), divider=divider_deck(corner))
    for code in SWEPT_CODES:
        decks[f"osc_code{code}"] = osc_deck(corner, code, params["vreg_v"], filter_fit)
    decks["osc_pushing"] = osc_deck(corner, PUSHING_CODE, params["vreg_v"], filter_fit, PUSHING_STEP_V)
    logs = run_decks(decks, workdir)

    found = figures(logs["pump"])
    charges = need(found, [f"q_{cycle}" for cycle in range(len(PUMP_SKEWS_NS))], "pump deck")
    params.update({key: value for key, value in fit_pump(charges).items() if key in ("icp_a", "icp_mismatch")})
    params["reset_delay_s"], = need(found, ["reset_delay_s"], "pump deck")
    params.update(fit_hold(*need(figures(logs["hold"]), ["i_first", "v_first", "i_second", "v_second"],
                                 "hold deck")))
    fb_edge, = need(figures(logs["divider"]), ["fb_edge_s"], "divider deck")
    params["div_delay_s"] = divider_delay(fb_edge, N_DIV * corner.fref)

    swept = {}
    capacitances = []
    for code in SWEPT_CODES:
        rows = read_columns(workdir / f"osc_code{code}" / "osc_sweep.txt", 6)
        fit = fit_sweep(sweep_windows(rows, SWEEP_START_NS * 1e-9))
        swept[code] = (fit["f_hz"], fit["kvco_hz_per_v"])
        capacitances.append(fit["c3_f"])
    law = band_law(swept)
    params["band_f_hz"] = law["band_f_hz"]
    params["band_kvco_hz_per_v"] = law["band_kvco_hz_per_v"]
    params["c3_f"] = sum(capacitances) / len(capacitances)
    pushed = fit_sweep(sweep_windows(read_columns(workdir / "osc_pushing" / "osc_sweep.txt", 6),
                                     SWEEP_START_NS * 1e-9))
    params["kvco_vreg_hz_per_v"] = (pushed["f_hz"] - swept[PUSHING_CODE][0]) / PUSHING_STEP_V

    # model compliance of the pump output, not measured
    params["pump_low_v"], params["pump_high_v"] = 0.25, 1.40

    # window comparators on vctrl, design values until their circuit is measured
    params.update(window_low_v=0.50, window_high_v=1.20, window_hysteresis_v=0.015, window_delay_s=20e-9)

    if checks is not None:
        checks.update(swept=swept, c3_by_code=dict(zip(SWEPT_CODES, capacitances)),
                      law_residual=law["law_residual"], pushed_f_hz=pushed["f_hz"])
    return params


def measure_pump_filter(corner):
    """Pump current, its mismatch, the reset delay and the filter, the parameters of the loop bench's step
    response that the loop bench does not count itself."""
    workdir = Path(corner.workdir) / "blocks"
    workdir.mkdir(parents=True, exist_ok=True)
    logs = run_decks(dict(lpf=lpf_deck(corner), pump=pump_deck(corner)), workdir)
    params = fit_filter(read_columns(workdir / "lpf" / "lpf_ac.txt", 6))
    found = figures(logs["pump"])
    charges = need(found, [f"q_{cycle}" for cycle in range(len(PUMP_SKEWS_NS))], "pump deck")
    params.update({key: value for key, value in fit_pump(charges).items() if key in ("icp_a", "icp_mismatch")})
    params["reset_delay_s"], = need(found, ["reset_delay_s"], "pump deck")
    return params


def measure_control_capacitance(corner, code, vctrl, vreg, filter_fit):
    """Control-node capacitance of one band, from a short sweep through the filter centred on vctrl."""
    workdir = Path(corner.workdir) / "blocks"
    half = (SWEEP_TO_V - SWEEP_FROM_V) / 2 * (CONTROL_SWEEP_NS[1] - CONTROL_SWEEP_NS[0]) / (SWEEP_STOP_NS - SWEEP_START_NS)
    sweep = (vctrl - half, vctrl + half, *CONTROL_SWEEP_NS)
    name = f"osc_c3_code{code}"
    run_decks({name: osc_deck(corner, code, vreg, filter_fit, sweep=sweep)}, workdir)
    rows = read_columns(workdir / name / "osc_sweep.txt", 6)
    return fit_sweep(sweep_windows(rows, CONTROL_SWEEP_NS[0] * 1e-9), centre=vctrl)["c3_f"]


def main(argv=None):
    from spice import corner_from_arguments
    corner, _ = corner_from_arguments("block measurements for the model", argv)
    checks = {}
    try:
        params = measure(corner, checks)
    except (SimulationError, FitError) as failure:
        print(f"blocks: {failure}", file=sys.stderr)
        return 1
    for name, value in params.items():
        if isinstance(value, list):
            for code, entry in enumerate(value):
                print(f"{name}_{code} = {entry:.6e}")
        else:
            print(f"{name} = {value:.6e}")
    print(checks)
    return 0


if __name__ == "__main__":
    sys.exit(main())
