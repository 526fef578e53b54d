import dataclasses
import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def sources(tmp_path, signoff=CASES / "run", pending=CASES / "pending"):
    return datasheet.Sources(Path(signoff), CASES / "regulator.csv", CASES, CASES / "top.spice", CASES / "ctrl.sv",
                             CASES / "stat.txt", Path(pending),
                             (CASES / "signoff" / "iglcgen.toml", CASES / "signoff" / "div2.toml"))


def table_rows(text):
    """The cells of each body row of a markdown table, keyed by the row's name in backquotes."""
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        name = next((cell.split("`")[1] for cell in cells if "`" in cell), None)
        if name:
            rows.setdefault(name, []).append(cells)
    return rows


def copy_run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    return folder


# rows of the specification

def test_known_table(tmp_path):
    rows = table_rows(datasheet.render("{{specification}}", sources(tmp_path)))
    assert rows["range_low"][0][1:] == ["at most 2.502 GHz", "2.33", "2.236", "2.409", "2.351", "2.284",
                                        "schematic, tankbuf extracted", "osc (iglcgen)", "met"]
    assert rows["static_phase"][0][2:7] == ["-25.21 to 13.12 (3 sigma, 20 samples)", *["not required"] * 4]
    assert rows["power"][0][2:7] == ["18.49", *["not required"] * 4]
    assert rows["power"][0][7] == "schematic"
    assert rows["phase_margin"][0][2:7] == ["70.12", "69.93", "70.73", "71.2", "no figure"]
    assert rows["div2_fmax"][0][2:] == ["4.312", "3.375", "5.5", "3.812", "4.938", "extracted layout", "div2 (div2)",
                                        "met"]


def test_met_missed_and_pending_rows_differ(tmp_path):
    text = datasheet.render("{{specification}}\n\n{{own_rows}}\n\n{{open_rows}}", sources(tmp_path))
    rows = table_rows(text)
    assert rows["range_low"][0][-1] == "met"
    assert rows["supply_jitter"][0][2:7] == ["3.84", "5.27, missed", "3.58", "4.12, missed", "3.02"]
    assert rows["supply_jitter"][0][9] == "missed, pending"
    assert rows["supply_jitter_stretch"][0][-1] == "stretch, missed"
    assert rows["flow_violations"][0][2:7] == ["pending", *["not required"] * 4]
    assert rows["flow_violations"][0][-1] == "pending"
    assert ["`flow_violations`", "pending", "the flow is not written yet"] in rows["flow_violations"]
    assert ["`supply_jitter`", "missed, pending", "the pump couples VDD ripple into vctrl at ss"] in \
        rows["supply_jitter"]


def test_samples_at_every_corner_mark_the_corner_that_misses(tmp_path):
    configs = tmp_path / "signoff"
    shutil.copytree(CASES / "signoff", configs)
    limits = configs / "iglcgen.limits.toml"
    limits.write_text(limits.read_text().replace('at = { vctrl = [0.45, 0.85] }\n',
                                                 'at = { vctrl = [0.45, 0.85] }\ncorners = ["tt", "ss", "ff", "sc", "fh"]\n'))
    folder = copy_run(tmp_path)
    values = folder / "iglcgen" / "spec" / "values.csv"
    extra = "".join(f'static_phase,"{corner} vctrl=0.45, 3sigma of 20 samples",{value},ps,schematic\n'
                    for corner, value in (("ss", -44.2), ("ss", 9.5), ("ff", -12.0), ("ff", 4.0), ("sc", -30.0),
                                          ("fh", 30.5)))
    values.write_text(values.read_text() + extra)
    report = json.loads((folder / "iglcgen" / "report.json").read_text())
    item = next(item for item in report["checks"]["spec"]["items"] if item["name"] == "static_phase")
    item.update(status="fail", pending="the dn pulse outlasts up at ss and 0.45 V")
    (folder / "iglcgen" / "report.json").write_text(json.dumps(report))
    pending = tmp_path / "pending"
    pending.write_text((CASES / "pending").read_text()
                       + "iglcgen:spec:static_phase  the dn pulse outlasts up at ss and 0.45 V\n")
    chosen = datasheet.Sources(folder, CASES / "regulator.csv", CASES, CASES / "top.spice", CASES / "ctrl.sv",
                               CASES / "stat.txt", pending, (configs / "iglcgen.toml", configs / "div2.toml"))
    rows = table_rows(datasheet.render("{{specification}}\n\n{{open_rows}}", chosen))
    assert rows["static_phase"][0][2:7] == ["-25.21 to 13.12 (3 sigma, 20 samples)",
                                            "-44.2 to 9.5 (3 sigma, 20 samples), missed",
                                            "-12 to 4 (3 sigma, 20 samples)", "-30 (3 sigma, 20 samples)",
                                            "30.5 (3 sigma, 20 samples), missed"]
    assert rows["static_phase"][0][-1] == "missed, pending"
    assert ["`static_phase`", "missed, pending", "the dn pulse outlasts up at ss and 0.45 V"] in rows["static_phase"]


def test_open_row_takes_the_pending_list_text_over_the_runs(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text((CASES / "pending").read_text().replace("the pump couples VDD ripple into vctrl at ss",
                                                               "5.27 ps at ss from the pump's coupling"))
    rows = table_rows(datasheet.render("{{open_rows}}", sources(tmp_path, pending=pending)))
    assert rows["supply_jitter"] == [["`supply_jitter`", "missed, pending", "5.27 ps at ss from the pump's coupling"]]


def test_row_missing_from_the_run_is_not_run_with_its_reason(tmp_path):
    rows = table_rows(datasheet.render("{{own_rows}}\n\n{{open_rows}}", sources(tmp_path)))
    assert rows["regulator_start"][0][2:7] == ["not run"] * 5
    assert ["`regulator_start`", "not run", "the regulator bench is new"] in rows["regulator_start"]


def test_spec_not_run_prints_every_row_as_not_run(tmp_path):
    folder = copy_run(tmp_path)
    report = json.loads((folder / "iglcgen" / "report.json").read_text())
    report["not_run"] = ["spec"]
    (folder / "iglcgen" / "report.json").write_text(json.dumps(report))
    (folder / "iglcgen" / "spec" / "values.csv").unlink()
    rows = table_rows(datasheet.render("{{specification}}", sources(tmp_path, folder)))
    assert all(rows[name][0][-1] == "not run" for name in ("range_low", "supply_jitter", "power"))


def test_failed_row_off_the_pending_list_is_missed(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("iglcgen:spec:flow_*  the flow is not written yet\n")
    rows = table_rows(datasheet.render("{{specification}}", sources(tmp_path, pending=pending)))
    assert rows["supply_jitter"][0][-1] == "missed, pending"
    folder = copy_run(tmp_path)
    report = json.loads((folder / "iglcgen" / "report.json").read_text())
    del report["checks"]["spec"]["items"][2]["pending"]
    (folder / "iglcgen" / "report.json").write_text(json.dumps(report))
    rows = table_rows(datasheet.render("{{specification}}\n\n{{open_rows}}", sources(tmp_path, folder, pending)))
    assert rows["supply_jitter"][0][-1] == "missed"
    assert ["`supply_jitter`", "missed", "5.27 ps (at most 4) at ss"] in rows["supply_jitter"]


def test_missing_value_fails(tmp_path):
    folder = copy_run(tmp_path)
    values = folder / "iglcgen" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("2.2358", ""))
    with pytest.raises(DatasheetError, match="range_low"):
        datasheet.render("{{specification}}", sources(tmp_path, folder))


def test_missing_report_fails(tmp_path):
    folder = copy_run(tmp_path)
    (folder / "div2" / "report.json").unlink()
    with pytest.raises(DatasheetError, match="report.json is missing"):
        datasheet.render("{{specification}}", sources(tmp_path, folder))


def test_unknown_corner_fails(tmp_path):
    folder = copy_run(tmp_path)
    values = folder / "iglcgen" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("power,tt", "power,sf"))
    with pytest.raises(DatasheetError, match="unknown corner"):
        datasheet.render("{{specification}}", sources(tmp_path, folder))


@pytest.mark.parametrize("name", ["iglcgen.toml", "div2.toml"])
def test_configuration_without_the_five_corners_fails(tmp_path, name):
    folder = tmp_path / "signoff"
    shutil.copytree(CASES / "signoff", folder)
    text = (folder / name).read_text()
    (folder / name).write_text(text[:text.index('[[corner]]\nname = "fh"')])
    configs = (folder / "iglcgen.toml", folder / "div2.toml")
    with pytest.raises(DatasheetError, match="names the corners tt, ss, ff, sc, and the datasheet"):
        datasheet.render("{{specification}}", dataclasses.replace(sources(tmp_path), configs=configs))


def test_corner_table_gives_the_passives(tmp_path):
    rows = datasheet.render("{{corners}}", sources(tmp_path)).splitlines()[2:]
    assert rows[3] == "| sc | ss | 1.71 V | -40 C | low | 1.425 V | 78.2 MHz |"
    assert rows[4] == "| fh | ff | 1.71 V | 125 C | high | 1.575 V | 81.8 MHz |"


def test_unknown_placeholder_fails(tmp_path):
    with pytest.raises(DatasheetError, match="unknown"):
        datasheet.render("{{nothing}}", sources(tmp_path))


# figures from bench logs

def test_bench_log_figures_and_their_absence():
    figures = datasheet.read_figures(CASES / "bench.log")
    assert figures == {"icp_ua": 390.672, "c1_pf": 199.973}
    with pytest.raises(DatasheetError, match="pushing_mhz_per_v"):
        datasheet.need(figures, "pushing_mhz_per_v", "model at tt")


def test_garbled_or_missing_log_fails(tmp_path):
    with pytest.raises(DatasheetError, match="power_mw"):
        datasheet.read_figures(CASES / "garbled.log")
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_figures(tmp_path / "command.log")


@pytest.mark.parametrize("values", [[-2.4, 1.0, 0.6], [0.6, 1.0, -2.4]])
def test_mismatch_is_the_largest_either_sign_in_any_order(values):
    runs = [{"pump_mismatch_pct": value} for value in values]
    assert datasheet.within_runs("pump_mismatch_pct")(runs, "pfdcp") == "within 2.4"


@pytest.mark.parametrize("values", [[114.31, 107.09, 111.36], [107.09, 111.36, 114.31]])
def test_range_over_runs_in_any_order(values):
    runs = [{"reset_delay_ps": value} for value in values]
    assert datasheet.over_runs("reset_delay_ps")(runs, "pfdcp") == "107.1 to 114.3"


def test_numbers():
    assert [datasheet.number(v) for v in (0, 2.33016, -81.8049, 74.0, 7532.224, 0.000353696, 1.2e-6)] == \
        ["0", "2.33", "-81.8", "74", "7,532", "0.0003537", "1.20e-06"]


# power

def test_power_by_rail(tmp_path):
    rows = datasheet.render("{{power}}", sources(tmp_path)).splitlines()[2:]
    assert [row.split(" | ")[1:3] for row in rows] == [["8.491", "12.74"], ["8.491", "2.547"], ["1.78", "3.204"],
                                                       ["10.27", "18.49"]]


def test_power_that_does_not_add_up_fails(tmp_path):
    folder = copy_run(tmp_path)
    log = folder / "iglcgen" / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("0.00849063", "0.0109"))
    with pytest.raises(DatasheetError, match="do not fit"):
        datasheet.render("{{power}}", sources(tmp_path, folder))


def test_block_figures_from_the_logs(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "BLOCK_FIGURES", (
        ("Final phase error", "loop", "ps", datasheet.CORNERS, datasheet.one("final_error_ps")),
        ("Lock count at tt", "loop", "cycles", ("tt",), datasheet.one("lock_cycles")),
        ("Regulator start", "regulator_start", "ns", datasheet.CORNERS, datasheet.one("start_settle_ns"))))
    rows = datasheet.render("{{blocks}}", sources(tmp_path)).splitlines()[2:]
    assert rows[0] == "| Final phase error | ps | -7.099 | 23.9 | -21.98 | 31.44 | -12.6 | schematic | loop |"
    assert rows[1] == ("| Lock count at tt | cycles | 74 | not measured | not measured | not measured | not measured "
                       "| schematic | loop |")
    assert rows[2].startswith("| Regulator start | ns |" + " bench not run |" * 5)


def test_listed_figures_keep_their_order():
    figures = {"spur_low_dbc": -61.4078, "spur_lock_dbc": -86.2431, "spur_high_dbc": -65.8178}
    reader = datasheet.listed("spur_low_dbc", "spur_lock_dbc", "spur_high_dbc")
    assert reader(figures, "spur at ss") == "-61.41, -86.24, -65.82"
    assert datasheet.listed("spur_high_dbc", "spur_low_dbc")(figures, "spur at ss") == "-65.82, -61.41"
    with pytest.raises(DatasheetError, match="spur at ss has no figure spur_lock_dbc"):
        reader({"spur_low_dbc": -61.4, "spur_high_dbc": -65.8}, "spur at ss")


def test_block_figure_missing_where_the_bench_gave_no_value(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "BLOCK_FIGURES", (
        ("Power", "loop", "mW", datasheet.CORNERS, datasheet.one("power_mw")),))
    rows = datasheet.render("{{blocks}}", sources(tmp_path)).splitlines()[2:]
    assert rows[0] == "| Power | mW | 18.49 | 17.71 | no figure | no figure | no figure | schematic | loop |"
    folder = copy_run(tmp_path)
    log = folder / "iglcgen" / "spec" / "loop" / "tt" / "command.log"
    log.write_text(log.read_text().replace("power_mw = 18.4874\n", ""))
    with pytest.raises(DatasheetError, match="loop at tt has no figure power_mw"):
        datasheet.render("{{blocks}}", sources(tmp_path, folder))


# area

def test_device_area_of_a_known_netlist():
    mos = (0.15 + 0.34 + 0.24) * (2 + 0.94)
    pfet = 3 * (4 * (0.5 + 0.34) + 0.24) * (8 / 4 + 0.94)
    mim = 2 * (10 + 3.06) * (20 + 2.8)
    resistor = (0.35 + 0.48) * (40 + 4.16)
    pnp = 6.70 ** 2
    area, passives = datasheet.netlist_area(CASES / "leaf.spice")
    assert area == pytest.approx(mos + pfet + mim + resistor + pnp)
    assert passives


@pytest.mark.parametrize("name, words", [("leaf_unknown", "no footprint"), ("leaf_expression", "not a number")])
def test_unknown_device_or_size_fails(name, words):
    with pytest.raises(DatasheetError, match=words):
        datasheet.netlist_area(CASES / f"{name}.spice")


def test_instances_through_the_levels():
    assert datasheet.instance_counts(CASES / "top.spice", "core") == {"leaf": 2, "other": 1}
    with pytest.raises(DatasheetError, match="no subcircuit"):
        datasheet.instance_counts(CASES / "top.spice", "iglcgen")


def test_synthesis_summary():
    assert datasheet.synth_summary(CASES / "stat.txt") == (
        "pll_ctrl maps to 261 cells of sky130_fd_sc_hd, 166 of them flip-flops, with 4,518 um2 of cell area "
        "(`make synth`).")


def test_drawn_cells_carry_their_checks(tmp_path):
    rows = datasheet.render("{{drawn}}", sources(tmp_path)).splitlines()
    assert rows[2] == "| tankbuf | 331.6 | 46.67 | passed, no violation | failed, net inp is open |"
    assert rows[3] == "| div2 | 106 | 23.28 | passed, no violation | passed, 13 devices and 4 ports match |"


def test_synthesis_area(tmp_path):
    stat = tmp_path / "stat.txt"
    stat.write_text("   Chip area for module '\\pll_ctrl': 7532.224000\n")
    assert datasheet.synth_area(stat) == pytest.approx(7532.224)
    stat.write_text("Printing statistics.\n")
    with pytest.raises(DatasheetError, match="no chip area"):
        datasheet.synth_area(stat)


# regulator, pins and logic constants

def test_regulator_table():
    rows = [line for line in datasheet.regulator_table(CASES / "regulator.csv").splitlines()[2:]]
    assert rows[0] == ("| Least rejection from 1 to 20 MHz at 12 mA | dB | 31.5 | 21.25 | 33 | 19.6 | 27.05 "
                       "| schematic | rejection.sp |")
    assert rows[1] == ("| Rejection at 5 MHz, 12 mA | dB | 35.2 | not run | not run | not run | not run | schematic "
                       "| rejection.sp |")
    assert rows[2].startswith("| Quiescent current at 0 mA | uA | 412 |")


@pytest.mark.parametrize("name, words", [("regulator_no_run", "columns"), ("regulator_empty_value", "empty"),
                                         ("nothing", "missing")])
def test_regulator_table_fails(name, words):
    with pytest.raises(DatasheetError, match=words):
        datasheet.regulator_table(CASES / f"{name}.csv")


def test_rtl_constants_and_ports():
    constants = datasheet.rtl_constants(CASES / "ctrl.sv")
    assert constants["STEP"] == 288
    assert constants["RESET_CTRL"] == 45
    assert constants["STOP"] == 3
    assert constants["TWICE"] == 512
    assert datasheet.rtl_ports(CASES / "ctrl.sv") == ["clk", "rst_n", "addr", "data"]


def test_pins_must_match_the_ports():
    template = ("## Pins\n\n### Control logic\n\n| Pin | Direction |\n|---|---|\n| clk, rst_n | in |\n"
                "| addr[2:0] | in |\n| data[7:0] | out |\n\n## Registers\n")
    datasheet.check_pins(template, "Control logic", ["clk", "rst_n", "addr", "data"], "ctrl.sv")
    with pytest.raises(DatasheetError, match="track"):
        datasheet.check_pins(template, "Control logic", ["clk", "rst_n", "addr", "data", "track"], "ctrl.sv")
    with pytest.raises(DatasheetError, match="addr"):
        datasheet.check_pins(template, "Control logic", ["clk", "rst_n", "data"], "ctrl.sv")


def test_states_and_constants_in_the_text(tmp_path):
    text = datasheet.render("{{rtl:STEP}} {{rtl_hex:RESET_CTRL}}\n{{states}}", sources(tmp_path))
    assert text.startswith("288 8'h2D\n")
    assert "| 3 | STOP |" in text
    with pytest.raises(DatasheetError, match="SETTLE"):
        datasheet.render("{{rtl:SETTLE}}", sources(tmp_path))


def test_missing_plot_fails(tmp_path):
    (tmp_path / "plots").mkdir()
    (tmp_path / "plots" / "tuning.png").write_bytes(b"png")
    datasheet.check_images("![tuning](plots/tuning.png)", tmp_path)
    with pytest.raises(DatasheetError, match="lock.png"):
        datasheet.check_images("![tuning](plots/tuning.png)\n![lock](plots/lock.png)", tmp_path)
