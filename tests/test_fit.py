# ==================================================================================================
# test_fit.py: known answers for the model fit and its log checks
# ==================================================================================================
import math
import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "fit"
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
from fit import FitError  # noqa: E402

UNIT = {"ru": 5000.0, "ru_tc1": 4.8e-4, "ru_tc2": 1.2e-6}

REFERENCE = {"k_r1": 1.002, "k_r2": 0.998, "veb_g0": 1.10, "veb_nom": 0.72, "veb_xti": 5.0,
             "vos_a": 1.2e-3, "vos_a_tc1": 1.5e-4, "vos_a_tc2": 2e-7,
             "kb": 1.946, "kb_tc": 2e-6, "n_e": 1.05, "n_e_tc1": 1.6e-5, "n_e_tc2": -5e-7,
             "vos_p": 7e-5, "vos_p_tc1": -2e-5, "vos_p_tc2": -6e-8,
             "k_a": 1.0001, "k_p": 0.9994, "iref_sv": -3.6e-4,
             "k_vcc": 0.99999, "k_vref": 1.0002, "k_vref_tc": -6e-7, "k_vref_sv": 6.8e-4,
             "k_ib": 1.0002, "k_ib_tc": -1.7e-7, "k_ib_sv": 1.7e-4, "g_ib": 3.4e-5, "v_knee": 0.073}

REGULATOR = {"k_r": 1.001, "stack": 2.0001, "vos": 2.2e-3, "vos_tc1": 4.5e-5, "vos_tc2": 4e-8,
             "vos_sv": 6e-4, "a_ea": 98.0, "a_ea_tc": 2.3e-3, "s_pass": 0.097,
             "s_pass_tc": 1.5e-3, "i_knee": 2.5e-5}

NAMES = ["vreset_v", "vcc_v"]


def check(fitted, true, rel=1e-6, absolute=1e-12):
    for name, value in true.items():
        assert fitted[name] == pytest.approx(value, rel=rel, abs=absolute), name


# ---- Synthetic block runs

def reference_run(true):
    points = fit.ref_conditions()
    data = []
    for temp, vdd, column in points:
        dt, dv = temp - fit.T_NOM, vdd - fit.VDD_NOM
        ru = float(fit.unit_ohms(true, [temp])[0])
        ia, ip = (float(x[0]) for x in fit.reference_terms(true, [temp]))
        vt = float(fit.thermal_voltage(temp))
        v_ea = float(fit.veb_law(true, [temp])[0])
        v_ec = 0.60 - 2e-3 * dt
        i_qb = true["kb"] * (1 + true["kb_tc"] * dt) * ia
        n_e = true["n_e"] * (1 + true["n_e_tc1"] * dt + true["n_e_tc2"] * dt * dt)
        i_reset = (true["k_a"] * ia + true["k_p"] * ip) * (1 + true["iref_sv"] * dv)
        pin = column - 0.03
        i_ib = (fit.N_IB * true["k_ib"] * (1 + true["k_ib_tc"] * dt + true["k_ib_sv"] * dv) * i_reset
                * (1 + true["g_ib"] * (pin - fit.COLUMN_V)) * (1 - math.exp(-pin / true["v_knee"])))
        data.append({
            "v_avdd": vdd, "v_ea": v_ea, "v_eb": v_ec + n_e * vt * math.log(fit.AREA_C * i_qb / ip),
            "v_ec": v_ec, "v_r1p": v_ea + true["vos_a"] + true["vos_a_tc1"] * dt + true["vos_a_tc2"] * dt * dt,
            "v_r2p": v_ec + ip * true["k_r2"] * fit.N_R2 * ru, "i_a": ia, "i_qb": i_qb, "i_p": ip,
            "i_reset": i_reset, "i_vcc": true["k_vcc"] * i_reset, "i_ea1": 1.04 * i_reset,
            "i_ea2": 1.04 * i_reset,
            "v_vref": true["k_vref"] * (1 + true["k_vref_tc"] * dt + true["k_vref_sv"] * dv)
                      * fit.N_R3 * ru * i_reset,
            "i_ib0": i_ib, "i_ib1": i_ib, "v_ib0": pin})
    return points, data


def regulator_run(true, units):
    points = fit.reg_conditions()
    data, feed = [], []
    for temp, vdd, load in points:
        dt, dv = temp - fit.T_NOM, vdd - fit.VDD_NOM
        ru = float(fit.unit_ohms(UNIT, [temp])[0])
        current = 5.1e-6 * (1 - 1e-3 * dt)
        v_r0 = true["k_r"] * units * ru * current
        swing = true["s_pass"] * (1 + true["s_pass_tc"] * dt) * math.log1p(load / true["i_knee"])
        avdd = vdd - 2 * load
        vsg = 0.80 - 2e-3 * dt - 0.02 * dv + swing
        error = (true["vos"] + true["vos_tc1"] * dt + true["vos_tc2"] * dt * dt + true["vos_sv"] * dv
                 - swing * (1 + true["a_ea_tc"] * dt) / true["a_ea"])
        point = {"v_avdd": avdd}
        for suffix in ("", "_c"):
            point.update({"v_r0" + suffix: v_r0, "v_vr" + suffix: v_r0, "v_vfb" + suffix: v_r0 + error,
                          "v_out" + suffix: true["stack"] * (v_r0 + error), "v_gate" + suffix: avdd - vsg})
        data.append(point)
        feed.append(current)
    return points, data, feed


# ---- Laws and fits

def test_unit_law_recovered():
    temps = fit.FIT_TEMPS
    ohms = fit.unit_ohms(UNIT, temps)
    check(fit.fit_unit(temps, ohms), UNIT, rel=1e-9)


def test_veb_law_recovered():
    true = {"veb_g0": 1.12, "veb_nom": 0.71, "veb_xti": 4.2}
    temps = fit.FIT_TEMPS
    check(fit.fit_veb(temps, fit.veb_law(true, temps)), true, rel=1e-8)


def test_ip_solves_the_ptat_loop():
    vt, r2, n_e, kb, vos_p, ip = 0.02585, 20e3, 1.05, 1.95, 1e-4, 3.1e-6
    ia = ip * math.exp((ip * r2 - vos_p) / (n_e * vt)) / (fit.AREA_C * kb)
    assert float(fit.solve_ip(np.array([ia]), r2, n_e, kb, vos_p, vt)[0]) == pytest.approx(ip, rel=1e-12)


def test_reference_recovered():
    points, data = reference_run(dict(UNIT, **REFERENCE))
    check(fit.fit_reference(points, data, UNIT), REFERENCE, rel=1e-5)


@pytest.mark.parametrize("units, suffix", [(fit.N_R0, ""), (fit.N_RVCC, "_c")])
def test_regulator_recovered(units, suffix):
    points, data, feed = regulator_run(REGULATOR, units)
    check(fit.fit_regulator(points, data, feed, UNIT, units, suffix), REGULATOR, rel=1e-6)


def test_fit_refuses_data_that_fix_too_little():
    with pytest.raises(FitError):
        fit.fit_unit([27, 27, 27], [5e3, 5e3, 5e3])
    with pytest.raises(FitError):
        fit.fit_unit([0, 70], [4.9e3, 5.1e3])


def test_sink_without_knee_fails():
    points, data = reference_run(dict(UNIT, **REFERENCE))
    for point, row in zip(points, data):
        if point[2] == fit.IB_KNEE_PIN:
            row["i_ib0"] *= 1.001 / (1 - math.exp(-row["v_ib0"] / REFERENCE["v_knee"]))
    with pytest.raises(FitError):
        fit.fit_reference(points, data, UNIT)


def test_regulator_names_in_the_model():
    names = fit.regulator_params(REGULATOR, "vcc")
    assert names["k_rvcc"] == REGULATOR["k_r"]
    assert names["a_ea_vcc_tc"] == REGULATOR["a_ea_tc"]
    assert set(fit.regulator_params(REGULATOR, "reset")) <= set(fit.UNITS)


def test_params_file_needs_every_parameter(tmp_path):
    with pytest.raises(FitError):
        fit.write_params({"ru": 5e3}, tmp_path / "params.txt", "test")


# ---- Worst picks

@pytest.mark.parametrize("errors, index", [([0.1, -0.5, 0.3], 1), ([0.3, -0.5, 0.1], 1),
                                           ([-0.2, 0.4], 1), ([0.4, -0.2], 0)])
def test_worst_takes_the_largest_magnitude(errors, index):
    assert fit.worst(errors) == (index, errors[index])


@pytest.mark.parametrize("order", [1, -1])
def test_compare_takes_the_largest_difference(order):
    whole = [{"vreset_v": 2.700}, {"vreset_v": 2.710}, {"vreset_v": 2.690}]
    model = [{"vreset_v": 2.7001}, {"vreset_v": 2.7072}, {"vreset_v": 2.6905}][::order]
    whole = whole[::order]
    index, error = fit.compare(model, whole, "vreset_v")
    assert whole[index]["vreset_v"] == 2.710
    assert error == pytest.approx(-2.8e-3)


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(FitError):
        fit.worst([])
    with pytest.raises(FitError):
        fit.worst([1e-3, float("nan")])


# ---- Logs

def test_points_read():
    points = fit.parse_points((CASES / "points_ok.log").read_text(), NAMES, 2)
    assert points[0]["vreset_v"] == 2.7014338817
    assert points[1]["vcc_v"] == 4.2010050629


@pytest.mark.parametrize("name", ["points_error.log", "points_missing.log", "points_garbled.log",
                                  "points_short.log", "points_transient.log", "points_order.log",
                                  "points_twice.log", "empty.log"])
def test_bad_log_fails(name):
    with pytest.raises(FitError):
        fit.parse_points((CASES / name).read_text(), NAMES, 2)


def test_log_with_more_points_than_asked_fails():
    with pytest.raises(FitError):
        fit.parse_points((CASES / "points_ok.log").read_text(), NAMES, 1)


def fake_ngspice(folder, text, code):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in text) + f"exit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)


def signoff_env(monkeypatch, folder):
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    for key, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_TEMP", "27"),
                       ("SIGNOFF_VDD", "5.0"), ("SIGNOFF_DVDD", "1.8"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(key, str(value))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)


@pytest.mark.parametrize("text, code", [(["Error: unknown subckt: ref_core"], 0), ([], 0),
                                        (["@point 0", "ru_ohm = 5.0e+03"], 1),
                                        (["@point 0", "ru_ohm = 5.0e+03"], 0)])
def test_main_fails_on_a_bad_simulation(tmp_path, monkeypatch, text, code):
    fake_ngspice(tmp_path, text, code)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    signoff_env(monkeypatch, tmp_path)
    assert fit.main(["--out", str(tmp_path / "run")]) == 1


def test_main_fails_outside_signoff(tmp_path, monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert fit.main(["--out", str(tmp_path)]) == 1


def test_main_fails_on_a_missing_header(tmp_path, monkeypatch):
    signoff_env(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "no_such_header.spice"))
    assert fit.main(["--out", str(tmp_path / "run")]) == 1


# ---- Sweep

def write_sweep(root, corner, vreset):
    folder = root / "spec" / "model_sweep" / corner
    folder.mkdir(parents=True)
    points = fit.sweep_conditions()
    rows = [{"vreset_v": v, "vcc_v": 4.2, "vref_v": 0.64, "ib0_ua": 30.7} for v in vreset]
    (folder / "model_sweep.csv").write_text("\n".join(fit.sweep_rows(corner, points, rows)) + "\n")


def test_sweep_range_in_both_orders(tmp_path, capsys):
    count = len(fit.sweep_conditions())
    rising = np.linspace(2.65, 2.75, count)
    write_sweep(tmp_path, "tt", rising)
    write_sweep(tmp_path, "ff_hot", rising[::-1] - 0.01)
    csv = tmp_path / "sweep" / "model_sweep.csv"
    assert fit.merge_sweep(tmp_path, ["tt", "ff_hot"], csv, "test run") == 0
    out = capsys.readouterr().out
    assert "tt: VRESET 2.6500 to 2.7500 V" in out
    assert "ff_hot: VRESET 2.6400 to 2.7400 V" in out
    lines = csv.read_text().splitlines()
    assert lines[0] == "# model: test run"
    assert lines[1] == fit.SWEEP_HEADER
    assert len(lines) == 2 + 2 * count


def test_sweep_window_breach_is_printed(tmp_path, capsys):
    values = np.full(len(fit.sweep_conditions()), 2.70)
    values[17] = 2.79
    write_sweep(tmp_path, "tt", values)
    fit.merge_sweep(tmp_path, ["tt"], tmp_path / "out.csv", "test run")
    assert "tt: VRESET 2.7000 to 2.7900 V against 2.619-2.781 V, OUTSIDE" in capsys.readouterr().out


def test_sweep_missing_corner_fails(tmp_path, capsys):
    write_sweep(tmp_path, "tt", np.full(len(fit.sweep_conditions()), 2.70))
    assert fit.merge_sweep(tmp_path, ["tt", "ss_cold"], tmp_path / "out.csv", "test run") == 1
    assert "ss_cold: FAILED" in capsys.readouterr().out


@pytest.mark.parametrize("name, corner", [("sweep_garbled.csv", "tt"), ("sweep_other_corner.csv", "tt")])
def test_bad_sweep_file_fails(name, corner):
    with pytest.raises(FitError):
        fit.read_sweep(CASES / name, corner)


# ---- The compiled model against its equations

def expected_outputs(params, temp, vdd, load):
    """VRESET, VCC and VREF of the model's equations, written out here once more."""
    dt = temp - fit.T_NOM
    ru = float(fit.unit_ohms(params, [temp])[0])
    ifeed = 5e-6
    for _ in range(3):
        avdd = vdd - (2 * load + ifeed)
        dv = avdd - fit.VDD_NOM
        iref = float(fit.iref_model(params, [temp], [avdd])[0])
        ifeed = params["k_vref"] * (1 + params["k_vref_tc"] * dt + params["k_vref_sv"] * dv) * iref
    out = {"vref_v": ifeed * fit.N_R3 * ru}
    for side, units, current in (("reset", fit.N_R0, iref), ("vcc", fit.N_RVCC, params["k_vcc"] * iref)):
        resistor = params["k_r0"] if side == "reset" else params["k_rvcc"]
        swing = (params[f"s_pass_{side}"] * (1 + params[f"s_pass_{side}_tc"] * dt)
                 * math.log1p(load / params[f"i_knee_{side}"]))
        error = (params[f"vos_{side}"] + params[f"vos_{side}_tc1"] * dt + params[f"vos_{side}_tc2"] * dt * dt
                 + params[f"vos_{side}_sv"] * dv - swing * (1 + params[f"a_ea_{side}_tc"] * dt)
                 / params[f"a_ea_{side}"])
        out[f"{side}_v"] = params[f"stack_{side}"] * (resistor * units * ru * current + error)
    return out


def test_compiled_model_follows_its_equations(tmp_path):
    params = dict(UNIT, **REFERENCE)
    params.update(fit.regulator_params(REGULATOR, "reset"))
    params.update(fit.regulator_params(dict(REGULATOR, stack=3.0002, k_r=0.999), "vcc"))
    osdi = fit.compile_model(str(tmp_path))
    points = [(0, 4.75, 0.0), (27, 5.0, 1e-3), (70, 5.25, 1e-3)]
    text = fit.model_deck(osdi, fit.model_card(params), points)
    model = fit.parse_points(fit.run_deck(text, "model", str(tmp_path)), fit.CHECK_NAMES, len(points))
    for point, row in zip(points, model):
        expected = expected_outputs(params, *point)
        assert row["vreset_v"] == pytest.approx(expected["reset_v"], abs=20e-6), point
        assert row["vcc_v"] == pytest.approx(expected["vcc_v"], abs=30e-6), point
        assert row["vref_v"] == pytest.approx(expected["vref_v"], abs=5e-6), point
