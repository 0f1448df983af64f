#!/usr/bin/env python3
# ==================================================================================================
# fit.py: fits the Verilog-A model of Cravix from block runs
# ==================================================================================================
import argparse
import datetime
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VA_SOURCE = os.path.join(ROOT, "model", "cravix.va")

# ---- Design constants
T_NOM = 27.0             # C, reference temperature of every fitted law
VDD_NOM = 5.0            # V
N_R1, N_R2, N_R0, N_RVCC, N_R3 = 74, 4, 53, 55, 25
N_IB = 6                 # units of IREF in each column sink
CODE_ZERO = "avdd 0 0 0 0 0 avdd avdd avdd avdd"   # reg_vreset select lines at code 0, sel4..0 selb4..0
AREA_C = 8               # Q_c : Q_b emitter ratio
N_RESET, N_VCC = 2, 3    # diodes in each stack
K_BOLTZ_Q = 8.617333262e-5   # V/K
KELVIN = 273.15

# ---- Fit and check conditions
FIT_TEMPS = [0, 10, 20, 27, 35, 45, 55, 62, 70]
FIT_VDDS = [4.75, 5.0, 5.25]
FIT_LOADS = [0.0, 0.5e-3, 1e-3]
IB_PINS = [0.6, 2.5, 4.5]          # V on the column line for the sinks' output conductance
IB_KNEE_PIN = 0.3                  # V on the column line for the sinks' knee
CHECK_TEMPS = [0, 27, 70]
CHECK_VDDS = [4.75, 5.25]
CHECK_LOADS = [0.0, 1e-3]
COLUMN_V = 2.5                     # column line behind 1 kOhm, as the board
SWEEP_VDDS = [4.75, 5.0, 5.25]
SWEEP_LOADS_MA = [0.0, 1.0]
VRESET_WINDOW = (2.619, 2.781)
VCC_WINDOW = (4.074, 4.326)

SEGMENT = "sky130_fd_pr__res_high_po w=1.41 l=20.5"


class FitError(Exception):
    """A simulation, a log or a fit that cannot give the figure asked for."""


# ==================================================================================================
# Logs
# ==================================================================================================
# Stepping that fails and hands over to the next method is normal; the transient fallback is not
# accepted, because it can settle on a false operating point.
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:|\babort|singular matrix|timestep too small"
                        r"|iteration limit|transient op|simulation interrupted|doAnalyses:",
                        re.IGNORECASE)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
POINT_LINE = re.compile(r"^@point\s+(\d+)\s*$")


def log_errors(text):
    """Lines of an ngspice log that report an error."""
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def parse_points(text, names, count):
    """Split a log into its '@point k' blocks and read every name in each.

    Returns a list of count dicts. Raises FitError for an error line, a point missing or out of
    order, a name missing or given twice in a point, or a value that is not finite."""
    errors = log_errors(text)
    if errors:
        raise FitError("ngspice reported: " + "; ".join(errors[:3]))
    points = []
    current = None
    for line in text.splitlines():
        marker = POINT_LINE.match(line.strip())
        if marker:
            if int(marker.group(1)) != len(points):
                raise FitError(f"point {marker.group(1)} out of order (expected {len(points)})")
            current = {}
            points.append(current)
            continue
        value = VALUE_LINE.match(line)
        if value and current is not None and value.group(1) in names:
            if value.group(1) in current:
                raise FitError(f"point {len(points) - 1}: {value.group(1)} printed twice")
            number = float(value.group(2))
            if not math.isfinite(number):
                raise FitError(f"point {len(points) - 1}: {value.group(1)} is not finite")
            current[value.group(1)] = number
    if len(points) != count:
        raise FitError(f"{len(points)} points in the log, {count} expected")
    for index, point in enumerate(points):
        missing = [name for name in names if name not in point]
        if missing:
            raise FitError(f"point {index}: {', '.join(missing)} not printed")
    return points


def run_deck(deck_text, name, folder):
    """Write a deck into folder, run ngspice in batch and return its log text."""
    deck = os.path.join(folder, name + ".cir")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    except OSError as failure:
        raise FitError(f"{name}: ngspice did not run ({failure})")
    text = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(text)
    if result.returncode != 0:
        raise FitError(f"{name}: ngspice exited {result.returncode} (see {log})")
    return text


def control_points(conditions, body):
    """Control lines: for each condition set the temperature and alters, run op, print the names."""
    lines = []
    for index, (temp, alters) in enumerate(conditions):
        lines.append(f"option temp={temp:g}")
        for source, value in alters:
            lines.append(f"alter {source} dc={value:.10g}")
        lines.append("op")
        lines.append(f"echo \"@point {index}\"")
        lines.extend(body)
    return "\n".join(lines)


# ==================================================================================================
# Block decks
# ==================================================================================================
def header_lines(env):
    return [f".include {env['header']}", f".include {env['netlist']}"]


def unit_deck(env):
    """One unit segment at 25 mV (5 uA), its body on vee."""
    conditions = [(temp, []) for temp in FIT_TEMPS]
    body = ["let ru_ohm = -0.025/i(vu)", "print ru_ohm"]
    lines = ["* unit segment of the reference resistors", *header_lines(env),
             "vu a 0 dc 0.025", f"xu a 0 0 {SEGMENT}",
             ".control", control_points(conditions, body), ".endc", ".end", ""]
    return "\n".join(lines), [t for t, _ in conditions]


REF_NAMES = ["v_avdd", "v_ea", "v_eb", "v_ec", "v_r1p", "v_r2p", "i_a", "i_qb", "i_p",
             "i_reset", "i_vcc", "i_ea1", "i_ea2", "v_vref", "i_ib0", "i_ib1", "v_ib0"]


def ref_conditions():
    """(temp, vdd, column) for the reference generator and its copies."""
    points = [(temp, vdd, COLUMN_V) for temp in FIT_TEMPS for vdd in FIT_VDDS]
    points += [(temp, VDD_NOM, pin) for temp in FIT_TEMPS for pin in IB_PINS + [IB_KNEE_PIN]
               if pin != COLUMN_V]
    return points


def ref_deck(env):
    """ref_core + iref_gen + bias_mirror, each copy into its next stage's load.

    Meters (0 V) sit in R1's foot, Q_b's and R2's feeds and every copy; the Kelvin sense inputs
    meet R1's and R2's tops at the core as in the top level."""
    points = ref_conditions()
    conditions = [(temp, [("vsup", vdd), ("vcol", column)]) for temp, vdd, column in points]
    body = ["let v_avdd = v(avdd)", "let v_ea = v(e_a)", "let v_eb = v(e_b)", "let v_ec = v(e_c)",
            "let v_r1p = v(r1p)", "let v_r2p = v(r2p)", "let i_a = i(vm_r1)", "let i_qb = i(vm_qb)",
            "let i_p = i(vm_r2)", "let i_reset = i(vm_r0)", "let i_vcc = i(vm_rvcc)",
            "let i_ea1 = i(vm_ea1)", "let i_ea2 = i(vm_ea2)", "let v_vref = v(vref)",
            "let i_ib0 = i(vm_ib0)", "let i_ib1 = i(vm_ib1)", "let v_ib0 = v(ib0)",
            "print " + " ".join(REF_NAMES)]
    lines = ["* reference generator and bias mirror, loaded as in the top level", *header_lines(env),
             "vsup avdd_s 0 dc 5", "rsup avdd_s avdd 1",
             "xcore 0 e_a e_b e_c r1p r1n r2p e_c ref_core",
             "vm_r1 r1n 0 dc 0",
             "vm_qb e_bg e_b dc 0",
             "vm_r2 r2g r2p dc 0",
             "xiref avdd 0 e_a e_bg e_c r1p 0 r2g e_c pb pbc r1p r2p iref_gen",
             "xbm avdd 0 pb pbc ir_reset ir_vcc ir_vdd ir_vccc ib_ea1 ib_ea2 ib_ea3 ib_ea4 vref ib0 ib1"
             " bias_mirror",
             "cw_pb pb 0 0.25p", "cw_pbc pbc 0 0.25p",
             "* copies into the blocks they feed: the regulators with their pass devices off",
             "vm_r0 ir_reset r0top dc 0", "xrr avdd 0 r0top vr_r vfb_r avdd out_r " + CODE_ZERO + " reg_vreset",
             "rout_r out_r 0 1meg",
             "vm_rvcc ir_vcc rvtop dc 0", "xrc avdd 0 rvtop vr_c vfb_c avdd out_c reg_vcc",
             "rout_c out_c 0 1meg",
             "xrd avdd 0 ir_vdd vr_d vfb_d avdd out_d reg_vcc", "rout_d out_d 0 1meg",
             "xrx avdd 0 ir_vccc vr_x vfb_x avdd out_x reg_vcc", "rout_x out_x 0 1meg",
             "* and the error amplifiers, inputs at vr, outputs to a 1 MOhm load",
             "vm_ea1 ea1 ib_ea1 dc 0", "vm_ea2 ea2 ib_ea2 dc 0", "vin_ea in_ea 0 dc 1.35",
             "xea1 avdd 0 in_ea in_ea out_ea1 ea1 ea_fc", "rout_ea1 out_ea1 0 1meg",
             "xea2 avdd 0 in_ea in_ea out_ea2 ea2 ea_fc", "rout_ea2 out_ea2 0 1meg",
             "xea3 avdd 0 in_ea in_ea out_ea3 ib_ea3 ea_fc", "rout_ea3 out_ea3 0 1meg",
             "xea4 avdd 0 in_ea in_ea out_ea4 ib_ea4 ea_fc", "rout_ea4 out_ea4 0 1meg",
             "* VREF gate load and the column lines",
              "cvref vref 0 10p",
              "vcol col 0 dc 2.5",
              "rcol0 col c0 1k", "vm_ib0 c0 ib0 dc 0",
              "rcol1 col c1 1k", "vm_ib1 c1 ib1 dc 0",
              ".control", control_points(conditions, body), ".endc", ".end", ""]
    return "\n".join(lines), points


REG_NAMES = ["v_avdd", "v_r0", "v_vr", "v_vfb", "v_out", "v_gate",
             "v_r0_c", "v_vr_c", "v_vfb_c", "v_out_c", "v_gate_c"]


def reg_conditions():
    return [(temp, vdd, load) for temp in FIT_TEMPS for vdd in FIT_VDDS for load in FIT_LOADS]


def reg_deck(env, feeds):
    """reg_vreset + ea_fc and reg_vcc + ea_fc on one supply, each fed as the bias mirror feeds it.

    feeds maps (temp, vdd) to the copy currents (i_reset, i_vcc, i_ea1, i_ea2) of the reference
    run at that point. Outputs carry the pad loads of the board and the load sinks."""
    points = reg_conditions()
    conditions = []
    for temp, vdd, load in points:
        i_reset, i_vcc, i_ea1, i_ea2 = feeds[(temp, vdd)]
        conditions.append((temp, [("vsup", vdd), ("iir_r", i_reset), ("iir_c", i_vcc),
                                  ("iea_r", i_ea1), ("iea_c", i_ea2),
                                  ("iload_r", load), ("iload_c", load)]))
    body = ["let v_avdd = v(avdd)", "let v_r0 = v(xrr.tap16)", "let v_vr = v(vr_r)",
            "let v_vfb = v(vfb_r)", "let v_out = v(vreset)", "let v_gate = v(gate_r)",
            "let v_r0_c = v(ir_c)", "let v_vr_c = v(vr_c)", "let v_vfb_c = v(vfb_c)",
            "let v_out_c = v(vcc)", "let v_gate_c = v(gate_c)",
            "print " + " ".join(REG_NAMES)]
    lines = ["* VRESET and VCC regulators, each with its error amplifier, fed as in the top level",
             *header_lines(env),
             "vsup avdd_s 0 dc 5", "rsup avdd_s avdd 1",
             "iir_r 0 ir_r dc 5u", "iea_r ib_r 0 dc 5u",
             "xrr avdd 0 ir_r vr_r vfb_r gate_r vreset " + CODE_ZERO + " reg_vreset",
             "xea1 avdd 0 vfb_r vr_r gate_r ib_r ea_fc",
             "iir_c 0 ir_c dc 5u", "iea_c ib_c 0 dc 5u",
             "xrc avdd 0 ir_c vr_c vfb_c gate_c vcc reg_vcc",
             "xea2 avdd 0 vfb_c vr_c gate_c ib_c ea_fc",
             "cw_irr ir_r 0 0.1p", "cw_irc ir_c 0 0.1p", "cw_gr gate_r 0 0.05p", "cw_gc gate_c 0 0.05p",
             "cw_vreset vreset 0 0.2p", "cw_vcc vcc 0 0.2p",
             "* pads: 1 nH, ESR, 100 nF off chip, and the load sinks on chip",
             "lbw_r vreset nr_esr 1n", "resr_r nr_esr nr_cap 0.01", "cres_r nr_cap 0 100n",
             "lbw_c vcc nc_esr 1n", "resr_c nc_esr nc_cap 0.01", "cres_c nc_cap 0 100n",
             "iload_r vreset 0 dc 0", "iload_c vcc 0 dc 0",
             ".control", control_points(conditions, body), ".endc", ".end", ""]
    return "\n".join(lines), points


# ==================================================================================================
# Whole circuit and model decks
# ==================================================================================================
CHECK_NAMES = ["vreset_v", "vcc_v", "vref_v", "ib0_ua"]


def check_conditions():
    return [(temp, vdd, load) for temp in CHECK_TEMPS for vdd in CHECK_VDDS for load in CHECK_LOADS]


def board_lines():
    """Sources and board of benches/dc.sp: AVDD through 1 Ohm, the board, the load sinks."""
    return [f".include {os.path.join(ROOT, 'benches', 'board.spice')}",
            "vsup avdd_s 0 dc 5", "rsup avdd_s avdd 1",
            f"vcolsrc vcol 0 dc {COLUMN_V}",
            "xboard vreset vcc vdd vccc vref ib0 ib1 vcol 0 board esr=0.01",
            "iload_r vreset 0 dc 0", "iload_c vcc 0 dc 0", "iload_d vdd 0 dc 0", "iload_x vccc 0 dc 0"]


def tied_off_lines():
    """The model has no VDD or VCCC pins: their reservoirs get a DC path and no load."""
    return ["rtie_d vdd 0 1meg", "rtie_x vccc 0 1meg"]


def output_body():
    return ["let vreset_v = v(vreset)", "let vcc_v = v(vcc)", "let vref_v = v(vref)",
            "let ib0_ua = (v(vcol)-v(ib0))*1e3", "print " + " ".join(CHECK_NAMES)]


def load_conditions(points, sinks=("iload_r", "iload_c", "iload_d", "iload_x")):
    return [(temp, [("vsup", vdd)] + [(sink, load) for sink in sinks]) for temp, vdd, load in points]


def whole_deck(env, points):
    """The top level on transistors with the trim logic held in reset, as benches/dc.sp."""
    lines = ["* whole circuit on transistors", *header_lines(env),
             f".include {os.path.join(ROOT, 'benches', 'loop_top.spice')}",
             *board_lines(),
             "xdut avdd 0 vreset vcc vdd vccc vref ib0 ib1 dvdd clk csb sdi sdo rst_n cravix_held",
             f".param dvdd={env['dvdd']}", "xhost dvdd clk csb sdi sdo rst_n 0 host_idle",
             # starting guesses only, as in benches/dc.sp: from all-zero nodes the start-up latch and
             # the well switches can defeat gmin and source stepping
             ".nodeset v(vreset)=2.7 v(vcc)=4.2 v(vdd)=4.2 v(vccc)=4.2 v(vref)=0.64 v(xdut.pb)=3.3",
             "+ v(xdut.pbc)=2.55 v(xdut.xiref.det)=0 v(xdut.xiref.run)=5",
             ".control", control_points(load_conditions(points), output_body()), ".endc", ".end", ""]
    return "\n".join(lines)


def model_deck(osdi, params, points):
    """The Verilog-A model in the same board; no kit models are needed."""
    card = " ".join(f"{name}={value:.12g}" for name, value in params.items())
    lines = ["* Verilog-A model of the whole circuit",
             *board_lines(),
             f".model cravix_va cravix {card}",
             *tied_off_lines(),
             "ndut avdd 0 vreset vcc vref ib0 ib1 cravix_va",
             ".control", f"pre_osdi {osdi}",
             control_points(load_conditions(points, ("iload_r", "iload_c")), output_body()),
             ".endc", ".end", ""]
    return "\n".join(lines)


# ==================================================================================================
# Fitting
# ==================================================================================================
def least_squares(columns, target):
    """Coefficients c minimising |sum c_k columns_k - target|; every column must count."""
    matrix = np.column_stack([np.asarray(column, dtype=float) for column in columns])
    target = np.asarray(target, dtype=float)
    if matrix.shape[0] < matrix.shape[1]:
        raise FitError(f"{matrix.shape[0]} points for {matrix.shape[1]} coefficients")
    if not (np.all(np.isfinite(matrix)) and np.all(np.isfinite(target))):
        raise FitError("fit data not finite")
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise FitError(f"fit data fix only {rank} of {matrix.shape[1]} coefficients")
    return coefficients


def thermal_voltage(temp_c):
    return K_BOLTZ_Q * (np.asarray(temp_c, dtype=float) + KELVIN)


def worst(errors):
    """Index and value of the largest |error|; the first such on a tie."""
    if len(errors) == 0:
        raise FitError("no errors to judge")
    values = np.abs(np.asarray(errors, dtype=float))
    if not np.all(np.isfinite(values)):
        raise FitError("an error is not finite")
    index = int(np.argmax(values))
    return index, float(errors[index])


def fit_unit(temps, ohms):
    """R_u(T) = ru (1 + ru_tc1 dT + ru_tc2 dT^2)."""
    dt = np.asarray(temps, dtype=float) - T_NOM
    c0, c1, c2 = least_squares([np.ones_like(dt), dt, dt * dt], ohms)
    return {"ru": c0, "ru_tc1": c1 / c0, "ru_tc2": c2 / c0}


def unit_ohms(params, temps):
    dt = np.asarray(temps, dtype=float) - T_NOM
    return params["ru"] * (1 + params["ru_tc1"] * dt + params["ru_tc2"] * dt * dt)


def veb_law(params, temps):
    """VEB(T) = VG0 (1 - T/Tn) + VEB(Tn) T/Tn - XTI VT ln(T/Tn), T in kelvin."""
    ratio = (np.asarray(temps, dtype=float) + KELVIN) / (T_NOM + KELVIN)
    return (params["veb_g0"] * (1 - ratio) + params["veb_nom"] * ratio
            - params["veb_xti"] * thermal_voltage(temps) * np.log(ratio))


def fit_veb(temps, veb):
    ratio = (np.asarray(temps, dtype=float) + KELVIN) / (T_NOM + KELVIN)
    g0, nom, xti = least_squares([1 - ratio, ratio, -thermal_voltage(temps) * np.log(ratio)], veb)
    return {"veb_g0": g0, "veb_nom": nom, "veb_xti": xti}


def fit_quadratic(temps, values, name):
    """name + name_tc1 dT + name_tc2 dT^2, absolute coefficients."""
    dt = np.asarray(temps, dtype=float) - T_NOM
    c0, c1, c2 = least_squares([np.ones_like(dt), dt, dt * dt], values)
    return {name: c0, name + "_tc1": c1, name + "_tc2": c2}


def fit_relative(temps, values, name):
    """name (1 + name_tc dT): a ratio and its relative slope."""
    dt = np.asarray(temps, dtype=float) - T_NOM
    c0, c1 = least_squares([np.ones_like(dt), dt], values)
    return {name: c0, name + "_tc": c1 / c0}


def fit_relative2(temps, values, name):
    """name (1 + name_tc1 dT + name_tc2 dT^2)."""
    dt = np.asarray(temps, dtype=float) - T_NOM
    c0, c1, c2 = least_squares([np.ones_like(dt), dt, dt * dt], values)
    return {name: c0, name + "_tc1": c1 / c0, name + "_tc2": c2 / c0}


def solve_ip(ia, r2, n_e, kb, vos_p, vt, steps=12):
    """I_P from I_P R2 = n_e VT ln(AREA kb I_A / I_P) + vos_p, by Newton from I_P = I_A."""
    ip = np.array(ia, dtype=float, copy=True)
    for _ in range(steps):
        residual = ip * r2 - n_e * vt * np.log(AREA_C * kb * ia / ip) - vos_p
        ip = ip - residual / (r2 + n_e * vt / ip)
    return ip


def reference_terms(params, temps):
    """I_A and I_P of the reference loops at temps (C), as the model computes them."""
    temps = np.asarray(temps, dtype=float)
    dt = temps - T_NOM
    vt = thermal_voltage(temps)
    ru = unit_ohms(params, temps)
    r1 = params["k_r1"] * N_R1 * ru
    r2 = params["k_r2"] * N_R2 * ru
    vos_a = params["vos_a"] + params["vos_a_tc1"] * dt + params["vos_a_tc2"] * dt * dt
    ia = (veb_law(params, temps) + vos_a) / r1
    kb = params["kb"] * (1 + params["kb_tc"] * dt)
    n_e = params["n_e"] * (1 + params["n_e_tc1"] * dt + params["n_e_tc2"] * dt * dt)
    vos_p = params["vos_p"] + params["vos_p_tc1"] * dt + params["vos_p_tc2"] * dt * dt
    return ia, solve_ip(ia, r2, n_e, kb, vos_p, vt)


def iref_model(params, temps, vdds):
    ia, ip = reference_terms(params, temps)
    dv = np.asarray(vdds, dtype=float) - VDD_NOM
    return (params["k_a"] * ia + params["k_p"] * ip) * (1 + params["iref_sv"] * dv)


def fit_reference(points, data, params):
    """Loops, gate line and copies from the reference-generator run (needs the unit law)."""
    fit = {}
    temps = np.array([p[0] for p in points], dtype=float)
    vdds = np.array([p[1] for p in points], dtype=float)
    columns = np.array([p[2] for p in points], dtype=float)
    get = lambda name: np.array([d[name] for d in data], dtype=float)
    ru = unit_ohms(params, temps)
    nominal = (vdds == VDD_NOM) & (columns == COLUMN_V)
    on_line = columns == COLUMN_V
    t_nom = temps[nominal]

    # resistors as built
    fit["k_r1"] = float(np.mean(get("v_r1p")[nominal] / get("i_a")[nominal] / (N_R1 * ru[nominal])))
    r2_built = (get("v_r2p") - get("v_ec")) / get("i_p")
    fit["k_r2"] = float(np.mean(r2_built[nominal] / (N_R2 * ru[nominal])))

    # loop A: VEB of Q_a and the amplifier's offset
    fit.update(fit_veb(t_nom, get("v_ea")[nominal]))
    fit.update(fit_quadratic(t_nom, (get("v_r1p") - get("v_ea"))[nominal], "vos_a"))

    # loop P: Q_b bias ratio, emission coefficient and the amplifier's offset
    fit.update(fit_relative(t_nom, (get("i_qb") / get("i_a"))[nominal], "kb"))
    dveb = get("v_eb") - get("v_ec")
    log_term = thermal_voltage(temps) * np.log(AREA_C * get("i_qb") / get("i_p"))
    fit.update(fit_relative2(t_nom, (dveb / log_term)[nominal], "n_e"))
    fit.update(fit_quadratic(t_nom, (get("i_p") * r2_built - dveb)[nominal], "vos_p"))

    # gate line: IREF (the copy into R0) from I_A and I_P, then its supply slope
    merged = dict(params, **fit)
    ia, ip = reference_terms(merged, temps)
    k_a, k_p = least_squares([ia[nominal], ip[nominal]], get("i_reset")[nominal])
    fit["k_a"], fit["k_p"] = float(k_a), float(k_p)
    base = k_a * ia + k_p * ip
    (slope,) = least_squares([(vdds - VDD_NOM)[on_line]], (get("i_reset") / base - 1)[on_line])
    fit["iref_sv"] = float(slope)

    # copies: R_VCC feed, VREF branch into R3, column sinks
    iref = get("i_reset")
    dt = temps - T_NOM
    dv = vdds - VDD_NOM
    fit["k_vcc"] = float(np.mean((get("i_vcc") / iref)[on_line]))
    c0, c1, c2 = least_squares([np.ones(on_line.sum()), dt[on_line], dv[on_line]],
                               (get("v_vref") / (N_R3 * ru * iref))[on_line])
    fit.update({"k_vref": c0, "k_vref_tc": c1 / c0, "k_vref_sv": c2 / c0})
    # column sinks: the straight law above the knee, then the knee from the low pin; the two are
    # solved in turn because the knee still takes a little current at 0.6 V
    linear = columns != IB_KNEE_PIN
    knee = columns == IB_KNEE_PIN
    ratio = get("i_ib0") / (N_IB * iref)
    pin = get("v_ib0")
    v_knee = 1e-3
    for _ in range(20):
        corrected = ratio / (1 - np.exp(-pin / v_knee))
        c0, c1, c2, c3 = least_squares([np.ones(linear.sum()), dt[linear], dv[linear],
                                        (pin - COLUMN_V)[linear]], corrected[linear])
        straight = c0 + c1 * dt + c2 * dv + c3 * (pin - COLUMN_V)
        fraction = ratio[knee] / straight[knee]
        if np.any(fraction >= 1) or np.any(fraction <= 0):
            raise FitError("column sink shows no knee at the low pin voltage")
        v_knee = float(np.mean(-pin[knee] / np.log(1 - fraction)))
    fit.update({"k_ib": c0, "k_ib_tc": c1 / c0, "k_ib_sv": c2 / c0, "g_ib": c3 / c0, "v_knee": v_knee})
    return {name: float(value) for name, value in fit.items()}


def fit_pass_law(temps, loads, swing):
    """VSG(I) - VSG(0) = s (1 + s_tc dT) ln(1 + I/i_knee): i_knee by a search, s and s_tc by least squares."""
    dt = np.asarray(temps, dtype=float) - T_NOM
    loads = np.asarray(loads, dtype=float)
    swing = np.asarray(swing, dtype=float)

    def residual(knee):
        shape = np.log1p(loads / knee)
        coefficients = least_squares([shape, shape * dt], swing)
        return float(np.sum((coefficients[0] * shape + coefficients[1] * shape * dt - swing) ** 2)), coefficients

    grid = np.logspace(-7, -2, 201)
    errors = [residual(knee)[0] for knee in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    for _ in range(60):
        a, b = low + 0.382 * (high - low), low + 0.618 * (high - low)
        if residual(a)[0] < residual(b)[0]:
            high = b
        else:
            low = a
    knee = 0.5 * (low + high)
    s0, s1 = residual(knee)[1]
    return {"s_pass": float(s0), "s_pass_tc": float(s1 / s0), "i_knee": float(knee)}


def fit_regulator(points, data, feed, params, units, suffix):
    """One regulator from its block run: R as built, stack ratio, offset, EA gain, pass law."""
    temps = np.array([p[0] for p in points], dtype=float)
    vdds = np.array([p[1] for p in points], dtype=float)
    loads = np.array([p[2] for p in points], dtype=float)
    get = lambda name: np.array([d[name + suffix] for d in data], dtype=float)
    ru = unit_ohms(params, temps)
    fit = {"k_r": float(np.mean(get("v_r0") / (np.asarray(feed) * units * ru))),
           "stack": float(np.mean(get("v_out") / get("v_vfb")))}
    vsg = np.array([d["v_avdd"] for d in data]) - get("v_gate")
    idle = {(t, v): s for t, v, l, s in zip(temps, vdds, loads, vsg) if l == 0}
    swing = vsg - np.array([idle[(t, v)] for t, v in zip(temps, vdds)])
    loaded = loads > 0
    fit.update(fit_pass_law(temps[loaded], loads[loaded], swing[loaded]))
    dt = temps - T_NOM
    dv = vdds - VDD_NOM
    error = get("v_vfb") - get("v_vr")
    c = least_squares([np.ones_like(dt), dt, dt * dt, dv, -swing, -swing * dt], error)
    fit.update({"vos": c[0], "vos_tc1": c[1], "vos_tc2": c[2], "vos_sv": c[3],
                "a_ea": 1 / c[4], "a_ea_tc": c[5] / c[4]})
    return {name: float(value) for name, value in fit.items()}


# ==================================================================================================
# Model parameters, units and the compiled model
# ==================================================================================================
UNITS = {"ru": "Ohm", "ru_tc1": "1/K", "ru_tc2": "1/K2", "k_r1": "-", "k_r2": "-", "k_r0": "-",
         "k_rvcc": "-", "veb_g0": "V", "veb_nom": "V", "veb_xti": "-", "vos_a": "V",
         "vos_a_tc1": "V/K", "vos_a_tc2": "V/K2", "kb": "-", "kb_tc": "1/K", "n_e": "-",
         "n_e_tc1": "1/K", "n_e_tc2": "1/K2", "vos_p": "V", "vos_p_tc1": "V/K", "vos_p_tc2": "V/K2", "k_a": "-",
         "k_p": "-", "iref_sv": "1/V", "k_vcc": "-", "k_vref": "-", "k_vref_tc": "1/K",
         "k_vref_sv": "1/V", "k_ib": "-", "k_ib_tc": "1/K", "k_ib_sv": "1/V", "g_ib": "1/V",
         "v_knee": "V"}
for _side in ("reset", "vcc"):
    UNITS.update({f"stack_{_side}": "-", f"vos_{_side}": "V", f"vos_{_side}_tc1": "V/K",
                  f"vos_{_side}_tc2": "V/K2", f"vos_{_side}_sv": "V/V", f"a_ea_{_side}": "V/V",
                  f"a_ea_{_side}_tc": "1/K", f"s_pass_{_side}": "V", f"s_pass_{_side}_tc": "1/K",
                  f"i_knee_{_side}": "A"})


def regulator_params(fit, side):
    """One regulator's fit under its names in the model (k_r goes to k_r0 or k_rvcc)."""
    names = {"k_r": "k_r0" if side == "reset" else "k_rvcc", "stack": f"stack_{side}",
             "vos": f"vos_{side}", "vos_tc1": f"vos_{side}_tc1", "vos_tc2": f"vos_{side}_tc2",
             "vos_sv": f"vos_{side}_sv", "a_ea": f"a_ea_{side}", "a_ea_tc": f"a_ea_{side}_tc",
             "s_pass": f"s_pass_{side}", "s_pass_tc": f"s_pass_{side}_tc", "i_knee": f"i_knee_{side}"}
    return {names[key]: value for key, value in fit.items()}


def write_params(params, path, title):
    missing = [name for name in UNITS if name not in params]
    if missing:
        raise FitError("parameters not fitted: " + ", ".join(missing))
    with open(path, "w") as handle:
        handle.write(f"# {title}\n")
        for name in UNITS:
            handle.write(f"{name:18s} {params[name]: .9e}  {UNITS[name]}\n")


def compile_model(folder):
    osdi = os.path.join(folder, "cravix.osdi")
    try:
        result = subprocess.run(["openvaf", VA_SOURCE, "-o", osdi], capture_output=True, text=True)
    except OSError as failure:
        raise FitError(f"openvaf did not run ({failure})")
    if result.returncode != 0 or not os.path.isfile(osdi):
        raise FitError(f"openvaf exited {result.returncode}: {(result.stdout + result.stderr).strip()[-400:]}")
    return osdi


# ==================================================================================================
# Sweep
# ==================================================================================================
SWEEP_HEADER = "corner,temp_c,vdd_v,iload_ma,vreset_v,vcc_v,vref_v,ib0_ua"


def sweep_conditions():
    return [(temp, vdd, load_ma * 1e-3) for vdd in SWEEP_VDDS for load_ma in SWEEP_LOADS_MA
            for temp in range(0, 71)]


def sweep_rows(corner, points, rows):
    return [f"{corner},{temp},{vdd:g},{load * 1e3:g},{row['vreset_v']:.6f},{row['vcc_v']:.6f},"
            f"{row['vref_v']:.6f},{row['ib0_ua']:.4f}" for (temp, vdd, load), row in zip(points, rows)]


def read_sweep(path, corner):
    """Rows of one corner's model_sweep.csv as floats; FitError for a short or garbled file."""
    expected = len(sweep_conditions())
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as failure:
        raise FitError(f"{corner}: {failure}")
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split(",")
        if len(fields) != 8 or fields[0] != corner:
            raise FitError(f"{path}:{number}: not a sweep row of {corner}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise FitError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}:{number}: not finite")
        rows.append(values)
    if len(rows) != expected:
        raise FitError(f"{path}: {len(rows)} rows, {expected} expected")
    return lines, np.array(rows)


def merge_sweep(run_root, corners, csv_path, title):
    """Join the corners' sweeps into one CSV and print each corner's range; returns the exit status."""
    status = 0
    lines = [f"# model: {title}", SWEEP_HEADER]
    for corner in corners:
        path = os.path.join(run_root, "spec", "model_sweep", corner, "model_sweep.csv")
        try:
            rows, values = read_sweep(path, corner)
        except FitError as failure:
            print(f"{corner}: FAILED, {failure}")
            status = 1
            continue
        lines.extend(rows)
        for label, column, (low, high) in (("VRESET", 3, VRESET_WINDOW), ("VCC", 4, VCC_WINDOW)):
            least, most = float(values[:, column].min()), float(values[:, column].max())
            verdict = "inside" if low <= least and most <= high else "OUTSIDE"
            print(f"{corner}: {label} {least:.4f} to {most:.4f} V against {low}-{high} V, {verdict}")
    folder = os.path.dirname(csv_path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(csv_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"{csv_path}: {len(lines) - 2} rows" + ("" if status == 0 else ", some corners failed"))
    return status


# ==================================================================================================
# Run
# ==================================================================================================
def run_environment(args):
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(key)]
    if missing:
        raise FitError(", ".join(missing) + " not set: run under signoff (signoff sim ... model)")
    folder = os.environ.get("SIGNOFF_DIR") or args.out
    if not folder:
        raise FitError("no run folder: SIGNOFF_DIR is not set and --out was not given")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    env = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
           "folder": folder, "corner": os.environ.get("SIGNOFF_CORNER", "")}
    for key, name in (("SIGNOFF_TEMP", "temp"), ("SIGNOFF_VDD", "vdd"), ("SIGNOFF_DVDD", "dvdd")):
        try:
            env[name] = float(os.environ[key])
        except (KeyError, ValueError):
            raise FitError(f"{key} not set to a number")
    for path in (env["header"], env["netlist"]):
        if not os.path.isfile(path):
            raise FitError(f"{path} does not exist")
    return env


def fit_all(env):
    """Every parameter of the model from the block runs at this corner."""
    folder = env["folder"]
    text, temps = unit_deck(env)
    unit = parse_points(run_deck(text, "unit", folder), ["ru_ohm"], len(temps))
    params = fit_unit(temps, [p["ru_ohm"] for p in unit])

    text, ref_points = ref_deck(env)
    ref = parse_points(run_deck(text, "reference", folder), REF_NAMES, len(ref_points))
    params.update(fit_reference(ref_points, ref, params))

    feeds = {(t, v): (d["i_reset"], d["i_vcc"], d["i_ea1"], d["i_ea2"])
             for (t, v, c), d in zip(ref_points, ref) if c == COLUMN_V}
    text, reg_points = reg_deck(env, feeds)
    reg = parse_points(run_deck(text, "regulators", folder), REG_NAMES, len(reg_points))
    feed_reset = [feeds[(t, v)][0] for t, v, _ in reg_points]
    feed_vcc = [feeds[(t, v)][1] for t, v, _ in reg_points]
    params.update(regulator_params(fit_regulator(reg_points, reg, feed_reset, params, N_R0, ""), "reset"))
    params.update(regulator_params(fit_regulator(reg_points, reg, feed_vcc, params, N_RVCC, "_c"), "vcc"))

    # a stack ratio far from its diode count means a wrong node, not a fit
    for side, count in (("reset", N_RESET), ("vcc", N_VCC)):
        if abs(params[f"stack_{side}"] / count - 1) > 0.01:
            raise FitError(f"stack_{side} = {params[f'stack_{side}']:.4f}, {count} diodes in the stack")
    return params


def model_card(params):
    card = {"tnom": T_NOM, "vdd_nom": VDD_NOM}
    card.update({name: params[name] for name in UNITS})
    return card


def simulate_model(env, osdi, params, points, name):
    text = model_deck(osdi, model_card(params), points)
    return parse_points(run_deck(text, name, env["folder"]), CHECK_NAMES, len(points))


def compare(model, whole, key):
    errors = [m[key] - w[key] for m, w in zip(model, whole)]
    return worst(errors)


def describe(point):
    temp, vdd, load = point
    return f"{temp:g} C, {vdd:g} V, {load * 1e3:g} mA"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit model/cravix.va from block runs at one corner.")
    parser.add_argument("--sweep", action="store_true",
                        help="also run the model over 0-70 C in 1 C steps and write model_sweep.csv")
    parser.add_argument("--out", help="run folder when SIGNOFF_DIR is not set")
    parser.add_argument("--merge", metavar="RUNS",
                        help="join the model_sweep runs under RUNS (signoff sim --out) into --csv")
    parser.add_argument("--csv", default=os.path.join("build", "sweep", "model_sweep.csv"))
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--title", default="model/fit.py --sweep at each corner")
    args = parser.parse_args(argv)
    if args.merge:
        return merge_sweep(args.merge, args.corners.split(","), args.csv, args.title)
    try:
        env = run_environment(args)
        params = fit_all(env)
        stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        write_params(params, os.path.join(env["folder"], "params.txt"),
                     f"model/cravix.va parameters fitted by model/fit.py at {env['corner'] or 'unnamed corner'}, {stamp}")
        osdi = compile_model(env["folder"])

        points = check_conditions()
        whole = parse_points(run_deck(whole_deck(env, points), "whole", env["folder"]), CHECK_NAMES,
                             len(points))
        own = [(env["temp"], env["vdd"], 0.0)]
        model = simulate_model(env, osdi, params, points + own, "model")
        index, reset_err = compare(model[:-1], whole, "vreset_v")
        vcc_index, vcc_err = compare(model[:-1], whole, "vcc_v")

        print(f"largest VRESET difference at {describe(points[index])}: model "
              f"{model[index]['vreset_v']:.6f} V, transistors {whole[index]['vreset_v']:.6f} V")
        print(f"largest VCC difference at {describe(points[vcc_index])}")
        print(f"vreset_err_mv = {abs(reset_err) * 1e3:.4f}")
        print(f"vcc_err_mv = {abs(vcc_err) * 1e3:.4f}")
        print(f"vreset_v = {model[-1]['vreset_v']:.6f}")
        print(f"vcc_v = {model[-1]['vcc_v']:.6f}")
        print(f"vref_v = {model[-1]['vref_v']:.6f}")
        print(f"ib0_ua = {model[-1]['ib0_ua']:.4f}")

        if args.sweep:
            points = sweep_conditions()
            rows = simulate_model(env, osdi, params, points, "sweep")
            with open(os.path.join(env["folder"], "model_sweep.csv"), "w") as handle:
                handle.write("\n".join(sweep_rows(env["corner"], points, rows)) + "\n")
    except FitError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
