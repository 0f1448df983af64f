# ==================================================================================================
# test_plots.py: known answers for the datasheet measurements
# ==================================================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
sys.path.insert(0, str(ROOT / "benches"))
sys.dont_write_bytecode = True

import plots  # noqa: E402
from plots import DataError  # noqa: E402


# ---- wrdata files

def test_wrdata_columns_by_name():
    data = plots.read_wrdata(CASES / "loop_known.dat", ["frequency", "gain_db", "phase_deg"])
    assert list(data["frequency"]) == [10, 100, 1e3, 1e4, 1e5]
    assert data["phase_deg"][2] == -135


@pytest.mark.parametrize("name", ["loop_garbled.dat", "loop_nan.dat", "no_such_file.dat"])
def test_wrdata_bad_file_fails(name):
    with pytest.raises(DataError):
        plots.read_wrdata(CASES / name, ["frequency", "gain_db", "phase_deg"])


def test_wrdata_missing_column_fails():
    with pytest.raises(DataError, match="no column"):
        plots.read_wrdata(CASES / "loop_known.dat", ["frequency", "vcc_psrr_db"])


def test_wrdata_header_only_fails(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text(" frequency gain_db\n")
    with pytest.raises(DataError):
        plots.read_wrdata(path, ["frequency", "gain_db"])


# ---- Printed figures

def test_figures_read_once():
    figures = plots.read_figures(CASES / "spec_mismatch" / "dc" / "tt_iload_0_sample_2" / "run.log",
                                 ["vreset_v", "vcc_v"])
    assert figures == {"vreset_v": 2.71, "vcc_v": 4.22}


@pytest.mark.parametrize("name", ["vreset_v", "vcc_v", "vref_v", "ib0_ua"])
def test_figures_garbled_fail(name):
    # vreset_v printed twice, vcc_v nan, vref_v not a number, ib0_ua absent
    with pytest.raises(DataError):
        plots.read_figures(CASES / "run_garbled.log", [name])


def test_curve_agrees_with_printed_figure(tmp_path):
    (tmp_path / "run.log").write_text("vreset_db = 57.40\n")
    plots.check_printed(tmp_path, "vreset_db", 57.45, 0.1, "rejection")
    plots.check_printed(tmp_path, "vreset_db", 57.35, 0.1, "rejection")
    with pytest.raises(DataError, match="57.600 from the curve, 57.400 printed"):
        plots.check_printed(tmp_path, "vreset_db", 57.6, 0.1, "rejection")
    with pytest.raises(DataError):
        plots.check_printed(tmp_path, "vreset_db", -57.4, 0.1, "rejection")


def test_relative_agreement_scales_with_the_printed_figure(tmp_path):
    (tmp_path / "run.log").write_text("vreset_uvrms = 64.0\n")
    plots.check_printed(tmp_path, "vreset_uvrms", 65.2, 0.02, "noise", relative=True)
    with pytest.raises(DataError):
        plots.check_printed(tmp_path, "vreset_uvrms", 65.4, 0.02, "noise", relative=True)
    with pytest.raises(DataError):
        plots.check_printed(tmp_path, "vreset_uvrms", 32.0, 0.02, "noise", relative=True)


def test_printed_figure_missing_fails(tmp_path):
    (tmp_path / "run.log").write_text("vcc_db = 57.4\n")
    with pytest.raises(DataError):
        plots.check_printed(tmp_path, "vreset_db", 57.4, 0.1, "rejection")


# ---- Noise

def test_flat_noise_rms():
    data = plots.read_wrdata(CASES / "noise_flat.dat", ["frequency", "onoise_spectrum"])
    rms = plots.band_rms(data["frequency"], data["onoise_spectrum"], 10, 100e3)
    assert rms == pytest.approx(100e-9 * math.sqrt(99990), rel=1e-9)


def test_noise_band_ignores_points_outside():
    data = plots.read_wrdata(CASES / "noise_step.dat", ["frequency", "onoise_spectrum"])
    rms = plots.band_rms(data["frequency"], data["onoise_spectrum"], 10, 100e3)
    assert rms == pytest.approx(200e-9 * math.sqrt(99990), rel=1e-9)


def test_noise_band_not_covered_fails():
    data = plots.read_wrdata(CASES / "noise_flat.dat", ["frequency", "onoise_spectrum"])
    with pytest.raises(DataError):
        plots.band_rms(data["frequency"], data["onoise_spectrum"], 1, 100e3)


# ---- Loop gain

def test_phase_margin_known_curve():
    data = plots.read_wrdata(CASES / "loop_known.dat", ["frequency", "gain_db", "phase_deg"])
    fc, margin = plots.phase_margin(data["frequency"], data["gain_db"], data["phase_deg"])
    assert fc == pytest.approx(10 ** 2.5, rel=1e-9)
    assert margin == pytest.approx(65.0, abs=1e-9)


def test_phase_margin_two_pole_loop():
    frequency = np.logspace(1, 8, 141)
    loop = 1000 / ((1 + 1j * frequency / 100) * (1 + 1j * frequency / 1e5))
    gain_db = 20 * np.log10(np.abs(loop))
    phase_deg = np.degrees(np.unwrap(np.angle(loop)))
    fc, margin = plots.phase_margin(frequency, gain_db, phase_deg)
    # exact crossover of the same loop
    x = np.logspace(3, 6, 300001)
    exact_fc = x[np.argmin(np.abs(1000 / np.abs((1 + 1j * x / 100) * (1 + 1j * x / 1e5)) - 1))]
    exact_margin = 180 - np.degrees(np.arctan(exact_fc / 100) + np.arctan(exact_fc / 1e5))
    assert fc == pytest.approx(exact_fc, rel=0.01)
    assert margin == pytest.approx(exact_margin, abs=0.5)
    assert 45 < margin < 60


def test_loop_that_never_crosses_fails():
    data = plots.read_wrdata(CASES / "loop_never_crosses.dat", ["frequency", "gain_db", "phase_deg"])
    with pytest.raises(DataError):
        plots.phase_margin(data["frequency"], data["gain_db"], data["phase_deg"])


def test_value_at_one_kilohertz():
    data = plots.read_wrdata(CASES / "loop_known.dat", ["frequency", "gain_db", "phase_deg"])
    assert plots.log_interp(data["frequency"], data["gain_db"], 1e3) == -20.0
    assert plots.log_interp(data["frequency"], data["gain_db"], 10 ** 1.5) == pytest.approx(30.0)
    with pytest.raises(DataError):
        plots.log_interp(data["frequency"], data["gain_db"], 1e6)


# ---- Load step

def test_step_known_answer():
    data = plots.read_wrdata(CASES / "step_known.dat", ["time", "v(vreset)", "v(vcc)"])
    vreset = plots.step_response(data["time"], data["v(vreset)"], 100e-6, 500e-6)
    assert vreset["dip_mv"] == pytest.approx(10.0)
    assert vreset["change_mv"] == pytest.approx(8.0)
    assert vreset["overshoot_mv"] == pytest.approx(3.0)
    assert vreset["recovery_us"] == pytest.approx(20.0)
    vcc = plots.step_response(data["time"], data["v(vcc)"], 100e-6, 500e-6)
    assert vcc["dip_mv"] == pytest.approx(15.0)
    assert vcc["change_mv"] == pytest.approx(12.0)
    assert vcc["overshoot_mv"] == pytest.approx(4.0)


def test_step_upside_down_reads_negative():
    data = plots.read_wrdata(CASES / "step_known.dat", ["time", "v(vreset)"])
    mirrored = 5.4 - data["v(vreset)"]
    figures = plots.step_response(data["time"], mirrored, 100e-6, 500e-6)
    assert figures["change_mv"] == pytest.approx(-8.0)
    assert figures["dip_mv"] == pytest.approx(0.0, abs=1e-9)


def test_step_not_settled_fails():
    time = np.array([0, 100e-6, 500e-6, 600e-6, 700e-6])
    volts = np.array([2.7, 2.7, 2.69, 2.695, 2.698])
    with pytest.raises(DataError, match="not settled"):
        plots.step_response(time, volts, 100e-6, 500e-6)


def test_step_without_falling_edge_fails():
    with pytest.raises(DataError):
        plots.step_response(np.array([0, 100e-6, 400e-6]), np.array([2.7, 2.7, 2.69]), 100e-6, 500e-6)


# ---- Column sinks

def test_window_change_both_orders():
    data = plots.read_wrdata(CASES / "ib_sweep.dat", ["pin0_v", "ib0_ua", "pin1_v", "ib1_ua"])
    # IB0 rises across the window, IB1 falls; the points outside 0.6-4.5 V must not count
    assert plots.window_change(data["pin0_v"], data["ib0_ua"], 0.6, 4.5) == pytest.approx(2.0)
    assert plots.window_change(data["pin1_v"], data["ib1_ua"], 0.6, 4.5) == pytest.approx(100 / 30)
    reversed_pin, reversed_current = data["pin1_v"][::-1], data["ib1_ua"][::-1]
    assert plots.window_change(reversed_pin, reversed_current, 0.6, 4.5) == pytest.approx(100 / 30)


def test_window_change_interpolates_the_ends():
    pin = np.array([0.5, 0.7, 4.4, 4.6])
    current = np.array([29.0, 31.0, 31.0, 33.0])
    # 30 uA at 0.6 V and 32 uA at 4.5 V
    assert plots.window_change(pin, current, 0.6, 4.5) == pytest.approx(2 / 30 * 100)


def test_window_not_covered_fails():
    with pytest.raises(DataError):
        plots.window_change(np.array([1.0, 2.0]), np.array([30.0, 30.0]), 0.6, 4.5)


# ---- Mismatch and extremes

def test_sample_stats():
    mean, sigma = plots.sample_stats([2.70, 2.71, 2.72])
    assert mean == pytest.approx(2.71)
    assert sigma == pytest.approx(0.01)
    with pytest.raises(DataError):
        plots.sample_stats([2.7])


def test_worst_both_orders():
    figures = {"0 mA": 89.9, "1 mA": 58.8}
    assert plots.worst(figures) == ("1 mA", 58.8)
    assert plots.worst(dict(reversed(list(figures.items())))) == ("1 mA", 58.8)
    assert plots.worst(figures, lowest=False) == ("0 mA", 89.9)
    assert plots.worst(dict(reversed(list(figures.items()))), lowest=False) == ("0 mA", 89.9)


def test_sweep_extremes_both_orders():
    model, rows = plots.read_sweep(CASES / "model_sweep.csv")
    assert model.startswith("hand-made sample")
    for ordered in (rows, rows[::-1]):
        low, high = plots.extremes(ordered, "vreset_v")
        assert (low["corner"], low["vreset_v"]) == ("ff_hot", 2.6840)
        assert (high["corner"], high["vreset_v"]) == ("ss_cold", 2.7230)
        low, high = plots.extremes([row for row in ordered if row["corner"] == "tt"], "vcc_v")
        assert (low["temp_c"], low["vcc_v"]) == (0, 4.1930)
        assert (high["temp_c"], high["vcc_v"]) == (70, 4.2150)


@pytest.mark.parametrize("name", ["sweep_bad_header.csv", "sweep_no_model.csv", "sweep_garbled.csv",
                                  "sweep_short_row.csv", "no_such_sweep.csv"])
def test_bad_sweep_fails(name):
    with pytest.raises(DataError):
        plots.read_sweep(CASES / name)


# ---- Run folders and the signoff output

def test_run_folders_by_condition():
    folders = plots.run_folders(CASES / "spec_mismatch", "dc", "tt")
    assert folders[""].name == "tt"
    assert folders["iload=0.001 sample=3"].name == "tt_iload_0.001_sample_3"
    assert folders["iload=0 temp=27 vdd=5.25"].name == "tt_iload_0_temp_27_vdd_5.25"
    with pytest.raises(DataError):
        plots.run_folders(CASES / "spec_mismatch", "dc", "ss_cold")
    with pytest.raises(DataError):
        plots.run_folders(CASES / "spec_mismatch", "noise", "tt")


def test_netlist_label():
    extracted = "Not a sign-off. Schematic of iref_gen, bias_mirror, reg_vreset, ea_fc, reg_vcc; runs in x/spec"
    schematic = "Not a sign-off. Schematic of ref_core, iref_gen, bias_mirror; runs in x/spec"
    assert "reference core extracted" in plots.netlist_of(extracted)
    assert "every block schematic" in plots.netlist_of(schematic)
    with pytest.raises(DataError):
        plots.netlist_of("no closing line")


# ---- Whole plots from hand-made run folders

def fake_sim(spec):
    def run(bench, out, extra):
        return f"signoff sim {plots.CONFIG} {bench} --corner tt", "hand-made runs", spec
    return run


def test_noise_plot_from_run_folders(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "signoff_sim", fake_sim(CASES / "spec_noise"))
    summary = plots.plot_noise(tmp_path / "build", tmp_path, "test")
    assert summary == {"noise 0 mA": "31.6 uVrms", "noise 1 mA": "63.2 uVrms"}
    assert (tmp_path / "noise_vreset.png").stat().st_size < 100_000


def test_noise_plot_disagreeing_total_fails(tmp_path, monkeypatch):
    spec = tmp_path / "spec"
    for load in ("0.0", "0.001"):
        folder = spec / "curve_noise" / f"tt_iload_{load}"
        folder.mkdir(parents=True)
        (folder / "curve_noise.dat").write_text((CASES / "noise_flat.dat").read_text())
        (folder / "run.log").write_text("vreset_uvrms = 63.2424\n")
    monkeypatch.setattr(plots, "signoff_sim", fake_sim(spec))
    with pytest.raises(DataError, match="printed"):
        plots.plot_noise(tmp_path / "build", tmp_path, "test")


def test_mismatch_plot_from_run_folders(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "signoff_sim", fake_sim(CASES / "spec_mismatch"))
    summary = plots.plot_mismatch(tmp_path / "build", tmp_path, "test", 3)
    assert summary["mismatch VRESET 0 mA"] == "mean 2.7100 V, sigma 10.00 mV"
    assert summary["mismatch VCC 1 mA"] == "mean 4.2100 V, sigma 20.00 mV"
    assert (tmp_path / "mismatch_hist.png").is_file()


def test_mismatch_plot_missing_sample_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "signoff_sim", fake_sim(CASES / "spec_mismatch"))
    with pytest.raises(DataError, match="sample=4"):
        plots.plot_mismatch(tmp_path / "build", tmp_path, "test", 4)


def test_model_plot_from_sample(tmp_path):
    summary = plots.plot_model_sweep(CASES / "model_sweep.csv", tmp_path, "test")
    assert summary["model VRESET ff_hot"] == "2.6840-2.6950 V"
    assert summary["model VCC ss_cold"] == "4.2190-4.2380 V"
    assert (tmp_path / "vout_temp_model.png").stat().st_size < 100_000
