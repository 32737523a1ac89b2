#!/usr/bin/env python3
"""Records of the column model that are too long for CI: the 64-row transfer over temperature and the output from 1 pA to 1 uA."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["model/logpv_column.sv", "tests/model/logpv_column_tb.sv"]
SLOPE_MIN, SLOPE_MAX, DEVIATION_MAX = 45.0, 85.0, 12.0
TEMPS = [0, 27, 50, 70]
WIDE_TEMPS = [0, 27, 70]
MODES = {"fast": 1, "slow": 0}
COLUMN_CURRENTS = [1e-11 * 1000 ** (index / 63) for index in range(64)]
WIDE_CURRENTS = [1e-12 * 10 ** (index / 4) for index in range(25)]


class RecordError(Exception):
    pass


def compile_model(build):
    build.mkdir(parents=True, exist_ok=True)
    bench = build / "records.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(bench)] + [str(ROOT / source) for source in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise RecordError(f"iverilog: {result.stdout}{result.stderr}")
    return bench


def run(bench, build, params, currents, mode, temp):
    listing = build / f"currents_{len(currents)}.txt"
    listing.write_text("".join(f"{current:.9e}\n" for current in currents))
    result = subprocess.run(["vvp", "-n", str(bench), f"+logpv_params={params}", f"+currents={listing}",
                             f"+fast={MODES[mode]}", f"+temp={temp}", "+vdd=1.8"], capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise RecordError(f"the model run at {mode}, {temp} C failed: {output.strip()[-400:]}")
    try:
        read, outs = measure.read_points(result.stdout, "read")
    except measure.MeasureError as error:
        raise RecordError(f"the model run at {mode}, {temp} C: {error}")
    if len(read) != len(currents) or any(abs(got / wanted - 1) > 1e-5 for got, wanted in zip(read, currents)):
        raise RecordError(f"the model run at {mode}, {temp} C read other currents than it was given")
    return outs


def spoken(temps):
    names = [f"{temp} C" for temp in temps]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def verdict(slope, deviation):
    misses = []
    if not SLOPE_MIN <= slope <= SLOPE_MAX:
        misses.append("log_slope")
    if deviation > DEVIATION_MAX:
        misses.append("log_deviation")
    return "fails " + " and ".join(misses) if misses else "met"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def records(params, build):
    source = params.read_text().splitlines()[0].lstrip("# ").strip()
    values = model_fit.read_params(params)
    low_tau_ms = values["diode_n"] * model_fit.thermal_voltage(27) * values["pd_cap"] / 1e-12 * 1e3
    high_drop_mv = 1e-6 * values["reset_ohm"] * 1e3
    bench = compile_model(build)

    column_rows, failures = [], 0
    for temp in TEMPS:
        for mode in MODES:
            outs = run(bench, build, params, COLUMN_CURRENTS, mode, temp)
            slope, deviation = measure.log_fit(COLUMN_CURRENTS, outs)
            status = verdict(slope, deviation)
            failures += status != "met"
            column_rows.append([f"{temp}", mode, f"{slope:.2f}", f"{deviation:.2f}", f"{outs[0]:.4f}", f"{outs[-1]:.4f}", status])

    wide = {(mode, temp): run(bench, build, params, WIDE_CURRENTS, mode, temp) for mode in MODES for temp in WIDE_TEMPS}
    wide_rows = []
    for index, current in enumerate(WIDE_CURRENTS):
        wide_rows.append([f"{current:.3g}"] + [f"{wide[mode, temp][index]:.4f}" for mode in MODES for temp in WIDE_TEMPS])
    decade_rows = []
    for mode in MODES:
        for temp in WIDE_TEMPS:
            outs = wide[mode, temp]
            for start in range(0, len(WIDE_CURRENTS) - 4, 4):
                window = slice(start, start + 5)
                slope, deviation = measure.log_fit(WIDE_CURRENTS[window], outs[window])
                status = verdict(slope, deviation)
                failures += status != "met"
                low, high = WIDE_CURRENTS[start], WIDE_CURRENTS[start + 4]
                decade_rows.append([mode, f"{temp}", f"{low:.0e} to {high:.0e}", f"{slope:.2f}", f"{deviation:.2f}", status])
            slope, deviation = measure.log_fit(WIDE_CURRENTS, outs)
            status = verdict(slope, deviation)
            failures += status != "met"
            decade_rows.append([mode, f"{temp}", "1e-12 to 1e-06", f"{slope:.2f}", f"{deviation:.2f}", status])

    lines = [
        ".. generated by scripts/model_records.py (make model-records) from model/params/tt.txt",
        "",
        "Model records",
        "=============",
        "",
        "These records run the column model (model/logpv_column.sv) in Icarus with its transfer testbench",
        "(tests/model/logpv_column_tb.sv), which reads each row on the second frame with the row timing of",
        "the transfer bench. They are too long for CI and are not transistor results. The parameters are",
        f"those of model/params/tt.txt, whose first line reads: {source}.",
        "Only the diode law carries temperature in the model, so away from 27 C the follower, readout, kick",
        "and reset figures stay at their typical-corner values. Each status judges the figure against the",
        f"specification's limits for log_slope ({SLOPE_MIN:g} to {SLOPE_MAX:g} mV/decade) and log_deviation",
        f"({DEVIATION_MAX:g} mV or less), although the specification sets them from 10 pA to 10 nA only.",
        "",
        "64-row transfer over temperature",
        "--------------------------------",
        "",
        "The 64 rows are lit from 10 pA to 10 nA in equal steps of log current, as in the column bench.",
        "Slope and deviation come from a least-squares line of the output against the log of the current.",
        "",
    ]
    lines += table(["temperature (C)", "mode", "slope (mV/decade)", "deviation (mV)", "out at 10 pA (V)",
                    "out at 10 nA (V)", "status"], column_rows)
    lines += [
        "",
        "Output from 1 pA to 1 uA",
        "------------------------",
        "",
        f"Twenty-five rows, four to a decade, are read in each mode at {spoken(WIDE_TEMPS)}. Out is in volts.",
        "",
    ]
    lines += table(["current (A)"] + [f"{mode} {temp} C" for mode in MODES for temp in WIDE_TEMPS], wide_rows)
    lines += [
        "",
        "Slope and deviation are fitted over each decade and over the whole range.",
        "",
    ]
    lines += table(["mode", "temperature (C)", "range (A)", "slope (mV/decade)", "deviation (mV)", "status"], decade_rows)
    lines += [
        "",
        f"Statuses other than met: {failures}.",
        "",
        "Two effects of the circuit bound the range in the model. At low light the diode's time constant",
        f"n V_T C_pd / I is {low_tau_ms:.1f} ms at 1 pA and 27 C, a large part of the 5 ms frame, so pd is still",
        "rising from its reset when the row is read, and more so where I_s is smaller (colder). At high light",
        f"the reset switch's drop I R_reset, {high_drop_mv:.0f} mV at 1 uA, lifts the dark read with the current",
        "and turns the output back up.",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, default=ROOT / "model/params/tt.txt")
    parser.add_argument("--build", type=Path, default=ROOT / "build/model")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    try:
        text = records(arguments.params, arguments.build)
    except (RecordError, model_fit.FitError, measure.MeasureError, OSError, IndexError) as error:
        print(f"model records: {error}", file=sys.stderr)
        sys.exit(1)
    arguments.out.write_text(text)


if __name__ == "__main__":
    main()
