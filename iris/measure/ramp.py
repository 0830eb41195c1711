"""Gate drive, hold time and trigger point of the rail clamp under a fast ramp.

The bench ramps the 3.3 V rail and writes one gate-source vector per stacked
clamp device. We report the least drive over the ramp, how long the least
drive stays at or above the turn-off level after the ramp, and the rail voltage
at which the clamp first draws the trigger current. Every waveform is taken as
linear between the points that ngspice wrote, so window edges and crossings
are interpolated.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from iris.measure import finite_number
from iris.spice import RawfileError, bare_name, spellings, trace_values, transient_plot

class RampError(Exception):
    """The measurement cannot be made from the given rawfile."""


@dataclass
class Waveforms:
    path: Path
    time: np.ndarray
    rail: np.ndarray
    drawn: np.ndarray
    drives: dict


@dataclass
class Result:
    gate_min_v: float
    gate_vector: str
    gate_time: float
    on_ns: float
    on_bounded: bool
    waveform_end: float
    trigger_v: float = None
    peak_drawn: float = 0.0


# reading

def read_waveforms(path, rail="v(iovdd)", current="i(vrail)", prefix="gs_"):
    """Time, rail voltage, current drawn from the rail and drive vectors of
    the transient plot in an ngspice rawfile, binary or ASCII."""
    path = Path(path)
    try:
        plot = transient_plot(path)
    except RawfileError as error:
        raise RampError(str(error)) from None
    names = plot.get_trace_names()
    lowered = [name.lower() for name in names]

    def values(name):
        try:
            return trace_values(path, plot, name)
        except RawfileError as error:
            raise RampError(str(error)) from None

    def find(wanted, what):
        accepted = spellings(wanted)
        for name, low in zip(names, lowered):
            if low in accepted:
                return name
        raise RampError(f"{path}: no {what} vector {wanted} (vectors: {', '.join(names)})")

    if not names or lowered[0] != "time":
        raise RampError(f"{path}: the transient plot does not start with a time vector")
    time_name = names[0]
    rail_name = find(rail, "rail")
    current_name = find(current, "current")

    taken = {time_name, rail_name, current_name}
    prefix = prefix.lower()
    drive_names = [name for name in names
                   if name not in taken and bare_name(name).startswith(prefix)]
    if not drive_names:
        raise RampError(f"{path}: no drive vector named {prefix}* (vectors: {', '.join(names)})")
    bare = [bare_name(name) for name in drive_names]
    twice = sorted({name for name in bare if bare.count(name) > 1})
    if twice:
        raise RampError(f"{path}: drive vector {twice[0]} is written twice")

    time = values(time_name)
    steps = np.flatnonzero(np.diff(time) <= 0)
    if steps.size:
        index = steps[0] + 1
        raise RampError(
            f"{path}: time does not increase at point {index} "
            f"({time[index - 1]:.6g} s, then {time[index]:.6g} s)")

    vectors = {name: values(name) for name in [rail_name, current_name, *drive_names]}

    # ngspice gives the current into the source's positive node, which is
    # negative while the source delivers current to the rail.
    return Waveforms(
        path=path,
        time=time,
        rail=vectors[rail_name],
        drawn=-vectors[current_name],
        drives={bare_name(name): vectors[name] for name in drive_names},
    )


# waveform steps

def first_time(time, values, level, below=False):
    """Interpolated time at which values first reach level (or first fall
    below it), or None if they never do."""
    reached = values < level if below else values >= level
    hits = np.flatnonzero(reached)
    if not hits.size:
        return None
    index = hits[0]
    if index == 0:
        return float(time[0])
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def window(time, values, start, end):
    """Points of one waveform from start to end, with the edges interpolated."""
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    edges = np.interp([start, end], time, values)
    return times, np.concatenate(([edges[0]], values[inside], [edges[1]]))


def gate_minimum(waveforms, start, end):
    """Least drive over the window, with the vector and time where it was found."""
    best = None
    for name, values in waveforms.drives.items():
        times, window_values = window(waveforms.time, values, start, end)
        index = int(np.argmin(window_values))
        if best is None or window_values[index] < best[0]:
            best = (float(window_values[index]), name, float(times[index]))
    return best


def fall_time(waveforms, ramp_end, level):
    """First time after the ramp at which the least drive is below level, or None."""
    end = float(waveforms.time[-1])
    times = []
    for values in waveforms.drives.values():
        span, span_values = window(waveforms.time, values, ramp_end, end)
        crossing = first_time(span, span_values, level, below=True)
        if crossing is not None:
            times.append(crossing)
    return min(times) if times else None


def rail_start(waveforms, start):
    """Time at which the rail first rises through the start level."""
    if waveforms.rail[0] >= start:
        raise RampError(
            f"{waveforms.path}: the rail is already at {waveforms.rail[0]:.6g} V at the first "
            f"point, not below the start level {start:g} V")
    crossing = first_time(waveforms.time, waveforms.rail, start)
    if crossing is None:
        raise RampError(
            f"{waveforms.path}: the rail never reaches {start:g} V "
            f"(highest {waveforms.rail.max():.6g} V)")
    return crossing


# measurement

def measure(path, ramp_end, rail="v(iovdd)", current="i(vrail)", prefix="gs_",
            start=2.0, level=0.7, trigger=10e-3):
    """The three figures of the ramp bench from a rawfile; trigger in amperes."""
    waveforms = read_waveforms(path, rail, current, prefix)
    time = waveforms.time
    if not time[0] <= ramp_end <= time[-1]:
        raise RampError(
            f"ramp end {ramp_end:g} s is outside the waveform "
            f"({time[0]:g} s to {time[-1]:g} s)")
    window_start = rail_start(waveforms, start)
    if ramp_end <= window_start:
        raise RampError(
            f"ramp end {ramp_end:g} s is not after the rail reaches {start:g} V "
            f"at {window_start:g} s")

    gate_min_v, gate_vector, gate_time = gate_minimum(waveforms, window_start, ramp_end)

    fall = fall_time(waveforms, ramp_end, level)
    bounded = fall is None
    on_ns = ((time[-1] if bounded else fall) - ramp_end) * 1e9

    result = Result(gate_min_v, gate_vector, gate_time, float(on_ns), bounded,
                    float(time[-1]), peak_drawn=float(waveforms.drawn.max()))
    triggered = first_time(time, waveforms.drawn, trigger)
    if triggered is not None:
        result.trigger_v = float(np.interp(triggered, time, waveforms.rail))
    return result


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m iris.measure.ramp",
        description="Least gate drive, on time and trigger voltage of the rail clamp under a ramp.")
    parser.add_argument("--raw", required=True, help="rawfile of the ramp bench, binary or ASCII")
    parser.add_argument("--rail", default="v(iovdd)", help="rail voltage vector (default v(iovdd))")
    parser.add_argument("--current", default="i(vrail)",
                        help="current of the rail's voltage source (default i(vrail))")
    parser.add_argument("--prefix", default="gs_", help="name prefix of the drive vectors (default gs_)")
    parser.add_argument("--start", type=finite_number, default=2.0, metavar="VOLTS",
                        help="rail level that opens the window (default 2.0)")
    parser.add_argument("--ramp-end", type=finite_number, required=True, metavar="SECONDS",
                        help="end of the ramp, which closes the window")
    parser.add_argument("--level", type=finite_number, default=0.7, metavar="VOLTS",
                        help="drive level for on_ns (default 0.7)")
    parser.add_argument("--trigger-ma", type=finite_number, default=10.0, metavar="MA",
                        help="current drawn that marks the trigger (default 10)")
    args = parser.parse_args(argv)

    if args.trigger_ma <= 0:
        parser.error("--trigger-ma must be above zero")
    if not args.prefix:
        parser.error("--prefix must not be empty")

    try:
        result = measure(args.raw, args.ramp_end, args.rail, args.current, args.prefix,
                         args.start, args.level, args.trigger_ma * 1e-3)
    except RampError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"gate_min_v = {result.gate_min_v:.6f}")
    print(f"on_ns = {result.on_ns:.6f}")
    if result.trigger_v is not None:
        print(f"trigger_v = {result.trigger_v:.6f}")

    print(f"note: gate_min_v from {result.gate_vector} at {result.gate_time * 1e9:.4f} ns",
          file=sys.stderr)
    if result.on_bounded:
        print(f"note: the least drive stays at or above {args.level:g} V up to the end of the "
              f"waveform at {result.waveform_end * 1e9:.4f} ns, so on_ns is a lower bound",
              file=sys.stderr)
    if result.trigger_v is None:
        print(f"note: the current drawn from the rail never reaches {args.trigger_ma:g} mA "
              f"(peak {result.peak_drawn * 1e3:.4f} mA), so no trigger_v is given",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
