#!/usr/bin/env python3
# ==================================================================================================
# plots.py: datasheet curves and their measurements
# ==================================================================================================
# python3 benches/plots.py [--samples 300] [--only noise,loop,...]   (make plots)
import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

CONFIG = "signoff/cravix.toml"
CORNER = "tt"
JOBS = 2
WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100

VRESET_WINDOW = (2.619, 2.781)
VCC_WINDOW = (4.074, 4.326)
PIN_WINDOW = (0.6, 4.5)
STEP_RISE, STEP_FALL = 100e-6, 500e-6
SWEEP_HEADER = ["corner", "temp_c", "vdd_v", "iload_ma", "vreset_v", "vcc_v", "vref_v", "ib0_ua"]


class DataError(Exception):
    pass


# ---- Reading ---------------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DataError(f"{path}: fewer than two data rows")
    header = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise DataError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DataError(f"{path}:{number}: not a number: {' '.join(fields)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: nan or inf in the data")
    columns = {}
    for name in names:
        if name not in header:
            raise DataError(f"{path}: no column {name} (header: {' '.join(header)})")
        columns[name] = data[:, header.index(name)]
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DataError(f"{path}: scale column {header[0]} is not increasing")
    return columns


def read_figures(path, names):
    """Figures that a deck printed as 'name = number' into its run.log."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    text = path.read_text()
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise DataError(f"{path}: {name} printed {len(found)} times, expected once")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise DataError(f"{path}: {name} = {found[0]} is not a number") from None
        if not math.isfinite(figures[name]):
            raise DataError(f"{path}: {name} is {found[0]}")
    return figures


def run_folders(spec_dir, bench, corner):
    """Run folders of one bench at one corner, keyed by their conditions ('iload=0.001' or '')."""
    base = Path(spec_dir) / bench
    if not base.is_dir():
        raise DataError(f"{base}: no run folders")
    folders = {}
    for folder in sorted(base.iterdir()):
        name = folder.name
        if name == corner:
            folders[""] = folder
        elif name.startswith(corner + "_"):
            pairs = name[len(corner) + 1:].split("_")
            if len(pairs) % 2:
                raise DataError(f"{folder}: name is not corner_key_value pairs")
            folders[" ".join(f"{k}={v}" for k, v in zip(pairs[::2], pairs[1::2]))] = folder
    if not folders:
        raise DataError(f"{base}: no run folder for corner {corner}")
    return folders


def netlist_of(signoff_output):
    """Which blocks ran as schematic, from the closing line of signoff sim."""
    found = re.findall(r"Schematic of ([^;]+);", signoff_output)
    if len(found) != 1:
        raise DataError("signoff sim did not say which blocks ran as schematic")
    schematic = [cell.strip() for cell in found[0].split(",")]
    if "ref_core" in schematic:
        return "transistors, every block schematic"
    return "transistors, reference core extracted, other blocks schematic"


def read_sweep(path):
    """The model sweep: its '# model:' line and its rows, every field checked."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing (make sweep writes it)")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# model:"):
        raise DataError(f"{path}: first line is not '# model: ...'")
    model = lines[0][len("# model:"):].strip()
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header != SWEEP_HEADER:
        raise DataError(f"{path}: header {header} is not {SWEEP_HEADER}")
    rows = []
    for number, fields in enumerate(reader, start=3):
        if not fields:
            continue
        if len(fields) != len(SWEEP_HEADER):
            raise DataError(f"{path}:{number}: {len(fields)} fields, expected {len(SWEEP_HEADER)}")
        row = {"corner": fields[0].strip()}
        for key, field in zip(SWEEP_HEADER[1:], fields[1:]):
            try:
                row[key] = float(field)
            except ValueError:
                raise DataError(f"{path}:{number}: {key} = {field!r} is not a number") from None
            if not math.isfinite(row[key]):
                raise DataError(f"{path}:{number}: {key} is {field}")
        rows.append(row)
    if not rows:
        raise DataError(f"{path}: no rows")
    return model, rows


# ---- Measurements ----------------------------------------------------------------------------------

def band_rms(frequency, density, low, high):
    """RMS of a noise density (V/rtHz) from low to high, trapezoids on its square."""
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise DataError(f"noise data spans {frequency[0]:g}-{frequency[-1]:g} Hz, not {low:g}-{high:g}")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return math.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside]))


def log_interp(frequency, values, at):
    """Value at one frequency, linear in log frequency."""
    if not frequency[0] <= at <= frequency[-1]:
        raise DataError(f"{at:g} Hz is outside the data ({frequency[0]:g}-{frequency[-1]:g} Hz)")
    return float(np.interp(math.log10(at), np.log10(frequency), values))


def crossover(frequency, gain_db):
    """First frequency at which the loop gain falls through 0 dB."""
    for k in range(len(gain_db) - 1):
        if gain_db[k] > 0 >= gain_db[k + 1]:
            share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
            return 10 ** (math.log10(frequency[k]) + share * math.log10(frequency[k + 1] / frequency[k]))
    raise DataError("the loop gain never falls through 0 dB")


def phase_margin(frequency, gain_db, phase_deg):
    """Crossover frequency and 180 deg plus the phase there."""
    fc = crossover(frequency, gain_db)
    return fc, 180.0 + log_interp(frequency, phase_deg, fc)


def step_response(time, volts, rise, fall):
    """Load-step figures: dip under the rising edge, settled change and overshoot after the falling edge
    (mV), and the time after the falling edge until the output stays within 10% of the change of its
    value before the step (us)."""
    if time[0] > rise or time[-1] <= fall:
        raise DataError(f"step data spans {time[0]:g}-{time[-1]:g} s, not both edges")
    before = float(np.interp(rise, time, volts))
    settled = float(np.interp(fall, time, volts))
    loaded = (time >= rise) & (time <= fall)
    after = time >= fall
    change = before - settled
    outside = np.nonzero(np.abs(volts[after] - before) > 0.1 * abs(change))[0]
    if len(outside) and outside[-1] == after.sum() - 1:
        raise DataError("the output has not settled by the end of the data")
    last = time[after][outside[-1] + 1] if len(outside) else fall
    return {
        "dip_mv": (before - volts[loaded].min()) * 1e3,
        "change_mv": change * 1e3,
        "overshoot_mv": (volts[after].max() - before) * 1e3,
        "recovery_us": (last - fall) * 1e6,
    }


def window_change(pin, current, low, high):
    """(max - min) / min of a current over a pin-voltage window, in %, ends interpolated."""
    order = np.argsort(pin)
    pin, current = pin[order], current[order]
    if pin[0] > low or pin[-1] < high:
        raise DataError(f"pin sweep spans {pin[0]:g}-{pin[-1]:g} V, not {low:g}-{high:g} V")
    inside = current[(pin >= low) & (pin <= high)]
    ends = np.interp([low, high], pin, current)
    top = max(inside.max(initial=-np.inf), ends.max())
    bottom = min(inside.min(initial=np.inf), ends.min())
    if bottom <= 0:
        raise DataError("the sink current is not positive in the window")
    return (top - bottom) / bottom * 100.0


def sample_stats(values):
    """Mean and sigma (n - 1) of mismatch samples."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise DataError("fewer than two samples")
    return float(values.mean()), float(values.std(ddof=1))


def extremes(rows, key):
    """The rows that hold the least and the greatest value of one column."""
    if not rows:
        raise DataError("no rows")
    low = min(rows, key=lambda row: row[key])
    high = max(rows, key=lambda row: row[key])
    return low, high


def worst(figures, lowest=True):
    """The (condition, value) pair with the least value (or the greatest)."""
    if not figures:
        raise DataError("no figures")
    pick = min if lowest else max
    return pick(figures.items(), key=lambda item: item[1])


# ---- Runs ------------------------------------------------------------------------------------------

def signoff_sim(bench, out, extra):
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "-j", str(JOBS)] + extra + ["--out", str(out)]
    shown = " ".join(command[:-2])
    print(f"== {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise DataError(f"{shown} exited {result.returncode}")
    return shown, netlist_of(result.stdout), Path(out) / "spec"


def load_label(condition):
    match = re.fullmatch(r"iload=([0-9.eE+-]+)", condition)
    if not match:
        raise DataError(f"run folder condition {condition!r} is not iload=VALUE")
    return float(match.group(1)) * 1e3


def runs_by_load(spec_dir, bench):
    folders = run_folders(spec_dir, bench, CORNER)
    loads = {load_label(condition): folder for condition, folder in folders.items()}
    if len(loads) != len(folders) or sorted(loads) != [0.0, 1.0]:
        raise DataError(f"{bench}: runs at {sorted(loads)} mA, expected 0 and 1 mA")
    return loads


def single_run(spec_dir, bench):
    folders = run_folders(spec_dir, bench, CORNER)
    if list(folders) != [""]:
        raise DataError(f"{bench}: expected one run at {CORNER}, found {sorted(folders)}")
    return folders[""]


# ---- Plots -----------------------------------------------------------------------------------------

def figure(rows=1, shared=True):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=shared, squeeze=False)
    return plt, fig, [row[0] for row in axes]


def finish(plt, fig, path, title, source):
    fig.suptitle(title, fontsize=11)
    fig.text(0.01, 0.01, source, fontsize=7, color="0.3")
    fig.tight_layout(rect=(0, 0.025 * (source.count("\n") + 1), 1, 0.96))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = Path(path).stat().st_size
    if size > 100_000:
        raise DataError(f"{path}: {size} bytes, over 100 kB")
    print(f"wrote {path} ({size // 1024} kB)")


def frequency_axis(axis, label):
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(label)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()


def check_printed(folder, name, found, tolerance, what, relative=False):
    """Fails when FOUND from the curve is further than TOLERANCE (a fraction if RELATIVE) from the
    figure NAME that the run's deck printed into run.log."""
    printed = read_figures(folder / "run.log", [name])[name]
    if abs(found - printed) > tolerance * (abs(printed) if relative else 1.0):
        raise DataError(f"{what}: {found:.3f} from the curve, {printed:.3f} printed")


def curves_by_load(bench, out, columns):
    """BENCH at 0 and 1 mA: (command, netlist, [(load in mA, run folder, columns of BENCH.dat)])."""
    shown, netlist, spec = signoff_sim(bench, out, ["--at", "iload=0,0.001"])
    curves = [(load, folder, read_wrdata(folder / f"{bench}.dat", columns))
              for load, folder in sorted(runs_by_load(spec, bench).items())]
    return shown, netlist, curves


def plot_noise(out, doc, stamp):
    shown, netlist, curves = curves_by_load("curve_noise", out, ["frequency", "onoise_spectrum"])
    plt, fig, (axis,) = figure()
    figures = {}
    for load, folder, data in curves:
        total = band_rms(data["frequency"], data["onoise_spectrum"], 10, 100e3) * 1e6
        check_printed(folder, "vreset_uvrms", total, 0.02, f"noise at {load:g} mA (uVrms)", relative=True)
        figures[f"{load:g} mA"] = total
        axis.loglog(data["frequency"], data["onoise_spectrum"] * 1e9, label=f"{load:g} mA: {total:.1f} uVrms, 10 Hz-100 kHz")
    frequency_axis(axis, "VRESET noise (nV/rtHz)")
    finish(plt, fig, doc / "noise_vreset.png", "VRESET output noise density, tt, 27 C, 5.0 V",
           f"{shown}, {stamp}\n{netlist}")
    return {f"noise {key}": f"{value:.1f} uVrms" for key, value in figures.items()}


def plot_loop(out, doc, stamp):
    shown, netlist, spec = signoff_sim("curve_loop", out, ["--at", "iload=0,0.001"])
    plt, fig, (gain_axis, phase_axis) = figure(2)
    margins = {}
    for load, folder in sorted(runs_by_load(spec, "curve_loop").items()):
        printed = read_figures(folder / "run.log", ["vreset_pm_deg", "vcc_pm_deg"])
        for output, style in (("vreset", "-"), ("vcc", "--")):
            data = read_wrdata(folder / f"curve_loop_{output}.dat", ["frequency", "gain_db", "phase_deg"])
            fc, margin = phase_margin(data["frequency"], data["gain_db"], data["phase_deg"])
            if abs(margin - printed[f"{output}_pm_deg"]) > 0.5:
                raise DataError(f"{output} margin at {load:g} mA: {margin:.2f} deg from the curve, "
                                f"{printed[output + '_pm_deg']:.2f} printed")
            name = f"{output.upper()} {load:g} mA"
            margins[name] = (fc, margin)
            label = f"{name}: {fc / 1e3:.3g} kHz, {margin:.1f} deg"
            gain_axis.semilogx(data["frequency"], data["gain_db"], style, label=label)
            phase_axis.semilogx(data["frequency"], data["phase_deg"], style)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.set_ylim(-60, 80)
    gain_axis.axhline(0, color="0.5", linewidth=0.8)
    gain_axis.legend(fontsize=8, title="crossover, phase margin", title_fontsize=8)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_ylim(-270, 0)
    phase_axis.axhline(-180, color="0.5", linewidth=0.8)
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", alpha=0.3)
    finish(plt, fig, doc / "loop_gain.png", "Regulator loop gain and phase, tt, 27 C, 5.0 V, ESR 10 mOhm",
           f"{shown}, {stamp}\n{netlist}")
    least = worst({key: margin for key, (fc, margin) in margins.items()})
    summary = {f"margin {key}": f"{fc / 1e3:.3g} kHz, {margin:.1f} deg" for key, (fc, margin) in margins.items()}
    summary["margin least"] = f"{least[1]:.1f} deg ({least[0]})"
    return summary


def plot_step(out, doc, stamp):
    shown, netlist, spec = signoff_sim("curve_step", out, [])
    folder = single_run(spec, "curve_step")
    data = read_wrdata(folder / "curve_step.dat", ["time", "v(vreset)", "v(vcc)"])
    printed = read_figures(folder / "run.log", ["vreset_dip_mv", "vcc_dip_mv"])
    plt, fig, axes = figure(2)
    found = {}
    for axis, output in zip(axes, ("vreset", "vcc")):
        volts = data[f"v({output})"]
        figures = step_response(data["time"], volts, STEP_RISE, STEP_FALL)
        if abs(figures["dip_mv"] - printed[f"{output}_dip_mv"]) > 0.05:
            raise DataError(f"{output} dip: {figures['dip_mv']:.3f} mV from the curve, "
                            f"{printed[output + '_dip_mv']:.3f} printed")
        found[output.upper()] = figures
        before = float(np.interp(STEP_RISE, data["time"], volts))
        axis.plot(data["time"] * 1e6, (volts - before) * 1e3)
        axis.set_ylabel(f"{output.upper()} change (mV)")
        axis.grid(True, alpha=0.3)
        axis.text(0.45, 0.5, f"{before:.4f} V at 0 mA\ndip {figures['dip_mv']:.2f} mV, settled {figures['change_mv']:.2f} mV\n"
                  f"overshoot {figures['overshoot_mv']:.2f} mV, back within 10% in {figures['recovery_us']:.0f} us",
                  transform=axis.transAxes, ha="center", va="center", fontsize=8)
    axes[-1].set_xlabel("time (us); both loads 0 to 1 mA at 100 us, back at 500 us, 1 us edges")
    finish(plt, fig, doc / "load_step.png", "Load step on VRESET and VCC, tt, 27 C, 5.0 V, ESR 10 mOhm",
           f"{shown}, {stamp}\n{netlist}")
    return {f"step {key}": f"dip {value['dip_mv']:.2f} mV, settled {value['change_mv']:.2f} mV, overshoot "
            f"{value['overshoot_mv']:.2f} mV, recovery {value['recovery_us']:.0f} us" for key, value in found.items()}


def plot_psrr(out, doc, stamp):
    shown, netlist, curves = curves_by_load("curve_psrr", out, ["frequency", "vreset_psrr_db"])
    plt, fig, (axis,) = figure()
    at_1k = {}
    for load, folder, data in curves:
        value = log_interp(data["frequency"], data["vreset_psrr_db"], 1e3)
        check_printed(folder, "vreset_db", value, 0.1, f"rejection at 1 kHz, {load:g} mA (dB)")
        at_1k[f"{load:g} mA"] = value
        axis.semilogx(data["frequency"], data["vreset_psrr_db"], label=f"{load:g} mA: {value:.1f} dB at 1 kHz")
    axis.axhline(45, color="0.5", linewidth=0.8, linestyle=":")
    frequency_axis(axis, "VRESET supply rejection (dB)")
    finish(plt, fig, doc / "psrr_vreset.png", "VRESET supply rejection, tt, 27 C, 5.0 V (AVDD behind 1 Ohm)",
           f"{shown}, {stamp}\n{netlist}")
    least = worst(at_1k)
    summary = {f"rejection {key}": f"{value:.1f} dB at 1 kHz" for key, value in at_1k.items()}
    summary["rejection least"] = f"{least[1]:.1f} dB ({least[0]})"
    return summary


def plot_ib(out, doc, stamp):
    shown, netlist, spec = signoff_sim("curve_ib", out, [])
    folder = single_run(spec, "curve_ib")
    data = read_wrdata(folder / "curve_ib.dat", ["v-sweep", "pin0_v", "ib0_ua", "pin1_v", "ib1_ua"])
    plt, fig, (axis,) = figure()
    found = {}
    for sink in ("0", "1"):
        pin, current = data[f"pin{sink}_v"], data[f"ib{sink}_ua"]
        change = window_change(pin, current, *PIN_WINDOW)
        middle = float(np.interp(2.5, pin, current))
        if sink == "0":
            check_printed(folder, "ib0_mid_ua", middle, 0.01, "IB0 at 2.5 V (uA)")
        found[f"IB{sink}"] = (middle, change)
        axis.plot(pin, current, "-" if sink == "0" else "--",
                  label=f"IB{sink}: {middle:.2f} uA at 2.5 V, {change:.3f} % over 0.6-4.5 V")
    axis.axvspan(*PIN_WINDOW, color="0.9", zorder=0)
    axis.set_xlabel("pin voltage (V)")
    axis.set_ylabel("sink current (uA)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    finish(plt, fig, doc / "ib_pin.png", "Column-sink current against pin voltage, tt, 27 C, 5.0 V",
           f"{shown}, {stamp}\n{netlist}")
    return {f"{key}": f"{middle:.2f} uA at 2.5 V, change {change:.3f} %" for key, (middle, change) in found.items()}


def mismatch_samples(spec, samples, load):
    folders = run_folders(spec, "dc", CORNER)
    values = {"vreset_v": [], "vcc_v": []}
    for sample in range(1, samples + 1):
        key = f"iload={load} sample={sample}"
        if key not in folders:
            raise DataError(f"dc: no run folder for {key}")
        figures = read_figures(folders[key] / "run.log", list(values))
        for name in values:
            values[name].append(figures[name])
    return {name: np.array(series) for name, series in values.items()}


def signoff_sigma(values_csv, row, condition):
    """The sigma that signoff itself reported for one row and condition, from spec/values.csv."""
    with open(values_csv, newline="") as handle:
        found = [float(line["value"]) for line in csv.DictReader(handle)
                 if line["row"] == row and line["where"] == condition]
    if len(found) != 1:
        raise DataError(f"{values_csv}: {len(found)} lines for {row} at {condition!r}")
    return found[0]


def plot_mismatch(out, doc, stamp, samples):
    shown, netlist, spec = signoff_sim("dc", out, ["--samples", str(samples)])
    plt, fig, axes = figure(2, shared=False)
    found = {}
    data = mismatch_samples(spec, samples, "0")
    loaded = mismatch_samples(spec, samples, "0.001")
    for axis, output, window in zip(axes, ("vreset", "vcc"), (VRESET_WINDOW, VCC_WINDOW)):
        for load, series in (("0", data), ("0.001", loaded)):
            mean, sigma = sample_stats(series[f"{output}_v"])
            reported = signoff_sigma(spec / "values.csv", f"{output}_sigma", f"tt iload={load}, sigma of {samples} samples")
            if abs(sigma - reported) > 1e-6 * reported:
                raise DataError(f"{output} sigma at {load} A: {sigma:.6g} V from the samples, {reported:.6g} V reported")
            found[f"{output.upper()} {float(load) * 1e3:g} mA"] = (mean, sigma)
        mean, sigma = found[f"{output.upper()} 0 mA"]
        axis.hist(data[f"{output}_v"], bins=30, color="C0", alpha=0.8)
        for edge in (mean - 3 * sigma, mean + 3 * sigma):
            axis.axvline(edge, color="C1", linestyle="--", linewidth=0.9)
        for edge in window:
            axis.axvline(edge, color="0.3", linewidth=1.2)
        axis.set_xlim(window[0] - 0.01, window[1] + 0.01)
        axis.set_xlabel(f"{output.upper()} (V), 0 mA; lines: window and mean +- 3 sigma")
        axis.set_ylabel("samples")
        axis.text(0.01, 0.85, f"mean {mean:.4f} V, sigma {sigma * 1e3:.1f} mV, {samples} samples",
                  transform=axis.transAxes, fontsize=8)
    finish(plt, fig, doc / "mismatch_hist.png", f"VRESET and VCC under mismatch, tt, 27 C, 5.0 V, {samples} fixed seeds",
           f"{shown}, {stamp}\n{netlist}")
    return {f"mismatch {key}": f"mean {mean:.4f} V, sigma {sigma * 1e3:.2f} mV" for key, (mean, sigma) in found.items()}


def plot_model_sweep(sweep, doc, stamp):
    model, rows = read_sweep(sweep)
    plt, fig, axes = figure(2)
    corners = sorted({row["corner"] for row in rows})
    found = {}
    for axis, key, window in zip(axes, ("vreset_v", "vcc_v"), (VRESET_WINDOW, VCC_WINDOW)):
        for number, corner in enumerate(corners):
            own = [row for row in rows if row["corner"] == corner]
            temps = sorted({row["temp_c"] for row in own})
            low = [min(row[key] for row in own if row["temp_c"] == temp) for temp in temps]
            high = [max(row[key] for row in own if row["temp_c"] == temp) for temp in temps]
            axis.fill_between(temps, low, high, color=f"C{number}", alpha=0.35, label=corner)
            nominal = sorted((row["temp_c"], row[key]) for row in own if row["vdd_v"] == 5.0 and row["iload_ma"] == 0)
            if len(nominal) != len(temps):
                raise DataError(f"{sweep}: {corner} has {len(nominal)} rows at 5.0 V, 0 mA for {len(temps)} temperatures")
            axis.plot(*zip(*nominal), color=f"C{number}", linewidth=1.0)
            least, most = extremes(own, key)
            found[f"{key[:-2].upper()} {corner}"] = (least[key], most[key])
        for edge in window:
            axis.axhline(edge, color="0.3", linewidth=1.0)
        axis.set_ylabel(f"{key[:-2].upper()} (V)")
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=8, ncol=len(corners), title="band: 4.75-5.25 V, 0-1 mA; line: 5.0 V, 0 mA", title_fontsize=8)
    axes[-1].set_xlabel("temperature (C)")
    finish(plt, fig, doc / "vout_temp_model.png", "VRESET and VCC against temperature (model)",
           f"{sweep}, plotted {stamp}\n" + textwrap.fill(f"model: {model}", 140))
    return {f"model {key}": f"{least:.4f}-{most:.4f} V" for key, (least, most) in found.items()}


# ---- Main ------------------------------------------------------------------------------------------

PARTS = ["noise", "loop", "step", "psrr", "ib", "mismatch", "model"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves into doc/")
    parser.add_argument("--samples", type=int, default=300, help="mismatch samples at tt")
    parser.add_argument("--only", default=",".join(PARTS), help="comma-separated: " + ",".join(PARTS))
    parser.add_argument("--build", default="build/plots")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--sweep", default="build/sweep/model_sweep.csv")
    args = parser.parse_args(argv)
    parts = [part.strip() for part in args.only.split(",") if part.strip()]
    unknown = sorted(set(parts) - set(PARTS))
    if unknown or not parts:
        parser.error(f"--only takes {','.join(PARTS)}; got {args.only!r}")
    if args.samples < 2:
        parser.error("--samples must be at least 2")

    build, doc = Path(args.build), Path(args.doc)
    stamp = datetime.date.today().isoformat()
    jobs = {
        "noise": lambda: plot_noise(build / "curve_noise", doc, stamp),
        "loop": lambda: plot_loop(build / "curve_loop", doc, stamp),
        "step": lambda: plot_step(build / "curve_step", doc, stamp),
        "psrr": lambda: plot_psrr(build / "curve_psrr", doc, stamp),
        "ib": lambda: plot_ib(build / "curve_ib", doc, stamp),
        "mismatch": lambda: plot_mismatch(build / "dc", doc, stamp, args.samples),
        "model": lambda: plot_model_sweep(Path(args.sweep), doc, stamp),
    }
    failed = []
    summary = []
    for part in parts:
        try:
            for key, value in jobs[part]().items():
                summary.append(f"{key}: {value}")
        except DataError as error:
            print(f"error: {part}: {error}", file=sys.stderr)
            failed.append(part)
    print("\n".join(summary))
    if failed:
        print(f"plots: FAILED {', '.join(failed)}", file=sys.stderr)
        return 1
    print("plots: done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
