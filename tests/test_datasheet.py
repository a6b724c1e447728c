"""Tests of doc/datasheet.py: its readers, the compression steps and the results table."""
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
from datasheet import DatasheetError, Missing  # noqa: E402
from measure.rawfile import write_raw  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]


# readers

def test_model_steps():
    rows = datasheet.read_model_steps(CASES / "model_steps.txt")
    assert [row["pin_dbm"] for row in rows] == [-37.5, -12.5, -11.5]
    assert rows[1]["model_pout_dbm"] == 9.12
    assert [row["settled"] for row in rows] == [True, True, False]


def test_params():
    params = datasheet.read_params(CASES / "params.txt")
    assert params["g_re_4"] == 10.0
    assert params["am_beta"] == 0.5


def test_model_ss():
    states = datasheet.read_model_ss(CASES / "model_ss.txt")
    assert states["c100"]["gain_db"] == 22.5
    assert states["dis"]["model_gain_db"] == -35.0


def test_trim_log():
    record = datasheet.read_trim_log(CASES / "trim_run.log")
    assert record["pct"][0] == 87.6
    assert record["pct"][7] == 109.3
    assert record["c100_ma"] == 16.02


def test_im3_records():
    model, oip3 = datasheet.read_im3_model(CASES / "im3_model.txt", CORNERS)
    assert [row["im3_dbc"] for row in model["slow_cold"]] == [-68.0, -48.0]
    assert oip3["fast_hot"]["oip3_dbm"] == 16.1
    assert oip3["tt"]["slope_check"] == "holds: 3 within 0.2"
    points = datasheet.read_im3_transistor(CASES / "im3_transistor.txt")
    assert [row["backoff_db"] for row in points] == [10.0, 3.0]
    assert points[1]["pout_tone_dbm"] == 3.7


def test_sparam_s21_at_28_ghz():
    curves = datasheet.sparam_curves(CASES / "sparam" / "tt")
    assert datasheet.s21_at(curves) == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("reader, name", [
    (datasheet.read_model_steps, "model_steps.txt"),
    (datasheet.read_params, "params.txt"),
    (datasheet.read_model_ss, "model_ss.txt"),
    (datasheet.read_trim_log, "run.log"),
    (datasheet.read_im3_transistor, "im3_transistor.txt"),
    (datasheet.sparam_curves, "sparam"),
    (datasheet.compress_steps, "compress"),
])
def test_missing_file_fails(tmp_path, reader, name):
    with pytest.raises(Missing):
        reader(tmp_path / name)


def test_missing_im3_model_fails(tmp_path):
    with pytest.raises(Missing):
        datasheet.read_im3_model(tmp_path / "im3_model.txt", CORNERS)


@pytest.mark.parametrize("reader, name, message", [
    (datasheet.read_model_steps, "model_steps_garbled.txt", "4 fields"),
    (datasheet.read_params, "params_garbled.txt", "not a number"),
    (datasheet.read_model_ss, "model_ss_no_dis.txt", "no state dis"),
    (datasheet.read_trim_log, "trim_run_garbled.log", "not a number"),
    (datasheet.read_im3_transistor, "im3_transistor_garbled.txt", "not a number"),
])
def test_garbled_file_fails(reader, name, message):
    with pytest.raises(DatasheetError, match=message):
        reader(CASES / name)


def test_im3_model_without_a_corner_fails():
    with pytest.raises(DatasheetError, match="no rows at fast_hot"):
        datasheet.read_im3_model(CASES / "im3_model_no_fast_hot.txt", CORNERS)


def test_im3_model_with_a_third_table_fails(tmp_path):
    path = tmp_path / "im3_model.txt"
    path.write_text((CASES / "im3_model.txt").read_text() + "\nextra 1\n")
    with pytest.raises(DatasheetError, match="3 tables"):
        datasheet.read_im3_model(path, CORNERS)


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "model_ss.txt"
    text = (CASES / "model_ss.txt").read_text().replace("model_gain_db model_phase_deg",
                                                        "model_phase_deg model_gain_db")
    path.write_text(text)
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_model_ss(path)


def test_settled_other_than_one_or_zero_fails(tmp_path):
    path = tmp_path / "model_steps.txt"
    path.write_text((CASES / "model_steps.txt").read_text().replace("0.7500 1", "0.7500 2"))
    with pytest.raises(DatasheetError, match="settled"):
        datasheet.read_model_steps(path)


def test_trim_log_against_code_100_fails_on_absolute_currents(tmp_path):
    path = tmp_path / "run.log"
    path.write_text((CASES / "trim_run.log").read_text().replace(
        "iout_c100_pct = 1.000200e+02", "iout_c100_pct = 1.602000e+01"))
    with pytest.raises(DatasheetError, match="not 100"):
        datasheet.read_trim_log(path)


# the model's printed steps against its parameters

def model_steps_of(params, pins, tamper_db=0.0):
    lines = [datasheet.MODEL_STEPS_HEADER]
    for pin in pins:
        pout, ampm = datasheet.model_response(params, [pin])
        lines.append(f"{pin:.4f} 0 0 {pout[0] + tamper_db:.4f} {ampm[0] + 30.0:.4f} 1")
    return lines


def test_model_steps_agree_with_params(tmp_path):
    params = datasheet.read_params(CASES / "params.txt")
    # 20 dB, and 1 dB compression where am_beta r^2 = 10^(1/20) - 1
    r = math.sqrt((10 ** (1 / 20) - 1) / params["am_beta"])
    pin_p1 = 10 * math.log10(r * r / 50) + 30
    pout, ampm = datasheet.model_response(params, [-40.0, pin_p1])
    assert pout[0] == pytest.approx(-20.0, abs=1e-4)
    assert pout[1] - pin_p1 == pytest.approx(19.0, abs=1e-9)
    assert ampm[1] == pytest.approx(math.degrees(params["pm_alpha"] * r * r), rel=1e-9)
    path = tmp_path / "model_steps.txt"
    path.write_text("\n".join(model_steps_of(params, [-40, -20, pin_p1])) + "\n")
    datasheet.check_model_steps(params, datasheet.read_model_steps(path), tmp_path)


def test_model_steps_from_other_params_fail(tmp_path):
    params = datasheet.read_params(CASES / "params.txt")
    path = tmp_path / "model_steps.txt"
    path.write_text("\n".join(model_steps_of(params, [-40, -20, -8], tamper_db=0.05)) + "\n")
    with pytest.raises(DatasheetError, match="model_pout_dbm"):
        datasheet.check_model_steps(params, datasheet.read_model_steps(path), tmp_path)


# compression steps: AM-PM and the Vce range of each step

F0 = 28e9
T = 1 / F0
GAIN_DB = 14.0
SMALL = [-30.0, -25.0, -20.0]
LEVELS = SMALL + [-13.0 + step for step in range(11)]
DWELL = 70
PER_CYCLE = 64          # the resampling of measure.compress, so that it is exact
SWING = [0.5, 0.6, 0.8]     # each position's Vce swing a volt of output
VSAT = 1.2                  # output amplitude where the soft limiter saturates
PM_DEG = 6.0                # AM-PM a volt squared of linear output amplitude


def output_of(pin_dbm):
    """(amplitude, phase in deg) of the synthetic output at an available drive."""
    linear = math.sqrt(2 * 50 * 1e-3 * 10 ** ((pin_dbm + GAIN_DB) / 10))
    return linear / (1 + (linear / VSAT) ** 4) ** 0.25, PM_DEG * linear ** 2


def synth_compress(folder):
    cycles = DWELL * len(LEVELS)
    t = np.arange(cycles * PER_CYCLE + 1) * T / PER_CYCLE
    times, levels = [0.0], [LEVELS[0]]
    for i, level in enumerate(LEVELS[1:], 1):
        times += [(i * DWELL - 0.5) * T, i * DWELL * T]
        levels += [LEVELS[i - 1], level]
    times.append(cycles * T)
    levels.append(LEVELS[-1])
    dbm = np.interp(t, times, levels)
    step = np.minimum((t / (DWELL * T)).astype(int), len(LEVELS) - 1)
    amplitude = np.array([output_of(level)[0] for level in LEVELS])[step]
    phase = np.radians([output_of(level)[1] for level in LEVELS])[step]
    w = 2 * np.pi * F0
    source = np.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10)) * np.sin(w * t)
    output = amplitude * np.sin(w * t + 0.7 + phase)
    vec = {"time": t, "v(dbm)": dbm, "v(src)": source, "v(rfout)": output}
    for stack, stage in (("drv", "xdrv"), ("out", "xout")):
        nodes = [np.zeros_like(t)]
        for swing in SWING:
            nodes.append(nodes[-1] + 1.1 + swing * output)
        vec[f"v(xpa.{stack}_e1_row)"] = nodes[0]
        vec[f"v(xpa.{stage}.c1)"] = nodes[1]
        vec[f"v(xpa.{stage}.c2)"] = nodes[2]
        vec[f"v(xpa.{stack}_c3_row)"] = nodes[3]
    write_raw(folder / "compress.raw", vec)
    (folder / "compress_plan.txt").write_text(
        f"f0_hz {F0:.10e}\nrsrc_ohm 50\nrload_ohm 50\ncycles {cycles}\n"
        f"steps {len(LEVELS)}\nsmall_steps {len(SMALL)}\n")


def test_compress_steps_ampm_and_vce(tmp_path):
    synth_compress(tmp_path)
    figures, steps = datasheet.compress_steps(tmp_path)
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert [step["pin"] for step in steps] == pytest.approx(LEVELS, abs=0.01)
    reference = np.mean([output_of(level)[1] for level in SMALL])
    for step, level in zip(steps, LEVELS):
        amplitude, phase = output_of(level)
        assert step["ampm"] == pytest.approx(phase - reference, abs=0.02)
        assert step["pout"] == pytest.approx(10 * math.log10(amplitude ** 2 / 100) + 30, abs=0.01)
        assert step["vce_max"] == pytest.approx(1.1 + max(SWING) * amplitude, abs=0.01)
        assert step["vce_min"] == pytest.approx(1.1 - max(SWING) * amplitude, abs=0.01)
        outside = not (0.4 <= 1.1 - max(SWING) * amplitude and 1.1 + max(SWING) * amplitude <= 2.0)
        assert step["extrapolated"] == outside
    assert any(step["extrapolated"] for step in steps)
    assert not all(step["extrapolated"] for step in steps)


def test_compress_steps_without_stack_nodes_fails(tmp_path):
    synth_compress(tmp_path)
    from measure.rawfile import read_raw
    vec = read_raw(tmp_path / "compress.raw")
    del vec["v(xpa.xout.c2)"]
    write_raw(tmp_path / "compress.raw", vec)
    with pytest.raises(DatasheetError, match="xout.c2"):
        datasheet.compress_steps(tmp_path)


def test_compress_steps_of_a_truncated_raw_fail(tmp_path):
    synth_compress(tmp_path)
    data = (tmp_path / "compress.raw").read_bytes()
    (tmp_path / "compress.raw").write_bytes(data[:len(data) // 2])
    with pytest.raises(DatasheetError, match="truncated"):
        datasheet.compress_steps(tmp_path)


# the results table

def small_run(tmp_path=None, name="papstack28", allow_missing=False):
    folder = CASES / "table"
    if tmp_path is not None:
        shutil.copytree(folder, tmp_path / "table")
        folder = tmp_path / "table"
    inputs = datasheet.Inputs(allow_missing, folder)
    return datasheet.load_run(name, "signoff/small.toml", folder / "papstack28" / "spec",
                              "signoff run signoff/small.toml, test", inputs, root=folder)


def table_of(run):
    lines = datasheet.table_lines([run], CORNERS)
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows[cells[0]] = cells[1:]
    return lines, rows


def test_table_limits_values_status_and_tags():
    lines, rows = table_of(small_run())
    assert lines[0] == "| Row | Limit | tt | slow_cold | fast_hot | Status | Netlist | Run |"
    assert rows["gain (dB)"] == ["at least 10", "22.52", "21.88", "", "met", "extracted core",
                                 "signoff run signoff/small.toml, test"]
    # worst of the samples: the largest against a maximum, at each corner
    assert rows["vce_dc_mismatch (%), worst of 3"][:5] == ["at most 8", "", "2.25", "2.5", "met"]
    assert rows["gain_sigma (dB), sigma of 3 samples"][1:6] == [
        "", "0.18", "0.35", "missed, pending", "extracted core"]
    assert rows["model_agreement (dB)"][1:6] == [
        "", "", "", "not measured, pending", "model against extracted core"]
    assert rows["psat (dBm), stretch"][:6] == ["at least 12", "13.19", "", "", "met, stretch",
                                               "extracted core"]
    assert rows["model_gain (dB)"][4:6] == ["met", "model"]
    assert rows["bias_window (mA)"][:5] == ["15 to 17", "16.02", "15.5", "16.9", "met"]


def test_table_extrapolation_tag():
    run = small_run()
    run["extrapolated"]["compress.psat_dbm"] = {"tt"}
    _, rows = table_of(run)
    assert rows["psat (dBm), stretch"][5] == "extracted core, extrapolation"
    run["extrapolated"]["compress.psat_dbm"] = {"fast_hot"}
    _, rows = table_of(run)
    assert rows["psat (dBm), stretch"][5] == "extracted core"


def test_core_tag_follows_the_netlist_column():
    spec = {"name": "output_stack_vce_dc", "figure": "dcop.vce_error_out_pct"}
    assert datasheet.netlist_tag("papstack28_core", spec, [{"netlist": "layout"}], False) == "extracted"
    assert datasheet.netlist_tag("papstack28_core", spec,
                                 [{"netlist": "layout"}, {"netlist": "schematic"}], False) == "schematic"
    transistor = {"name": "op1db_transistor", "figure": "model.op1db_transistor_dbm"}
    assert datasheet.netlist_tag("papstack28", transistor, [], False) == "extracted core"


def test_row_absent_from_the_run_fails_unless_allowed(tmp_path):
    run_folder = tmp_path / "table" / "papstack28" / "spec"
    small_run(tmp_path)
    table = run_folder / "table.md"
    table.write_text("\n".join(line for line in table.read_text().splitlines()
                               if "bias current" not in line) + "\n")
    values = run_folder / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines()
                                if not line.startswith("bias_window")) + "\n")
    inputs = datasheet.Inputs(False, tmp_path)
    with pytest.raises(DatasheetError, match="bias_window"):
        datasheet.load_run("papstack28", "signoff/small.toml", run_folder, "test", inputs,
                           root=tmp_path / "table")
    inputs = datasheet.Inputs(True, tmp_path)
    run = datasheet.load_run("papstack28", "signoff/small.toml", run_folder, "test", inputs,
                             root=tmp_path / "table")
    _, rows = table_of(run)
    assert rows["bias_window (mA)"][1:5] == ["", "", "", "not in this run"]
    assert "bias_window" in inputs.of("table")[0]


def test_unknown_row_in_values_fails(tmp_path):
    small_run(tmp_path)
    values = tmp_path / "table" / "papstack28" / "spec" / "values.csv"
    values.write_text(values.read_text() + "noise,tt,1.0,dB,schematic\n")
    with pytest.raises(DatasheetError, match="noise"):
        small_run_again(tmp_path)


def test_garbled_place_in_values_fails(tmp_path):
    small_run(tmp_path)
    values = tmp_path / "table" / "papstack28" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("slow_cold sample 2", "slow_cold sample two"))
    with pytest.raises(DatasheetError, match="sample two"):
        small_run_again(tmp_path)


def test_a_drawn_block_simulated_from_its_schematic_fails(tmp_path):
    small_run(tmp_path)
    report = tmp_path / "table" / "papstack28" / "report.json"
    report.write_text(report.read_text().replace('"match: simulated', '"match, stack: simulated'))
    with pytest.raises(DatasheetError, match="expected match"):
        small_run_again(tmp_path)


def test_partial_run_fails(tmp_path):
    small_run(tmp_path)
    report = tmp_path / "table" / "papstack28" / "report.json"
    report.write_text(report.read_text().replace('"OPEN"', '"PARTIAL"'))
    with pytest.raises(DatasheetError, match="not a whole run"):
        small_run_again(tmp_path)


def small_run_again(tmp_path):
    folder = tmp_path / "table"
    return datasheet.load_run("papstack28", "signoff/small.toml", folder / "papstack28" / "spec",
                              "test", datasheet.Inputs(False, folder), root=folder)


def test_check_against_table():
    values = [{"row": "s21", "where": "tt", "value": 22.556}]
    datasheet.check_against_table(values, "s21", "tt", 22.5561, "band file")
    with pytest.raises(DatasheetError, match="not from one run"):
        datasheet.check_against_table(values, "s21", "tt", 22.6, "band file")
    with pytest.raises(DatasheetError, match="no s21 at fast_hot"):
        datasheet.check_against_table(values, "s21", "fast_hot", 22.6, "band file")


# the results block

def test_results_block_is_replaced(tmp_path):
    path = tmp_path / "README.md"
    path.write_text(f"# title\n\n{datasheet.BEGIN}\nold table\n{datasheet.END}\n\nmore\n")
    text = datasheet.spliced(path, ["| new |"])
    assert text == f"# title\n\n{datasheet.BEGIN}\n| new |\n{datasheet.END}\n\nmore\n"


@pytest.mark.parametrize("body", ["no markers here\n", f"{datasheet.BEGIN}\nno end\n",
                                  f"{datasheet.END}\n{datasheet.BEGIN}\n"])
def test_results_block_without_markers_fails(tmp_path, body):
    path = tmp_path / "README.md"
    path.write_text(body)
    with pytest.raises(DatasheetError, match="needs one"):
        datasheet.spliced(path, ["| new |"])


def test_command_fails_on_a_missing_build(tmp_path, capsys):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"{datasheet.BEGIN}\n{datasheet.END}\n")
    status = datasheet.main([str(tmp_path / "build"), "--datasheet", str(sheet),
                             "--plots", str(tmp_path), "--records", str(tmp_path)])
    assert status == 1
    assert "missing" in capsys.readouterr().err
    assert sheet.read_text() == f"{datasheet.BEGIN}\n{datasheet.END}\n"
    assert not list(tmp_path.glob("*.png"))


def test_sweep_points_give_the_worst_in_both_orders():
    corners = ["tt", "fast_hot"]
    spec = {"name": "vce_vswr_max", "max": 2.0, "unit": "V", "at": {"vswr_phase": [0, 45]}}
    for values in ([1.87, 2.09], [2.09, 1.87]):
        rows = [{"where": f"fast_hot vswr_phase={phase}", "value": value}
                for phase, value in zip((0, 45), values)]
        assert datasheet.corner_values(spec, rows, corners) == {"fast_hot": datasheet.format_value(2.09)}
    spec_min = dict(spec, min=1.0)
    del spec_min["max"]
    rows = [{"where": "fast_hot vswr_phase=0", "value": 1.5}, {"where": "fast_hot vswr_phase=45", "value": 1.2}]
    assert datasheet.corner_values(spec_min, rows, corners) == {"fast_hot": datasheet.format_value(1.2)}
    assert datasheet.row_label(spec).endswith("worst of 2 points")
    single = {"name": "op1db_slow_hot", "unit": "dBm", "min": 7, "at": {"temp": [85]}}
    assert datasheet.row_label(single) == "op1db_slow_hot (dBm), at temp=85"
    rows = [{"where": "slow_cold temp=85.0", "value": 5.53}]
    assert datasheet.corner_values(single, rows, ["tt", "slow_cold"]) == {"slow_cold": datasheet.format_value(5.53)}


def test_sweep_at_an_unknown_corner_fails():
    with pytest.raises(DatasheetError, match="unknown place"):
        datasheet.parse_where("warm vswr_phase=0", ["tt"])
