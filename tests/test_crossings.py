import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import crossings  # noqa: E402
from corner import CORNERS, CROSSINGS  # noqa: E402
from crossings import CrossingError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "crossings"


# known logs
def test_bandgap_log_gives_its_figures():
    run = crossings.read_run("bandgap", CASES / "bandgap.log")
    assert run["failed"] is None
    found = run["figures"]
    assert found["vbg_27c"] == 0.74901
    assert found["vbg_1v71"] == 0.748779
    assert found["vbg_1v89"] == 0.749198
    assert found["vbg_m40c"] == pytest.approx(0.7425201)
    assert found["vbg_125c"] == pytest.approx(0.7455997)
    assert found["startup_us"] == 11.8063
    assert "temp" not in found and "tnom" not in found


def test_bandgap_log_reports_what_the_deck_echoes():
    deck = (crossings.DECKS / "bandgap.sp").read_text()
    run = crossings.read_run("bandgap", CASES / "bandgap.log")
    names = crossings.reported("bandgap", deck, (CASES / "bandgap.log").read_text(), run["figures"])
    assert names[:3] == ["vbg_27c", "supply_ua", "vbg_spread_pct"]
    assert {"vbg_m40c", "vbg_125c"} <= set(names)
    assert "vbg_min" not in names and "t_startup" not in names


def test_vco_log_gives_span_and_overlap():
    run = crossings.read_run("vco", CASES / "vco.log")
    assert run["failed"] is None
    found = run["figures"]
    bands = {code: [found[f"freq_code{code}_vctrl{mv}mv"] for mv in (400, 850, 1300)] for code in (0, 7, 8, 15)}
    assert found["cover_low_ghz"] == pytest.approx(min(map(min, bands.values())) / 1e9)
    assert found["cover_high_ghz"] == pytest.approx(max(map(max, bands.values())) / 1e9)
    overlap = min(max(bands[7]), max(bands[8])) - max(min(bands[7]), min(bands[8]))
    assert found["overlap_code7_code8_mhz"] == pytest.approx(overlap / 1e6)


# span and overlap of the sampled codes
def bands(low, high):
    return {f"freq_code{code}_vctrl{mv}mv": value
            for code, (first, last) in {0: (2.70e9, 2.78e9), 7: low, 8: high, 15: (2.40e9, 2.45e9)}.items()
            for mv, value in ((400, first), (850, (first + last) / 2), (1300, last))}


@pytest.mark.parametrize("low, high", [((2.55e9, 2.60e9), (2.58e9, 2.63e9)), ((2.58e9, 2.63e9), (2.55e9, 2.60e9))])
def test_overlap_in_both_orders(low, high):
    derived = crossings.oscillator_figures(bands(low, high))
    assert derived["overlap_code7_code8_mhz"] == pytest.approx(20.0)
    assert derived["cover_low_ghz"] == pytest.approx(2.40)
    assert derived["cover_high_ghz"] == pytest.approx(2.78)


def test_tuning_that_falls_with_vctrl_gives_the_same_span():
    rising = crossings.oscillator_figures(bands((2.55e9, 2.60e9), (2.58e9, 2.63e9)))
    falling = crossings.oscillator_figures(bands((2.60e9, 2.55e9), (2.63e9, 2.58e9)))
    assert falling == pytest.approx(rising)


def test_a_gap_between_codes_is_a_miss():
    derived = crossings.oscillator_figures(bands((2.50e9, 2.55e9), (2.58e9, 2.63e9)))
    assert derived["overlap_code7_code8_mhz"] == pytest.approx(-30.0)
    assert crossings.verdict(derived["overlap_code7_code8_mhz"], 0.0, None) == "miss"


# verdicts
@pytest.mark.parametrize("value, expected", [(0.7349, "miss"), (0.735, "met"), (0.765, "met"), (0.7651, "miss")])
def test_verdict_at_both_ends(value, expected):
    assert crossings.verdict(value, 0.735, 0.765) == expected


def test_misses_name_the_run_and_the_figure():
    low = crossings.read_run("bandgap", CASES / "bandgap.log")
    high = dict(low, figures=dict(low["figures"], vbg_1v89=0.7673))
    found = crossings.misses({("tt", "bandgap"): low, ("ss_rc_low", "bandgap"): high})
    assert len(found) == 1
    assert found[0].startswith("ss_rc_low bandgap: vbg_1v89 = 0.7673")


# runs that must fail
def test_missing_log_fails(tmp_path):
    run = crossings.read_run("bandgap", tmp_path / "bandgap.log")
    assert run["failed"].startswith("no log")


def test_garbled_figure_fails():
    run = crossings.read_run("bandgap", CASES / "bandgap_garbled.log")
    assert "vbg_1v89" in run["failed"]


def test_cut_log_fails():
    run = crossings.read_run("bandgap", CASES / "bandgap_cut.log")
    assert run["failed"] == "no vbg_27c in the log"


def test_nonzero_exit_fails():
    run = crossings.read_run("bandgap", CASES / "bandgap.log", returncode=1)
    assert run["failed"] == "ngspice exit 1"


def test_stalled_step_fails_although_figures_follow():
    run = crossings.read_run("ldo", CASES / "ldo_stalled.log")
    assert "Timestep too small" in run["failed"]


def test_failed_measurement_fails_a_deck_that_does_not_search():
    run = crossings.read_run("bias", CASES / "bias_measure_failed.log")
    assert run["failed"].startswith("measurement failed")
    assert "t_startup" in run["failed"]


def test_only_figures_ahead_of_a_failed_measurement_are_trusted():
    run = crossings.read_run("vco", CASES / "vco_measure_failed.log")
    assert "pr1" in run["failed"]
    assert {"freq_code0_vctrl400mv", "freq_code8_vctrl850mv"} <= run["trusted"]
    assert "amplitude_diff_peak" not in run["trusted"]
    assert "freq_code15_vctrl400mv" in run["figures"]
    assert "freq_code15_vctrl400mv" not in run["trusted"]
    assert "cover_low_ghz" in run["figures"]
    assert "cover_low_ghz" not in run["trusted"]


def test_a_trusted_miss_of_a_failed_run_is_still_listed():
    run = crossings.read_run("bandgap", CASES / "bandgap.log")
    run = dict(run, failed="measurement failed, t_startup", figures=dict(run["figures"], vbg_1v71=0.70))
    found = crossings.misses({("ff_rc_high", "bandgap"): run})
    assert found[0] == "ff_rc_high bandgap: failed, measurement failed, t_startup"
    assert found[1].startswith("ff_rc_high bandgap: vbg_1v71 = 0.7")


def test_search_errors_above_fmax_are_noted():
    run = crossings.read_run("divider", CASES / "divider_search.log")
    assert run["failed"] is None
    assert run["figures"]["fmax_ghz"] == 2.56
    assert run["note"] == "5 errors in the search above fmax"


def test_an_error_before_the_search_fails():
    run = crossings.read_run("divider", CASES / "divider_early_fault.log")
    assert "at_tank" in run["failed"]


# decks
def test_deck_gets_the_crossing_header(tmp_path):
    header = tmp_path / "corner.spice"
    text = crossings.crossing_deck((crossings.DECKS / "bandgap.sp").read_text(), header, crossings.DECKS)
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes[0] == str(header)
    assert includes[1] == str(ROOT / "build" / "xschem" / "bandgap.spice")
    assert "tt.spice" not in text


TYPICAL = ".include ../../build/corner/tt.spice\n"


@pytest.mark.parametrize("text", ["title\n.include ../../build/xschem/bandgap.spice\n.end\n",
                                  "title\n" + TYPICAL + TYPICAL])
def test_deck_without_one_corner_include_fails(text, tmp_path):
    with pytest.raises(CrossingError):
        crossings.crossing_deck(text, tmp_path / "corner.spice", crossings.DECKS)


def test_every_block_deck_has_its_corner_include(tmp_path):
    for deck in sorted(crossings.DECKS.glob("*.sp")):
        crossings.crossing_deck(deck.read_text(), tmp_path / "corner.spice", crossings.DECKS)


# corners and crossings
def signoff_corners(name):
    data = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    limits = tomllib.loads((ROOT / data["include"]).read_text())
    found = {}
    for entry in limits.get("corner", []) + data.get("corner", []):
        assert entry.get("res", "typical") == entry.get("cap", "typical")
        found[entry["name"]] = dict(process=entry["process"], rescap=entry.get("res", "typical"), vdd=entry["vdd"],
                                    temp=entry["temp"], vreg=entry["params"]["vreg"], fref=entry["params"]["fref"])
    return found


@pytest.mark.parametrize("name", ["iglcgen", "div2"])
def test_corners_match_the_signoff_configuration(name):
    assert signoff_corners(name) == CORNERS


def test_slow_cold_and_fast_hot_are_corners():
    assert CORNERS["sc"] == dict(process="ss", rescap="low", vdd=1.71, temp=-40, vreg=1.425, fref=78.2e6)
    assert CORNERS["fh"] == dict(process="ff", rescap="high", vdd=1.71, temp=125, vreg=1.575, fref=81.8e6)


def test_crossings_set_passives_against_transistors():
    assert set(CROSSINGS) == {"ss_rc_low", "ff_rc_high"}
    for crossing in CROSSINGS.values():
        assert crossing["rescap"] == {"ss": "low", "ff": "high"}[crossing["process"]]
        same = [name for name, corner in CORNERS.items() if corner == crossing]
        assert not same
