#!/usr/bin/env python3
"""Model bench of the column: the model fitted at one corner, against the transistor transfer of that corner."""

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODES = {"fast": 1, "slow": 0}
TRANSFER_CURRENTS = [1e-11 * 10 ** (index / 2) for index in range(7)]
OPEN_CURRENTS = [1e-12 * 10 ** (index / 2) for index in range(13)]
OPEN_TEMPS = [0, 27, 50, 70]
PD_TOP = 0.6
PD_SLOTS = 7
KIT_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_2"]
MODEL_SOURCES = ["model/logpv_column.sv", "tests/model/logpv_column_tb.sv"]
NGSPICE_TIMEOUT = 900
ANALYSIS_TIMES = []


class BenchError(Exception):
    pass


def environment():
    names = ["DIR", "HEADER", "NETLIST", "CORNER", "VDD", "TEMP", "VCM", "IREF"]
    values = {}
    for name in names:
        value = os.environ.get(f"SIGNOFF_{name}", "")
        if not value:
            raise BenchError(f"SIGNOFF_{name} is not set: the model bench runs under signoff")
        values[name.lower()] = value
    for name in ["header", "netlist"]:
        if not Path(values[name]).is_file():
            raise BenchError(f"{values[name]} does not exist")
    for name in ["vdd", "temp", "vcm", "iref"]:
        if not re.fullmatch(measure.NUMBER, values[name]):
            raise BenchError(f"SIGNOFF_{name.upper()} is not a number: {values[name]!r}")
        values[name] = float(values[name])
    values["dir"] = Path(values["dir"])
    return values


def kit_cells(path):
    """The kit's logic cells that the decks use, copied from its SPICE library."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    found = []
    for cell in KIT_CELLS:
        match = re.search(rf"(?ms)^\.subckt {cell}\s.*?^\.ends\b[^\n]*$", text)
        if not match:
            raise BenchError(f"{cell} is not in {library}")
        found.append(match.group(0))
    path.write_text("\n\n".join(found) + "\n")


def localize(deck, includes, params, benches=ROOT / "benches"):
    """A copy of a bench deck: its includes made absolute, the run's includes after the title, params set."""
    lines = (benches / deck).read_text().splitlines()
    if not lines:
        raise BenchError(f"{deck} is empty")
    for index, line in enumerate(lines):
        match = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if match and not os.path.isabs(match.group(1)):
            lines[index] = f".include {(benches / match.group(1)).resolve()}"
    for name, value in params.items():
        pattern = re.compile(rf"(?i)^(\.param\b.*\s){re.escape(name)}=\S+")
        hits = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(hits) != 1:
            raise BenchError(f"{deck}: parameter {name} is set on {len(hits)} .param lines, not one")
        lines[hits[0]] = pattern.sub(lambda match: f"{match.group(1)}{name}={value:.9g}", lines[hits[0]])
    return "\n".join([lines[0]] + [f".include {path}" for path in includes] + lines[1:]) + "\n"


def ngspice(folder, deck_text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text)
    with open(folder / "run.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=NGSPICE_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{folder}: ngspice ran past {NGSPICE_TIMEOUT} s")
    text = (folder / "run.log").read_text()
    if result.returncode != 0:
        raise BenchError(f"{folder}: ngspice exited with {result.returncode}")
    for line in text.splitlines():
        if re.match(r"(?i)^\s*error\b", line) or "simulation(s) aborted" in line or "Timestep too small" in line:
            raise BenchError(f"{folder}: {line.strip()}")
    ANALYSIS_TIMES.extend(float(value) for value in re.findall(r"Total analysis time \(seconds\) = (\S+)", text))
    return text


def figure(text, name, folder):
    try:
        return measure.read_figure(text, name)
    except measure.MeasureError as error:
        raise BenchError(f"{folder}: {error}")


def printed_nodes(text, node_names):
    """Values of 'v(NODE) = number' lines, in the order printed, checked against the expected nodes."""
    found = re.findall(r"(?m)^\s*v\((\w+)\)\s*=\s*(\S+)", text)
    if [name for name, _ in found] != node_names:
        raise BenchError(f"printed nodes {[name for name, _ in found]} are not the expected {node_names}")
    values = []
    for name, value in found:
        if not re.fullmatch(measure.NUMBER, value):
            raise BenchError(f"v({name}) is not a number: {value!r}")
        values.append(float(value))
    return values


def wave_columns(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}")
    if data.shape[0] < 10 or data.shape[1] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: not a waveform")
    return data[:, 0], data[:, 1]


def pixel_block(folder, includes, env):
    text = ngspice(folder, localize("model_pixel.sp", includes, {"vdd": env["vdd"], "vcm": env["vcm"], "iref": env["iref"]}))
    opens = [f"pd{index}" for index in range(1, 14)]
    values = printed_nodes(text, ["pdr1", "pdr2"] + opens * (1 + len(OPEN_TEMPS)))
    reset_1n, reset_10n = values[:2]
    groups = [values[2 + 13 * index:2 + 13 * (index + 1)] for index in range(1 + len(OPEN_TEMPS))]
    result = {"reset_1n_v": reset_1n, "reset_10n_v": reset_10n, "open_corner": groups[0],
              "open": dict(zip(OPEN_TEMPS, groups[1:]))}
    for mode in MODES:
        result[f"follower_{mode}"] = wave_columns(folder / f"follower_{mode}.dat")
    return result


def kick_block(folder, includes, env, mode):
    text = ngspice(folder, localize("model_kick.sp", includes,
                                    {"vdd": env["vdd"], "vcm": env["vcm"], "iref": env["iref"], "fast": MODES[mode]}))
    names = ["tphi1_s", "pd_before_v", "pd_read_v", "rise_early_v", "rise_late_v", "rise_s"]
    return {name: figure(text, name, folder) for name in names}


def readout_block(folder, includes, env, mode):
    step = PD_TOP / PD_SLOTS
    text = ngspice(folder, localize("model_readout.sp", includes, {"vdd": env["vdd"], "vcm": env["vcm"], "iref": env["iref"],
                                                                   "fast": MODES[mode], "pd_step": step}))
    levels = [figure(text, f"read_{slot}_pd", folder) for slot in range(PD_SLOTS + 1)]
    outs = [figure(text, f"read_{slot}_out", folder) for slot in range(PD_SLOTS + 1)]
    if any(out == -1 for out in outs):
        raise BenchError(f"{folder}: a read was not measured")
    times, volts = wave_columns(folder / "evaluation.dat")
    return {"pd": levels, "out": outs, "times": times, "volts": volts,
            "phi3_start": figure(text, "phi3_start_s", folder), "phi3_end": figure(text, "phi3_end_s", folder)}


def transfer_block(folder, includes, env, mode):
    text = ngspice(folder, localize("transfer.sp", includes,
                                    {"vdd": env["vdd"], "vcm": env["vcm"], "iref": env["iref"], "fast": MODES[mode]}))
    try:
        currents, outs = measure.read_points(text, "read")
    except measure.MeasureError as error:
        raise BenchError(f"{folder}: {error}")
    check_currents(currents, folder)
    return dict(zip(range(len(outs)), outs))


def check_currents(currents, source):
    if len(currents) != len(TRANSFER_CURRENTS) or any(abs(read / wanted - 1) > 1e-4
                                                      for read, wanted in zip(currents, TRANSFER_CURRENTS)):
        raise BenchError(f"{source}: the reads are not at the seven transfer currents")


def fit(env, pixel, kicks, readouts):
    temp = env["temp"]
    params = {"vcm": env["vcm"], "supply": env["vdd"]}

    # diode over the transfer range at every temperature
    inside = [index for index, current in enumerate(OPEN_CURRENTS) if 0.99e-11 <= current <= 1.01e-8]
    currents, temps, volts = [], [], []
    for open_temp, levels in pixel["open"].items():
        for index in inside:
            currents.append(OPEN_CURRENTS[index])
            temps.append(open_temp)
            volts.append(levels[index])
    n, is0, xti, eg = model_fit.fit_diode(currents, temps, volts)
    params.update({"diode_n": n, "diode_is0": is0, "diode_t0": 27.0, "diode_xti": xti, "diode_eg": eg})
    diode_error = max(abs(model_fit.open_circuit(OPEN_CURRENTS[index], n, is0, xti, eg, temp) - pixel["open_corner"][index])
                      for index in inside)

    params["reset_ohm"] = model_fit.reset_resistance(1e-8, pixel["reset_10n_v"])
    fast_kick = kicks["fast"]
    params["pd_cap"] = model_fit.pd_capacitance(1e-8, fast_kick["rise_late_v"] - fast_kick["rise_early_v"], fast_kick["rise_s"])
    is_corner = model_fit.saturation_current(is0, xti, eg, temp)

    figures = {"diode_n": n, "diode_error_mv": diode_error * 1e3, "reset_kohm": params["reset_ohm"] / 1e3,
               "pd_cap_ff": params["pd_cap"] * 1e15}
    for mode in MODES:
        pd, col = pixel[f"follower_{mode}"]
        offset, gain, curve, follower_residual = model_fit.fit_follower(pd, col, PD_TOP)
        readout = readouts[mode]
        levels = np.asarray(readout["pd"])
        signals = gain * levels + curve * levels ** 2
        level, readout_gain, readout_curve, readout_residual = model_fit.fit_readout(signals, readout["out"])
        kick = kicks[mode]
        kick_read = kick["pd_read_v"] - kick["pd_before_v"]
        amplitude = model_fit.kick_amplitude(kick_read, 1e-11, kick["tphi1_s"], n, temp, is_corner, params["pd_cap"])
        slew, tau = model_fit.fit_settling(readout["times"], readout["volts"], readout["phi3_start"], readout["phi3_end"])
        params.update({f"{mode}_follower_offset": offset, f"{mode}_follower_gain": gain, f"{mode}_follower_curve": curve,
                       f"{mode}_readout_offset": level - env["vcm"], f"{mode}_readout_gain": readout_gain,
                       f"{mode}_readout_curve": readout_curve, f"{mode}_kick": amplitude,
                       f"{mode}_phi1_length": kick["tphi1_s"], f"{mode}_settle_tau": tau, f"{mode}_slew_rate": slew})
        figures.update({f"gain_g_{mode}": gain, f"gain_g_curve_{mode}": curve, f"follower_residual_{mode}_mv": follower_residual * 1e3,
                        f"gain_readout_{mode}": readout_gain, f"offset_{mode}_mv": (level - env["vcm"]) * 1e3,
                        f"readout_residual_{mode}_mv": readout_residual * 1e3,
                        f"kick_{mode}_mv": amplitude * 1e3, f"kick_read_{mode}_mv": kick_read * 1e3,
                        f"tau_{mode}_us": tau * 1e6, f"slew_{mode}_v_per_us": slew * 1e-6})
    return params, figures


def run_model(folder, env, params_path, mode):
    folder.mkdir(parents=True, exist_ok=True)
    currents = folder / "currents.txt"
    currents.write_text("".join(f"{current:.9e}\n" for current in TRANSFER_CURRENTS))
    command = ["vvp", "-n", str(env["dir"] / "model.vvp"), f"+logpv_params={params_path}", f"+currents={currents}",
               f"+fast={MODES[mode]}", f"+temp={env['temp']}", f"+vdd={env['vdd']}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr or "ERROR" in result.stdout + result.stderr:
        raise BenchError(f"{folder}: the model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    try:
        read_currents, outs = measure.read_points(result.stdout, "read")
        gap = measure.read_figure(result.stdout, "law_gap_mv")
    except measure.MeasureError as error:
        raise BenchError(f"{folder}: {error}")
    check_currents(read_currents, folder)
    return dict(zip(range(len(outs)), outs)), gap


def compile_model(env):
    command = ["iverilog", "-g2012", "-Wall", "-o", str(env["dir"] / "model.vvp")] + [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or result.stderr.strip():
        raise BenchError(f"iverilog: {(result.stdout + result.stderr).strip()}")


def revision():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True, timeout=30)
    except OSError:
        return "unknown"
    return result.stdout.strip() or "unknown"


def checkout_path(folder):
    """The run folder relative to the project, so that committed parameters name no machine path."""
    try:
        return Path(folder).resolve().relative_to(ROOT.resolve()).as_posix()
    except ValueError:
        return str(folder)


def main():
    env = environment()
    folder = env["dir"]
    cells = folder / "kit_cells.spice"
    kit_cells(cells)
    includes = [env["header"], env["netlist"], str(cells)]

    pixel = pixel_block(folder / "pixel", includes, env)
    kicks = {mode: kick_block(folder / f"kick_{mode}", includes, env, mode) for mode in MODES}
    readouts = {mode: readout_block(folder / f"readout_{mode}", includes, env, mode) for mode in MODES}
    params, figures = fit(env, pixel, kicks, readouts)
    params_path = folder / "params.txt"
    model_fit.write_params(params_path, params, f"generated by scripts/model_bench.py at corner {env['corner']}, "
                                                f"commit {revision()}, run folder {checkout_path(folder)}")

    compile_model(env)
    model, transistor, gaps = {}, {}, {}
    for mode in MODES:
        reads, gaps[mode] = run_model(folder / f"model_{mode}", env, params_path, mode)
        model.update({(mode, index): value for index, value in reads.items()})
    for mode in MODES:
        reads = transfer_block(folder / f"transfer_{mode}", includes, env, mode)
        transistor.update({(mode, index): value for index, value in reads.items()})

    error, worst = model_fit.largest_error(model, transistor)
    with open(folder / "model_compare.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["mode", "current_a", "transistor_v", "model_v"])
        for mode, index in sorted(model, key=lambda key: (key[0] != "fast", key[1])):
            writer.writerow([mode, f"{TRANSFER_CURRENTS[index]:.6e}", f"{transistor[mode, index]:.9f}", f"{model[mode, index]:.9f}"])

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for mode in MODES:
        mode_error = max(abs(model[mode, index] - transistor[mode, index]) for index in range(len(TRANSFER_CURRENTS)))
        print(f"error_{mode}_mv = {mode_error * 1e3:.4f}")
        print(f"law_gap_{mode}_mv = {gaps[mode]:.4f}")
    print(f"analysis_s = {sum(ANALYSIS_TIMES):.1f}")
    print(f"worst: {worst[0]} mode at {TRANSFER_CURRENTS[worst[1]]:.3g} A")
    print(f"error_mv = {error * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_fit.FitError, OSError, subprocess.SubprocessError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
