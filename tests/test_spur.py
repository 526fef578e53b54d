import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spur  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FREF = 81.8e6
PERIOD = 1 / FREF


def samples(function, cycles=8, step=4e-12, jitter=True):
    """Non-uniform time steps, as a transient writes them."""
    time, t = [], 0.0
    number = 0
    while t <= cycles * PERIOD:
        time.append(t)
        number += 1
        t += step * (1.0 + (0.6 if jitter and number % 3 == 0 else 0.0))
    return time, [function(t) for t in time]


def test_sine_of_known_amplitude():
    time, values = samples(lambda t: 0.9 + 2e-3 * math.sin(2 * math.pi * FREF * t + 0.7))
    amplitude = spur.fourier_amplitude(time, values, FREF, 1.5 * PERIOD, 5)
    assert amplitude == pytest.approx(2e-3, rel=1e-3)


def test_harmonics_are_told_apart():
    def ripple(t):
        return 1e-3 * math.cos(2 * math.pi * FREF * t) + 0.25e-3 * math.sin(4 * math.pi * FREF * t)
    time, values = samples(ripple)
    assert spur.fourier_amplitude(time, values, FREF, PERIOD, 5) == pytest.approx(1e-3, rel=2e-3)
    assert spur.fourier_amplitude(time, values, 2 * FREF, PERIOD, 10) == pytest.approx(0.25e-3, rel=2e-3)


def test_drift_of_the_control_voltage_is_not_read_as_ripple():
    drift = 50e-6 / PERIOD
    time, values = samples(lambda t: 0.85 + drift * t + 1e-4 * math.sin(2 * math.pi * FREF * t))
    assert spur.fourier_amplitude(time, values, FREF, PERIOD, 5) == pytest.approx(1e-4, rel=1e-2)


def test_tank_frequency_on_the_control_node_stays_out_of_the_sum():
    def node(t):
        return 0.85 + 0.07 * math.sin(2 * math.pi * 5.2e9 * t) + 1e-3 * math.sin(2 * math.pi * FREF * t)
    time, values = samples(node, step=1e-12, jitter=False)
    assert spur.fourier_amplitude(time, values, FREF, PERIOD, 5) == pytest.approx(1e-3, rel=0.05)


def test_narrow_band_fm_sideband():
    # 100 MHz/V and 1 mV at 80 MHz: a modulation index of 1.25e-3, each sideband -64.1 dBc
    assert spur.spur_dbc(100e6, 1e-3, 80e6) == pytest.approx(20 * math.log10(1.25e-3 / 2), abs=1e-9)
    assert spur.spur_dbc(100e6, 1e-3, 80e6) == pytest.approx(-64.08, abs=0.01)


def test_twice_the_ripple_is_six_db_more_and_the_second_harmonic_six_db_less():
    base = spur.spur_dbc(150e6, 2e-3, FREF)
    assert spur.spur_dbc(150e6, 4e-3, FREF) - base == pytest.approx(6.0206, abs=1e-3)
    assert spur.spur_dbc(150e6, 2e-3, 2 * FREF) - base == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("gain, amplitude, offset", [(0, 1e-3, FREF), (-100e6, 1e-3, FREF),
                                                     (100e6, 0.0, FREF), (100e6, 1e-3, 0.0)])
def test_spur_of_nonsense_fails(gain, amplitude, offset):
    with pytest.raises(MeasureError):
        spur.spur_dbc(gain, amplitude, offset)


def test_window_beyond_the_data_fails():
    time, values = samples(lambda t: math.sin(2 * math.pi * FREF * t), cycles=4)
    with pytest.raises(MeasureError):
        spur.fourier_amplitude(time, values, FREF, PERIOD, 5)


def test_time_that_goes_back_fails():
    time, values = samples(lambda t: math.sin(2 * math.pi * FREF * t))
    time[100], time[101] = time[101], time[100]
    with pytest.raises(MeasureError):
        spur.fourier_amplitude(time, values, FREF, PERIOD, 5)


def test_garbled_values_fail():
    time, values = samples(lambda t: math.sin(2 * math.pi * FREF * t))
    values[500] = float("nan")
    with pytest.raises(MeasureError):
        spur.fourier_amplitude(time, values, FREF, PERIOD, 5)
    with pytest.raises(MeasureError):
        spur.fourier_amplitude(time, values[:-1], FREF, PERIOD, 5)


def test_too_few_samples_or_part_cycles_fail():
    time, values = samples(lambda t: math.sin(2 * math.pi * FREF * t), step=2e-9)
    with pytest.raises(MeasureError):
        spur.fourier_amplitude(time, values, FREF, PERIOD, 5)
    time, values = samples(lambda t: math.sin(2 * math.pi * FREF * t))
    with pytest.raises(MeasureError):
        spur.fourier_amplitude(time, values, FREF, PERIOD, 2.5)


def test_garbled_ripple_table_fails():
    with pytest.raises(MeasureError):
        spur.measure.read_table(CASES / "spur_table_garbled.txt", ["time", "v(vctrl)"])


def test_search_keeps_the_nearer_band():
    table = {code: 2.80e9 * (1 - 0.012) ** code for code in range(16)}
    for target in (2.502e9, 2.56e9, 2.618e9):
        code, _ = spur.search_band(table.__getitem__, target)
        assert code == min(table, key=lambda c: abs(table[c] - target))
