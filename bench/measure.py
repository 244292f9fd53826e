#!/usr/bin/env python3
"""Figures of the Giebel-Bias benches, taken from the currents that a deck writes with wrdata."""
import argparse
import math
import os
import pathlib
import sys

TYPICAL = {"low": 500e-9, "high": 5e-6}
UNIT = {"low": 1e9, "high": 1e6}
RANGE_SUFFIX = {"low": "lo", "high": "hi"}
CORNER_WINDOW = (0.5, 2.0)
LOCK_TIME_US = 1000.0


class BenchDataError(Exception):
    pass


# DATA
def load(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchDataError(f"{path}: fewer than two data rows")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise BenchDataError(f"{path}:{number}: {len(fields)} fields for {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchDataError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchDataError(f"{path}:{number}: not a finite number")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns.pop(names[0])
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchDataError(f"{path}: time does not increase")
    return time, columns


def outputs(columns, group, range_name):
    """Columns named GROUP_RANGE_OUTPUT, for example start_low_src0."""
    prefix = f"{group}_{range_name}_"
    found = {name[len(prefix):]: values for name, values in columns.items() if name.startswith(prefix)}
    if not found:
        raise BenchDataError(f"no column {prefix}*")
    return found


def window_mean(time, values, start, stop):
    picked = [v for t, v in zip(time, values) if start <= t <= stop]
    if not picked:
        raise BenchDataError(f"no sample between {start} and {stop}")
    return sum(picked) / len(picked)


# FIGURES
def line_sensitivity(current_low_supply, current_high_supply, supply_span):
    """Relative change of current over the supply span, in %/V, absolute."""
    mean = (current_low_supply + current_high_supply) / 2
    if mean <= 0 or supply_span <= 0:
        raise BenchDataError("line sensitivity needs a positive current and span")
    return abs(current_high_supply - current_low_supply) / mean / supply_span * 100


def settling_time(time, values, event, end, final, band):
    """Time from the event until the signal last lies outside final +- band * final, before the end."""
    limit = band * abs(final)
    last_outside = event
    for t, v in zip(time, values):
        if event <= t <= end and abs(v - final) > limit:
            last_outside = t
    return last_outside - event


def overshoot(time, values, event, end, before, final):
    """Peak excursion past the final value, in % of it.

    For a large move (more than 20% of the final value) only the excursion beyond
    the final value in the direction of the move counts. For a disturbance of a
    settled current the peak deviation either way counts.
    """
    after = [v for t, v in zip(time, values) if event <= t <= end]
    if not after or final == 0:
        raise BenchDataError("overshoot needs samples after the event and a final value")
    if abs(final - before) > 0.2 * abs(final):
        direction = 1 if final > before else -1
        peak = max(direction * (v - final) for v in after)
        return max(0.0, peak) / abs(final) * 100
    return max(abs(v - final) for v in after) / abs(final) * 100


# EVENTS
def parse_event(text):
    """NAME:GROUP:EVENT_S:END_S[:extra|:also].

    An extra event prints under a name of its own only, an 'also' event under the
    binding name and under its own name.
    """
    fields = text.split(":")
    if len(fields) not in (4, 5) or (len(fields) == 5 and fields[4] not in ("extra", "also")):
        raise BenchDataError(f"event {text!r} is not NAME:GROUP:EVENT:END[:extra|:also]")
    try:
        event, end = float(fields[2]), float(fields[3])
    except ValueError:
        raise BenchDataError(f"event {text!r} has no times") from None
    if end <= event:
        raise BenchDataError(f"event {text!r} ends before it starts")
    kind = fields[4] if len(fields) == 5 else "binding"
    return {"name": fields[0], "group": fields[1], "event": event, "end": end, "kind": kind}


def event_figures(time, columns, event, range_name, settle_tail=1e-6):
    """Worst output of one event: time to 5%, overshoot and time to 1%, and the finals."""
    worst = {"t5": 0.0, "overshoot": 0.0, "t1": 0.0}
    finals = {}
    for output, values in sorted(outputs(columns, event["group"], range_name).items()):
        final = window_mean(time, values, event["end"] - settle_tail, event["end"])
        before = window_mean(time, values, max(time[0], event["event"] - settle_tail), event["event"])
        finals[output] = final
        span = (event["event"], event["end"])
        worst["t5"] = max(worst["t5"], settling_time(time, values, *span, final, 0.05))
        worst["t1"] = max(worst["t1"], settling_time(time, values, *span, final, 0.01))
        worst["overshoot"] = max(worst["overshoot"], overshoot(time, values, *span, before, final))
    return worst, finals


def locked(finals, reference, range_name, tolerance=0.05):
    """True when an output or the reference is out of its window, or an output ends away from the reference."""
    low, high = (factor * TYPICAL[range_name] for factor in CORNER_WINDOW)
    for output, final in finals.items():
        ref = reference[output]
        if not low <= ref <= high or not low <= final <= high or abs(final - ref) > tolerance * ref:
            return True
    return False


def figure_names(base, range_name, event):
    name = f"{base}_{RANGE_SUFFIX[range_name]}"
    own = f"{name}_{event['name']}"
    return {"binding": [name], "extra": [own], "also": [name, own]}[event["kind"]]


# COMMANDS
def command_line(args):
    time, columns = load(args.data)
    for range_name in ("low", "high"):
        for output, values in sorted(outputs(columns, args.group, range_name).items()):
            low = window_mean(time, values, *args.low_window)
            high = window_mean(time, values, *args.high_window)
            sensitivity = line_sensitivity(low, high, args.span)
            print(f"sens_{RANGE_SUFFIX[range_name]} = {sensitivity:.4g}")


def command_startup(args):
    time, columns = load(args.data)
    events = [parse_event(text) for text in args.event]
    reference_event = next((e for e in events if e["name"] == args.reference), None)
    if reference_event is None:
        raise BenchDataError(f"no event named {args.reference}")
    for range_name in ("low", "high"):
        _, reference = event_figures(time, columns, reference_event, range_name)
        for event in events:
            worst, finals = event_figures(time, columns, event, range_name)
            t5 = worst["t5"] * 1e6
            if locked(finals, reference, range_name, args.tolerance):
                print(f"locked_{RANGE_SUFFIX[range_name]}_{event['name']} = 1")
                t5 = LOCK_TIME_US
            for name in figure_names("t", range_name, event):
                print(f"{name} = {t5:.4g}")


def command_stability(args):
    time, columns = load(args.data)
    for text in args.event:
        event = parse_event(text)
        ranges = [r for r in ("low", "high") if any(n.startswith(f"{event['group']}_{r}_") for n in columns)]
        if not ranges:
            raise BenchDataError(f"no column {event['group']}_*")
        for range_name in ranges:
            worst, _ = event_figures(time, columns, event, range_name)
            for name in figure_names("overshoot", range_name, event):
                print(f"{name} = {worst['overshoot']:.4g}")
            for name in figure_names("settle", range_name, event):
                print(f"{name} = {worst['t1'] * 1e6:.4g}")


def command_mismatch(args):
    time, columns = load(args.data)
    for range_name in ("low", "high"):
        currents = outputs(columns, args.group, range_name)
        for kind in ("src", "snk"):
            first, second = (window_mean(time, currents[f"{kind}{k}"], *args.window) for k in (0, 1))
            mean = (first + second) / 2
            if mean <= 0:
                raise BenchDataError(f"{kind} outputs carry no current on the {range_name} range")
            print(f"{kind}_{RANGE_SUFFIX[range_name]} = {(first - second) / mean * 100:.4g}")


def tolerance(text):
    value = float(text)
    if not 0 < value < 1:
        raise argparse.ArgumentTypeError(f"tolerance {text} is not between 0 and 1")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    data_default = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "currents.dat")

    line = commands.add_parser("line")
    line.add_argument("--low-window", nargs=2, type=float, required=True)
    line.add_argument("--high-window", nargs=2, type=float, required=True)
    line.add_argument("--span", type=float, required=True)

    startup = commands.add_parser("startup")
    startup.add_argument("--event", action="append", required=True)
    startup.add_argument("--reference", required=True)
    startup.add_argument("--tolerance", type=tolerance, default=0.05,
                         help="how far an event may settle from the reference, as a fraction")

    stability = commands.add_parser("stability")
    stability.add_argument("--event", action="append", required=True)

    mismatch = commands.add_parser("mismatch")
    mismatch.add_argument("--window", nargs=2, type=float, required=True)

    for sub in (line, startup, stability, mismatch):
        sub.add_argument("--data", default=data_default)
    for sub in (line, mismatch):
        sub.add_argument("--group", default="dut")

    args = parser.parse_args(argv)
    try:
        {"line": command_line, "startup": command_startup,
         "stability": command_stability, "mismatch": command_mismatch}[args.command](args)
    except BenchDataError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
