import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402
import reset  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "logic"


def text(name):
    return (CASES / name).read_text()


def case_named(name):
    return next(case for case in logic.CASES if case.name == name)


# reset test log
def test_reset_log_with_every_output_known():
    unknown, edges = reset.parse(text("reset_clean.log"))
    assert unknown == {}
    assert edges == 18538


def test_reset_log_names_each_unknown_output_once():
    unknown, _ = reset.parse(text("reset_unknown.log"))
    assert unknown == {"lol": 5.31, "reg_rdata": 337.4}


@pytest.mark.parametrize("name", ["reset_cut.log", "reset_garbled.log", "reset_disagree.log", "reset_unchecked.log"])
def test_reset_log_that_cannot_be_read_fails(name):
    with pytest.raises(reset.ResetTestError):
        reset.parse(text(name))


def test_reset_log_with_two_results_fails():
    with pytest.raises(reset.ResetTestError):
        reset.parse(text("reset_clean.log") * 2)


def test_reset_log_with_an_unknown_port_name_fails():
    with pytest.raises(reset.ResetTestError):
        reset.parse("unknown vctrl at 1.0 ns\nresult unknown_outputs 1 edges 10\n")


# logic bench run
def test_lock_run_reads_its_figures():
    seen, assertions = logic.parse_run(text("logic_lock.log"))
    assert seen["lock_time_s"] == pytest.approx(29.5088e-6)
    assert seen["state"] == logic.LOCKED
    assert seen["band"] == 8
    assert assertions == []


def test_model_assertion_is_kept_for_the_case():
    seen, assertions = logic.parse_run(text("logic_assertion.log"))
    assert len(assertions) == 1 and "lock lost" in assertions[0]
    assert logic.judge(case_named("typical"), seen, assertions) == [f"model assertion: {assertions[0]}"]


@pytest.mark.parametrize("name", ["logic_cut.log", "logic_garbled.log", "logic_fatal.log"])
def test_run_that_cannot_be_read_fails(name):
    with pytest.raises(logic.BenchError):
        logic.parse_run(text(name))


def test_missing_figure_fails_the_bench_rather_than_the_case():
    seen, assertions = logic.parse_run(text("logic_lock.log"))
    with pytest.raises(logic.BenchError):
        logic.judge(case_named("railed"), seen, assertions)


# expectations
def test_lock_case_passes_and_misses_on_the_wrong_band():
    seen, _ = logic.parse_run(text("logic_lock.log"))
    assert logic.expect_lock()(seen) == []
    assert logic.expect_lock(8)(seen) == []
    assert logic.expect_lock(0)(seen) == ["band 8, not 0"]


def test_lock_that_fell_is_a_miss():
    seen, _ = logic.parse_run(text("logic_lock.log"))
    seen.update(lock_rises=2, lock_falls=1)
    assert len(logic.expect_lock()(seen)) == 1


def test_failed_calibration_passes_within_50_us_only():
    seen, _ = logic.parse_run(text("logic_railed.log"))
    assert seen["fail_time_s"] == pytest.approx(36.6714e-6)
    assert logic.expect_fail(seen) == []
    seen["fail_time_s"] *= 2
    assert logic.expect_fail(seen) == ["FAIL after 73.3 us"]


def test_failed_calibration_that_locked_once_is_a_miss():
    seen, _ = logic.parse_run(text("logic_railed.log"))
    seen["lock_rises"] = 1
    assert logic.expect_fail(seen) == ["lock rose 1 times"]


def test_status_with_swapped_flags_is_a_miss():
    seen, _ = logic.parse_run(text("logic_railed.log"))
    seen["status_read"] = (logic.FAIL << 3) | 0b001
    assert len(logic.expect_fail(seen)) == 1


def test_relock_case_needs_fail_at_the_second_loss():
    seen, _ = logic.parse_run(text("logic_relock.log"))
    assert logic.expect_relock(seen) == []
    seen.update(state=logic.SEARCH, cal_fail=0)
    assert logic.expect_relock(seen) == [f"state {logic.SEARCH}, not {logic.FAIL}", "cal_fail 0, not 1"]


# band tables
def test_scaled_table_puts_the_chosen_band_on_the_target():
    for code in (0, 15):
        params = case_named(f"code_{code}").parameters()
        target = logic.TARGET_N * params["fref_hz"]
        assert params["band_f_hz"][code] == pytest.approx(target, rel=1e-12)
        nearest = min(range(16), key=lambda band: abs(params["band_f_hz"][band] - target))
        assert nearest == code


def test_band_beyond_the_last_one_counts_out_of_tolerance():
    params = case_named("beyond_last_band").parameters()
    count = 256 * params["band_f_hz"][15] / (logic.TARGET_N * params["fref_hz"])
    assert 260 < count < 262


def test_railed_table_counts_in_tolerance_but_cannot_be_reached():
    params = case_named("railed").parameters()
    target = logic.TARGET_N * params["fref_hz"]
    count = 256 * params["band_f_hz"][15] / target
    lowest = params["band_f_hz"][15] - params["band_kvco_hz_per_v"][15] * (params["vctrl_hold_v"] - params["pump_low_v"])
    assert abs(count - 256) <= 4
    assert lowest / target - 1 == pytest.approx(0.003, rel=1e-9)


# summary
def summary_of(fail_times):
    results = []
    for case in logic.CASES:
        seen = dict(state=logic.LOCKED, band=8, lock_time_s=29.5e-6 if case.name == "typical" else 30e-6)
        if case.name in fail_times:
            seen = dict(state=logic.FAIL, band=15, fail_time_s=fail_times[case.name])
        results.append((case, seen, ["band 1, not 0"] if case.name == "code_0" else []))
    return logic.report(results)


def test_summary_takes_the_slower_fail_in_either_order():
    for first, second in ((23e-6, 36.7e-6), (36.7e-6, 23e-6)):
        lines = summary_of(dict(beyond_last_band=first, railed=second))
        assert "fail_time_us = 36.700" in lines


def test_summary_counts_failures_and_cases():
    lines = summary_of(dict(beyond_last_band=23e-6, railed=36.7e-6))
    assert lines[-4:] == ["lock_time_us = 29.500", "fail_time_us = 36.700", "failures = 1", "cases = 10"]
    assert lines[4].startswith("case code_0 at 80.0 MHz: FAILED: band 1, not 0")


def test_failed_calibration_that_never_reached_fail_says_so():
    seen, _ = logic.parse_run(text("logic_railed.log"))
    seen.update(fail_time_s=-1.0)
    assert logic.expect_fail(seen) == ["cal_fail never rose"]
