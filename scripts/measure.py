#!/usr/bin/env python3
"""Figures that the benches compute from ngspice output: log-law fit, output steps, settling time, row-order memory and sampled error."""

import argparse
import bisect
import math
import os
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


def log_fit(currents, volts):
    """Least-squares line of volts against log10(current).

    Returns the fall per decade in mV (positive when the output falls as light rises)
    and the largest distance of a point from the line in mV.
    """
    if len(currents) != len(volts) or len(currents) < 3:
        raise MeasureError(f"a log fit needs three or more points, got {len(currents)} currents and {len(volts)} voltages")
    if any(not current > 0 for current in currents):
        raise MeasureError("every photocurrent must be positive")
    if any(not math.isfinite(volt) for volt in volts):
        raise MeasureError("a voltage is not a finite number")
    decades = [math.log10(current) for current in currents]
    mean_x = sum(decades) / len(decades)
    mean_y = sum(volts) / len(volts)
    spread = sum((x - mean_x) ** 2 for x in decades)
    if spread == 0:
        raise MeasureError("all photocurrents are equal")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(decades, volts)) / spread
    offset = mean_y - slope * mean_x
    deviation = max(abs(y - (offset + slope * x)) for x, y in zip(decades, volts))
    return -slope * 1e3, deviation * 1e3


def smallest_step(currents, volts):
    """Smallest fall of the output per decade between neighbouring photocurrents, in mV."""
    if len(currents) != len(volts) or len(currents) < 2:
        raise MeasureError("a step needs two or more points")
    if any(not current > 0 for current in currents):
        raise MeasureError("every photocurrent must be positive")
    pairs = sorted(zip(currents, volts))
    steps = []
    for (low_current, low_volt), (high_current, high_volt) in zip(pairs, pairs[1:]):
        decades = math.log10(high_current / low_current)
        if decades <= 0:
            raise MeasureError("two points share one photocurrent")
        steps.append((low_volt - high_volt) / decades * 1e3)
    return min(steps)


def settling_time(times, volts, start, band, final=None):
    """Time from start to the last exit from +-band around the final value.

    The final value is the last sample unless one is given. A waveform that never leaves the band settles at once.
    """
    if len(times) != len(volts) or len(times) < 2:
        raise MeasureError("a settling time needs two or more samples")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("sample times must rise")
    if not times[0] <= start < times[-1]:
        raise MeasureError(f"the start {start:g} s lies outside the samples ({times[0]:g} to {times[-1]:g} s)")
    if final is None:
        final = volts[-1]
    elif abs(volts[-1] - final) > band:
        raise MeasureError(f"the wave ends {volts[-1] - final:+.4g} from {final:g}, outside the band of {band:g}")
    last_out = None
    for index, (time, volt) in enumerate(zip(times, volts)):
        if time >= start and abs(volt - final) > band:
            last_out = index
    if last_out is None:
        return 0.0
    # exit between the last sample outside and the next one, by linear interpolation
    time, volt = times[last_out], volts[last_out]
    next_time, next_volt = times[last_out + 1], volts[last_out + 1]
    edge = final + math.copysign(band, volt - final)
    share = (volt - edge) / (volt - next_volt) if volt != next_volt else 0.0
    return time + share * (next_time - time) - start


def wave_difference(times, volts, reference_times, reference_volts):
    """volts less the reference wave, interpolated linearly at the instants of volts."""
    if len(reference_times) != len(reference_volts) or len(reference_times) < 2:
        raise MeasureError("a reference wave needs two or more samples")
    if any(later <= earlier for earlier, later in zip(reference_times, reference_times[1:])):
        raise MeasureError("reference sample times must rise")
    if not times or times[0] < reference_times[0] or times[-1] > reference_times[-1]:
        raise MeasureError("the reference wave does not span the wave")
    result = []
    for time, volt in zip(times, volts):
        index = min(bisect.bisect_right(reference_times, time), len(reference_times) - 1)
        earlier, later = reference_times[index - 1], reference_times[index]
        share = (time - earlier) / (later - earlier)
        result.append(volt - (reference_volts[index - 1] + share * (reference_volts[index] - reference_volts[index - 1])))
    return result


def order_memory(reference, orders):
    """Each read of every other order less the reference order's read at the same photocurrent, in mV."""
    currents, outs = reference
    if len(set(currents)) != len(currents):
        raise MeasureError("the reference order reads one photocurrent twice")
    differences = []
    for other_currents, other_outs in orders:
        if sorted(other_currents) != sorted(currents):
            raise MeasureError("an order does not read the reference's photocurrents")
        for current, out in zip(other_currents, other_outs):
            differences.append((out - outs[currents.index(current)]) * 1e3)
    return differences


def read_points(text, prefix):
    """Pairs of 'PREFIX_N_current = I' and 'PREFIX_N_out = V' lines, in the order of N."""
    found = {}
    for index, kind, value in re.findall(rf"(?m)^\s*{re.escape(prefix)}_(\d+)_(current|out)\s*=\s*(\S*)", text):
        if not re.fullmatch(NUMBER, value):
            raise MeasureError(f"{prefix}_{index}_{kind} is not a number: {value!r}")
        found.setdefault(int(index), {})[kind] = float(value)
    if not found:
        raise MeasureError(f"no lines '{prefix}_N_current' and '{prefix}_N_out' were printed")
    for index, pair in sorted(found.items()):
        if set(pair) != {"current", "out"}:
            raise MeasureError(f"{prefix}_{index} lacks its {'out' if 'current' in pair else 'current'} line")
    return [found[index]["current"] for index in sorted(found)], [found[index]["out"] for index in sorted(found)]


def read_figure(text, name):
    """The value of a figure printed once as 'NAME = number'."""
    values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S*)", text)
    if len(values) != 1:
        raise MeasureError(f"{name} was printed {len(values)} times, not once")
    if not re.fullmatch(NUMBER, values[0]):
        raise MeasureError(f"{name} is not a number: {values[0]!r}")
    return float(values[0])


def read_wave(path):
    """Time and value columns of an ngspice wrdata file."""
    times, volts = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) < 2 or not all(re.fullmatch(NUMBER, word) for word in words[:2]):
                raise MeasureError(f"{path}:{number}: not a time and a value: {line.strip()!r}")
            times.append(float(words[0]))
            volts.append(float(words[1]))
    return times, volts


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def read_log(name):
    path = os.path.join(run_folder(), name)
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None


def start_time(text):
    return float(text) if re.fullmatch(NUMBER, text) else read_figure(read_log("run.log"), text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    fit = commands.add_parser("logfit", help="slope and deviation of PREFIX_N_out against PREFIX_N_current")
    fit.add_argument("--prefix", default="read")
    fit.add_argument("--log", default="run.log")
    fit.add_argument("--slope", default="slope_mv_dec")
    fit.add_argument("--deviation", default="deviation_mv")
    step = commands.add_parser("steps", help="smallest output fall per decade")
    step.add_argument("--prefix", default="read")
    step.add_argument("--log", default="run.log")
    step.add_argument("--name", default="step_min_mv")
    memory = commands.add_parser("memory", help="reads of other orders against the reference order's, ORDER_N_current and ORDER_N_out")
    memory.add_argument("--reference", required=True)
    memory.add_argument("--orders", required=True, nargs="+")
    memory.add_argument("--log", default="run.log")
    memory.add_argument("--name", default="memory_mv")
    settle = commands.add_parser("settle", help="time to the last exit from a band")
    settle.add_argument("wave")
    settle.add_argument("--start", required=True, help="seconds, or a figure of run.log")
    settle.add_argument("--band", type=float, default=2e-3)
    settle.add_argument("--name", required=True)
    sampled = commands.add_parser("sampled", help="time to the last exit of a wave less a reference wave from a band around zero")
    sampled.add_argument("wave")
    sampled.add_argument("--reference", required=True)
    sampled.add_argument("--start", required=True, help="seconds, or a figure of run.log")
    sampled.add_argument("--band", type=float, default=1e-3)
    sampled.add_argument("--name", required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "logfit":
            slope, deviation = log_fit(*read_points(read_log(arguments.log), arguments.prefix))
            print(f"{arguments.slope} = {slope:.4f}")
            print(f"{arguments.deviation} = {deviation:.4f}")
        elif arguments.command == "steps":
            print(f"{arguments.name} = {smallest_step(*read_points(read_log(arguments.log), arguments.prefix)):.4f}")
        elif arguments.command == "memory":
            text = read_log(arguments.log)
            rounded = [[float(f"{current:.4g}") for current in currents] for currents, _ in
                       [read_points(text, prefix) for prefix in [arguments.reference] + arguments.orders]]
            points = [read_points(text, prefix)[1] for prefix in [arguments.reference] + arguments.orders]
            differences = order_memory((rounded[0], points[0]), list(zip(rounded[1:], points[1:])))
            for difference in differences:
                print(f"{arguments.name} = {difference:.4f}")
        elif arguments.command == "settle":
            times, volts = read_wave(os.path.join(run_folder(), arguments.wave))
            print(f"{arguments.name} = {settling_time(times, volts, start_time(arguments.start), arguments.band) * 1e6:.5f}")
        else:
            times, volts = read_wave(os.path.join(run_folder(), arguments.wave))
            errors = wave_difference(times, volts, *read_wave(os.path.join(run_folder(), arguments.reference)))
            print(f"{arguments.name} = {settling_time(times, errors, start_time(arguments.start), arguments.band, final=0.0) * 1e6:.5f}")
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
