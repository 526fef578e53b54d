import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_run  # noqa: E402
from model_run import ModelError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def test_parameter_file_round_trip(tmp_path):
    params = model_run.design_parameters(81.8e6)
    params["icp_mismatch"] = -0.0123456789
    path = tmp_path / "params.txt"
    model_run.write_params(params, path)
    back = model_run.read_params(path)
    assert back == {name: (value if isinstance(value, list) else float(value)) for name, value in params.items()}
    assert "band_f_hz_15 " in path.read_text()


def test_short_band_table_fails(tmp_path):
    params = model_run.design_parameters(80e6)
    params["band_kvco_hz_per_v"] = params["band_kvco_hz_per_v"][:15]
    with pytest.raises(ModelError):
        model_run.write_params(params, tmp_path / "params.txt")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("r_ohm 7500\nc1_f\n")
    with pytest.raises(ModelError):
        model_run.read_params(path)


def test_compile_error_fails(tmp_path):
    with pytest.raises(ModelError, match="compile"):
        model_run.run_model(CASES / "broken_tb.sv", model_run.design_parameters(80e6), tmp_path)


def test_missing_result_line_fails(tmp_path):
    with pytest.raises(ModelError, match="no result"):
        model_run.run_model(CASES / "silent_tb.sv", model_run.design_parameters(80e6), tmp_path)


def test_runtime_error_fails(tmp_path):
    with pytest.raises(ModelError, match="failed check"):
        model_run.run_model(CASES / "error_tb.sv", model_run.design_parameters(80e6), tmp_path)


def test_fatal_fails(tmp_path):
    with pytest.raises(ModelError, match="stopped run|exit"):
        model_run.run_model(CASES / "fatal_tb.sv", model_run.design_parameters(80e6), tmp_path)


def test_missing_parameter_fails(tmp_path):
    params = model_run.design_parameters(80e6)
    del params["c3_f"]
    with pytest.raises(ModelError):
        model_run.run_model(CASES / "lpf_packet_tb.sv", params, tmp_path,
                            ["+icp=4e-4", "+vctrl0=0.85", "+width=1e-9"])


# closed form of the filter: x' = A x + b u, by the exponential of the augmented matrix [[A, b], [0, 0]]
def multiply(a, b):
    return [[sum(a[i][k] * b[k][j] for k in range(len(b))) for j in range(len(b[0]))] for i in range(len(a))]


def exponential(matrix, time):
    size = len(matrix)
    norm = max(sum(abs(value) for value in row) for row in matrix) * time
    squarings = max(0, math.ceil(math.log2(norm)) + 1) if norm > 0 else 0
    scaled = [[value * time / 2 ** squarings for value in row] for row in matrix]
    result = [[float(i == j) for j in range(size)] for i in range(size)]
    term = [row[:] for row in result]
    for order in range(1, 30):
        term = [[value / order for value in row] for row in multiply(term, scaled)]
        result = [[result[i][j] + term[i][j] for j in range(size)] for i in range(size)]
    for _ in range(squarings):
        result = multiply(result, result)
    return result


def filter_after(params, state, current, time):
    r, c1, c2, r3, c3 = (params[name] for name in ("r_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"))
    a = [[-1 / (r * c1), 1 / (r * c1), 0, 0],
         [1 / (r * c2), -(1 / r + 1 / r3) / c2, 1 / (r3 * c2), current / c2],
         [0, 1 / (r3 * c3), -1 / (r3 * c3), 0],
         [0, 0, 0, 0]]
    step = exponential(a, time)
    vector = list(state) + [1.0]
    return [sum(step[i][j] * vector[j] for j in range(4)) for i in range(3)]


def packet(params, workdir, icp, width, start):
    text = model_run.run_model(CASES / "lpf_packet_tb.sv", params, workdir,
                               [f"+icp={icp}", f"+vctrl0={start}", f"+width={width}"])
    return [tuple(float(field) for field in line.split()[1:]) for line in text.splitlines()
            if line.startswith("sample ")]


def test_filter_charge_packet_against_closed_form(tmp_path):
    params = model_run.design_parameters(80e6)
    # the pump's compliance is not part of the linear filter, and the window spans several R x C1 of 100 pF
    params.update(pump_high_v=5.0, c1_f=100e-12)
    icp, width, start = 400e-6, 1e-9, 0.85
    samples = packet(params, tmp_path, icp, width, start)
    assert len(samples) == 401

    pulse_end = filter_after(params, [start] * 3, icp, width)
    worst = peak = 0.0
    for time, vctrl, vcp in samples:
        if time <= width:
            expected = filter_after(params, [start] * 3, icp, time)
        else:
            expected = filter_after(params, pulse_end, 0.0, time - width)
        peak = max(peak, abs(expected[2] - start))
        worst = max(worst, abs(vctrl - expected[2]), abs(vcp - expected[1]))
    assert peak > 0.01
    assert worst < 1e-4 * peak

    # charge conservation: every capacitor ends at the packet over their sum
    settled = start + icp * width / (params["c1_f"] + params["c2_f"] + params["c3_f"])
    assert samples[-1][1] == pytest.approx(settled, abs=0.02 * (settled - start))


def test_pump_compliance_holds_vcp(tmp_path):
    params = model_run.design_parameters(80e6)
    samples = packet(params, tmp_path, 400e-6, 1e-9, 0.85)
    highest = max(vcp for _, _, vcp in samples)
    assert params["pump_high_v"] - 0.05 < highest < params["pump_high_v"] + 0.01
    free = packet(dict(params, pump_high_v=5.0), tmp_path / "free", 400e-6, 1e-9, 0.85)
    assert max(vcp for _, _, vcp in free) > highest + 0.1


def test_step_response_returns_one_error_a_cycle(tmp_path):
    params = model_run.design_parameters(80e6)
    steps = model_run.step_response(params, tmp_path, 8, 0.92, 0.3e-9, 0.0, 60)
    assert len(steps) == 60
    assert steps[0][0] == 0.0 and steps[1][0] == pytest.approx(12.5e-9)
    assert steps[0][1] == pytest.approx(0.3e-9, abs=2e-12)
    # a late fb edge is pulled in, so the error falls before it overshoots
    assert steps[5][1] < 0.8 * steps[0][1]
    assert min(error for _, error in steps) < 0


def test_lock_from_reset_with_design_values(tmp_path):
    result = model_run.lock_run(model_run.design_parameters(80e6), tmp_path, 80e6)
    assert result["cal_fail"] == 0
    assert result["band"] == 8
    assert 10e-6 < result["lock_time_s"] < 50e-6


@pytest.mark.parametrize("c3", [0.7e-12, 1.1e-12])
def test_design_margin_holds_over_the_control_node_capacitance(c3):
    import noise
    params = dict(model_run.design_parameters(80e6), c3_f=c3)
    for gain in (45e6, 100e6, 220e6):
        assert noise.margin(params, gain)[1] >= 63


# oscillator drift
def drift_frequencies(params, workdir, band, rate):
    text = model_run.run_model(CASES / "vco_drift_tb.sv", params, workdir, [f"+band={band}", f"+rate={rate}"])
    times = [float(value) for value in re.findall(r"^edge (\S+)$", text, re.M)]
    windows = [[time for time in times if time < 0.5e-6], [time for time in times if time > 0.5e-6]]
    if min(len(window) for window in windows) < 10:
        raise ModelError(f"drift run: {[len(window) for window in windows]} edges in its windows")
    return [((window[0] + window[-1]) / 2, (len(window) - 1) / (window[-1] - window[0])) for window in windows]


@pytest.mark.parametrize("rate", [2000.0, -2000.0])
def test_drift_ramps_the_band_frequency_at_its_rate(tmp_path, rate):
    params = model_run.design_parameters(80e6)
    band_f, gain = params["band_f_hz"][8], params["band_kvco_hz_per_v"][8]
    for time, frequency in drift_frequencies(params, tmp_path, 8, rate):
        expected = band_f * (1 + rate * (time - 10e-9)) - 0.85 * gain
        assert frequency == pytest.approx(expected, rel=2e-6)
    (first_time, first), (second_time, second) = drift_frequencies(params, tmp_path / "again", 8, rate)
    assert (second - first) / (second_time - first_time) == pytest.approx(band_f * rate, rel=1e-3)


def test_drift_run_without_its_rate_fails(tmp_path):
    with pytest.raises(ModelError):
        model_run.run_model(CASES / "vco_drift_tb.sv", model_run.design_parameters(80e6), tmp_path, ["+band=8"])
