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


def test_drift_case_passes_with_one_step_down():
    seen, assertions = logic.parse_run(text("logic_drift.log"))
    assert assertions == []
    assert seen["steps"] == 1 and seen["first_step"] == -1
    assert seen["band_before_drift"] == 8 and seen["band_before_slip"] == 7
    assert seen["step_phase_error_s"] == pytest.approx(942.899e-12)
    assert logic.expect_drift(-1)(seen) == []


def test_drift_the_wrong_way_is_a_miss():
    seen, _ = logic.parse_run(text("logic_drift.log"))
    misses = logic.expect_drift(1)(seen)
    assert "first_step -1, not 1" in misses
    assert "band 8 to 7 in 1 steps" in misses
    assert any(miss.startswith("step taken at vctrl") for miss in misses)


def test_step_that_dropped_lock_is_a_miss():
    seen, _ = logic.parse_run(text("logic_drift.log"))
    seen.update(lock_low_longest=528, lock_falls=1, lock_rises=2)
    assert logic.expect_drift(-1)(seen) == ["lock_low_longest 528, not 0", "lock_rises 2, not 1", "lock_falls 1, not 0"]


def test_slip_in_a_step_is_a_miss_whether_the_edges_or_the_detector_see_it():
    for name in ("slips", "slips_detected"):
        seen, _ = logic.parse_run(text("logic_drift.log"))
        seen[name] = 1
        assert logic.expect_drift(-1)(seen) == [f"{name} 1, not 0"]


def test_step_phase_error_must_stay_under_a_quarter_period():
    seen, _ = logic.parse_run(text("logic_drift.log"))
    quarter = seen["ref_period_s"] / 4
    for error, misses in ((quarter * 0.99, 0), (quarter * 1.01, 1), (0.0, 1)):
        seen["step_phase_error_s"] = error
        assert len(logic.expect_drift(-1)(seen)) == misses, error


def test_hold_of_the_wrong_length_or_off_the_band_edge_is_a_miss():
    seen, _ = logic.parse_run(text("logic_drift.log"))
    for hold in (logic.TRACK_HOLD_CYCLES * 2, logic.TRACK_HOLD_CYCLES // 2, 0):
        seen["hold_cycles"] = hold
        assert logic.expect_drift(-1)(seen) == [f"hold asserted {hold} cycles for 1 steps"]
    seen, _ = logic.parse_run(text("logic_drift.log"))
    seen["steps_with_hold"] = 0
    assert logic.expect_drift(-1)(seen) == ["0 of 1 band steps on the edge that asserts hold"]


def test_slip_after_a_step_must_set_lol():
    seen, _ = logic.parse_run(text("logic_drift.log"))
    seen.update(lol_after_slip=0, lock_after_slip=1)
    assert logic.expect_drift(-1)(seen) == ["lock_after_slip 1, not 0", "lol_after_slip 0, not 1"]


def test_slip_in_the_hold_of_a_step_sets_lol():
    seen, assertions = logic.parse_run(text("logic_step_slip.log"))
    assert assertions == []
    assert logic.expect_step_slip(seen) == []
    seen.update(lol_after_slip=0, lock_after_slip=1, state_after_slip=logic.TRACK)
    assert logic.expect_step_slip(seen) == ["lock_after_slip 1, not 0", "lol_after_slip 0, not 1",
                                            f"state_after_slip {logic.TRACK}, not {logic.SEARCH}"]


def test_slip_forced_outside_the_hold_is_a_miss():
    seen, _ = logic.parse_run(text("logic_step_slip.log"))
    seen.update(hold_before_slip=0, state_before_slip=logic.LOCKED)
    assert len(logic.expect_step_slip(seen)) == 2


LIMIT_STATUS = logic.OUTSIDE_BIT | logic.LIMIT_BIT | (logic.LOCKED << 3)


def test_limit_case_drops_lock_and_flags_status():
    seen, assertions = logic.parse_run(text("logic_limit.log"))
    assert assertions == []
    assert seen["status_read"] == LIMIT_STATUS
    assert seen["status_after_return"] == (logic.LOCKED << 3) | 1
    assert logic.expect_limit(0, 1, True)(seen) == []
    assert logic.expect_limit(0, -1, True)(seen) == [
        f"vctrl {seen['vctrl_after_drift']:.3f} V, not beyond the window's bottom"]


def test_limit_without_the_status_bit_or_with_a_step_is_a_miss():
    for status in (logic.OUTSIDE_BIT | (logic.LOCKED << 3), logic.LIMIT_BIT | (logic.LOCKED << 3)):
        seen, _ = logic.parse_run(text("logic_limit.log"))
        seen["status_read"] = status
        assert logic.expect_limit(0, 1, True)(seen) == [f"STATUS read {status} outside the window, not {LIMIT_STATUS}"]
    seen, _ = logic.parse_run(text("logic_limit.log"))
    seen.update(steps=1, band=1)
    assert len(logic.expect_limit(0, 1, True)(seen)) == 2


def test_limit_that_kept_lock_or_set_lol_is_a_miss():
    seen, _ = logic.parse_run(text("logic_limit.log"))
    seen.update(lock_in_limit=1, status_read=LIMIT_STATUS | 1)
    assert len(logic.expect_limit(0, 1, True)(seen)) == 2
    seen, _ = logic.parse_run(text("logic_limit.log"))
    seen.update(lol=1, status_read=LIMIT_STATUS | 2)
    assert len(logic.expect_limit(0, 1, True)(seen)) == 2


def test_lock_that_did_not_return_is_a_miss():
    seen, _ = logic.parse_run(text("logic_limit.log"))
    seen.update(lock=0, lock_rises=1, status_after_return=logic.LOCKED << 3)
    assert len(logic.expect_limit(0, 1, True)(seen)) == 3


def test_track_off_keeps_lock_and_shows_the_comparator():
    seen, assertions = logic.parse_run(text("logic_track_off.log"))
    assert assertions == []
    assert seen["status_read"] == logic.OUTSIDE_BIT | (logic.LOCKED << 3) | 1
    assert logic.expect_limit(8, 1, False)(seen) == []
    assert logic.expect_limit(8, 1, True)(seen) == [
        "lock_in_limit 1, not 0", "lock_rises 1, not 2", "lock_falls 0, not 1",
        f"STATUS read {seen['status_read']:.0f} outside the window, not {LIMIT_STATUS}"]


def test_track_off_that_drops_lock_or_hides_the_comparator_is_a_miss():
    seen, _ = logic.parse_run(text("logic_track_off.log"))
    seen.update(lock_low_longest=1279, lock_falls=1, lock_rises=2)
    assert logic.expect_limit(8, 1, False)(seen) == [
        "lock_rises 2, not 1", "lock_falls 1, not 0", "lock_low_longest 1279, not 0"]
    seen, _ = logic.parse_run(text("logic_track_off.log"))
    seen["status_read"] = (logic.LOCKED << 3) | 1
    assert len(logic.expect_limit(8, 1, False)(seen)) == 1


# lock outside the window after the search
def test_lock_above_the_window_steps_down_with_lock_held():
    seen, assertions = logic.parse_run(text("logic_acquire_outside.log"))
    assert assertions == []
    assert seen["state_at_lock"] == logic.TRACK
    assert seen["band_after_search"] == 8 and seen["band"] == 7
    assert logic.expect_acquire_outside(seen) == []


def test_lock_outside_without_a_step_or_with_lock_low_is_a_miss():
    seen, _ = logic.parse_run(text("logic_acquire_outside.log"))
    seen.update(state_at_lock=logic.LOCKED, steps=0, band=8, steps_with_hold=0, hold_cycles=0)
    assert len(logic.expect_acquire_outside(seen)) == 5
    seen, _ = logic.parse_run(text("logic_acquire_outside.log"))
    seen.update(lock_low_longest=3, lock_falls=1, lock_rises=2)
    assert len(logic.expect_acquire_outside(seen)) == 3


def test_step_up_from_a_lock_above_the_window_is_a_miss():
    seen, _ = logic.parse_run(text("logic_acquire_outside.log"))
    seen.update(first_step=1, band=9)
    assert logic.expect_acquire_outside(seen) == ["first_step 1, not -1", "band 8 after the search and 9 at the end"]


def test_acquire_tables_put_band_8_above_the_window_and_band_7_inside():
    params = case_named("acquire_outside").parameters()
    target = logic.TARGET_N * params["fref_hz"]
    counts = [256 * params["band_f_hz"][code] / target for code in (7, 8)]
    assert abs(counts[1] - 256) < abs(counts[0] - 256) - 1
    lock_v = [0.85 + (target - params["band_f_hz"][code]) / params["band_kvco_hz_per_v"][code] for code in (7, 8)]
    assert logic.WINDOW_LOW_V < lock_v[0] < logic.WINDOW_HIGH_V < lock_v[1]


# step guard
def test_ping_pong_refuses_the_step_back_until_the_guard_runs_out():
    seen, assertions = logic.parse_run(text("logic_ping_pong.log"))
    assert assertions == []
    assert seen["status_refused"] == LIMIT_STATUS
    assert seen["step_gap_cycles"] == pytest.approx(logic.STEP_GUARD_CYCLES, abs=2)
    assert logic.expect_ping_pong(seen) == []


def test_step_back_within_the_guard_is_a_miss():
    seen, _ = logic.parse_run(text("logic_ping_pong.log"))
    seen.update(steps_refused=2, step_gap_cycles=logic.TRACK_CYCLES + 3, lock_low_longest=3,
                status_refused=logic.LOCKED << 3, lock_refused=1)
    misses = logic.expect_ping_pong(seen)
    assert len(misses) == 5
    assert f"second step {logic.TRACK_CYCLES + 3} cycles after the first" in misses


def test_guard_that_never_ends_is_a_miss():
    seen, _ = logic.parse_run(text("logic_ping_pong.log"))
    seen.update(steps=1, step_gap_cycles=-1)
    assert logic.expect_ping_pong(seen) == ["steps 1, not 2", "second step -1 cycles after the first"]


def test_ping_pong_that_stayed_inside_the_window_is_a_miss():
    seen, _ = logic.parse_run(text("logic_ping_pong.log"))
    seen["vctrl_after_step"] = 0.60
    assert logic.expect_ping_pong(seen) == ["vctrl 0.600 V after the first step, not below the window"]


def test_wide_table_steps_vctrl_past_the_window():
    params = case_named("ping_pong").parameters()
    target = logic.TARGET_N * params["fref_hz"]
    assert params["band_f_hz"][8] == pytest.approx(target, rel=1e-12)
    step_v = (params["band_f_hz"][7] - params["band_f_hz"][8]) / params["band_kvco_hz_per_v"][7]
    assert step_v == pytest.approx(0.780, abs=0.001)
    assert step_v > logic.WINDOW_HIGH_V - logic.WINDOW_LOW_V


def test_drift_case_on_a_lock_log_fails_the_bench():
    seen, assertions = logic.parse_run(text("logic_lock.log"))
    with pytest.raises(logic.BenchError):
        logic.judge(case_named("drift"), seen, assertions)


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


@pytest.mark.parametrize("name, code, offset_v", [("limit_code_0", 0, 0.20), ("limit_code_15", 15, -0.20)])
def test_band_end_tables_lock_off_the_middle_within_tolerance(name, code, offset_v):
    params = case_named(name).parameters()
    target = logic.TARGET_N * params["fref_hz"]
    lock_v = params["vctrl_hold_v"] + (target - params["band_f_hz"][code]) / params["band_kvco_hz_per_v"][code]
    assert lock_v == pytest.approx(0.85 + offset_v, abs=1e-9)
    assert abs(256 * params["band_f_hz"][code] / target - 256) <= 4


def test_railed_table_counts_in_tolerance_but_cannot_be_reached():
    params = case_named("railed").parameters()
    target = logic.TARGET_N * params["fref_hz"]
    count = 256 * params["band_f_hz"][15] / target
    lowest = params["band_f_hz"][15] - params["band_kvco_hz_per_v"][15] * (params["vctrl_hold_v"] - params["pump_low_v"])
    assert abs(count - 256) <= 4
    assert lowest / target - 1 == pytest.approx(0.003, rel=1e-9)


# summary
def summary_of(fail_times, phase_errors=None):
    phase_errors = phase_errors or dict(drift=943e-12, drift_cooling=956e-12)
    results = []
    for case in logic.CASES:
        seen = dict(state=logic.LOCKED, band=8, lock_time_s=29.5e-6 if case.name == "typical" else 30e-6)
        if case.name in fail_times:
            seen = dict(state=logic.FAIL, band=15, fail_time_s=fail_times[case.name])
        if case.name in phase_errors:
            seen = dict(state=logic.SEARCH, band=8, steps=1, vctrl_at_step=1.2, vctrl_at_release=0.98,
                        step_phase_error_s=phase_errors[case.name], ref_period_s=12.5e-9)
        results.append((case, seen, ["band 1, not 0"] if case.name == "code_0" else []))
    return logic.report(results)


def test_summary_takes_the_slower_fail_in_either_order():
    for first, second in ((23e-6, 36.7e-6), (36.7e-6, 23e-6)):
        lines = summary_of(dict(beyond_last_band=first, railed=second))
        assert "fail_time_us = 36.700" in lines


def test_summary_takes_the_larger_step_phase_error_in_either_order():
    for first, second in ((400e-12, 950e-12), (950e-12, 400e-12)):
        lines = summary_of(dict(beyond_last_band=23e-6, railed=36.7e-6), dict(drift=first, drift_cooling=second))
        assert "step_phase_error_ps = 950.0" in lines


def test_summary_without_a_step_has_no_phase_error_figure():
    lines = summary_of(dict(beyond_last_band=23e-6, railed=36.7e-6), dict(drift=943e-12))
    assert "step_phase_error_ps = nan" in lines


def test_summary_gives_the_step_phase_error_as_a_share_of_the_period():
    lines = summary_of(dict(beyond_last_band=23e-6, railed=36.7e-6))
    line = next(line for line in lines if line.startswith("case drift_cooling "))
    assert "phase error up to 956 ps (0.076 of a reference period)" in line


def test_summary_counts_failures_and_cases():
    lines = summary_of(dict(beyond_last_band=23e-6, railed=36.7e-6))
    assert lines[-5:] == ["lock_time_us = 29.500", "fail_time_us = 36.700", "step_phase_error_ps = 956.0",
                          "failures = 1", "cases = 19"]
    assert lines[4].startswith("case code_0 at 80.0 MHz: FAILED: band 1, not 0")


def test_failed_calibration_that_never_reached_fail_says_so():
    seen, _ = logic.parse_run(text("logic_railed.log"))
    seen.update(fail_time_s=-1.0)
    assert logic.expect_fail(seen) == ["cal_fail never rose"]
