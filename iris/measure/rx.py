"""Sensitivity, delay and supply current of iris_rx on the rx bench, and its device count.

The bench drives two receivers with one differential PRBS7 source at 2 Gb/s, one straight and one
through 200 ohm a leg, at 200 mV and then at every amplitude of the list from 100 mV down, and
writes one rawfile a run. In each run we time each receiver by the mean delay from the input's
zero crossings to its output's vdd/2 crossings, and read the output at the input's bit centres
shifted by that delay. Going down the list, the sensitivity is the last amplitude before the first
one with a bit error, so an amplitude that passes again below a failing one does not count.
"""

import argparse
import sys
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from iris.kit import ROOT, KitError, corner, corner_header, kit_root
from iris.measure import tx
from iris.measure.tx import BITS, RATE, START, TxError, Window, crossings, device_count, integral
from iris.spice import NgspiceError, RawfileError, bench_deck, read_vectors, run_ngspice

DECK = ROOT / "benches/rx.sp"

# peak differential input in mV: the timing run, then the sensitivity list from the top
TIMING_MV = 200
AMPLITUDES_MV = (100, 70, 50, 35, 25, 18)
AMPLITUDE_TOLERANCE_MV = 0.5
COMMON_MODE_BELOW_VDD = 0.1
COMMON_MODE_TOLERANCE = 1e-3

# output vector and its name in figures and notes
RECEIVERS = (("y", "Y"), ("ys", "Y behind 200 ohm"))

SUPPLY = ("v(vdd)", "i(vvdd)")
REFERENCE = "i(vref)"


class RxError(Exception):
    """The measurement cannot be made from the given files."""


def rawfile_name(amplitude_mv):
    return f"rx_{amplitude_mv}.raw"


# reading

def wanted_vectors():
    return ["v(inp)", "v(inn)"] + [f"v({node})" for node, _ in RECEIVERS] + [*SUPPLY, REFERENCE]


def read_waveforms(path):
    """Time and every vector that the measurement needs, by their bench names."""
    try:
        return read_vectors(path, wanted_vectors())
    except RawfileError as error:
        raise RxError(str(error)) from None


# one run

@dataclass
class Output:
    name: str
    level: float
    delays: list
    edges: int
    delay: float = None
    errors_one: int = 0
    errors_zero: int = 0

    @property
    def errors(self):
        return self.errors_one + self.errors_zero

    def mean_delay(self, rising):
        chosen = [delay for delay, up in self.delays if up == rising]
        return float(np.mean(chosen)) if chosen else None


@dataclass
class Run:
    path: Path
    amplitude_mv: int
    common_mode: float
    edges: int
    outputs: dict
    idd: float
    ib: float


def amplitude_on_list(path, time, difference, window):
    """The list amplitude that the differential input swings by, in mV."""
    inside = (time >= window.start - window.period / 2) & (time <= window.end)
    peak, trough = difference[inside].max(), difference[inside].min()
    amplitude = (peak - trough) / 2 * 1e3
    centre = (peak + trough) / 2 * 1e3
    if abs(centre) > AMPLITUDE_TOLERANCE_MV:
        raise RxError(f"{path}: the differential input is centred on {centre:.3f} mV, not 0")
    listed = (TIMING_MV, *AMPLITUDES_MV)
    nearest = min(listed, key=lambda value: abs(value - amplitude))
    if abs(nearest - amplitude) > AMPLITUDE_TOLERANCE_MV:
        raise RxError(f"{path}: the input swings by {amplitude:.3f} mV peak differential, which is "
                      f"not one of {', '.join(map(str, listed))} mV")
    return nearest


def input_bits(path, time, difference, window):
    """Bits of the differential input at their centres, with the lead-in's last bit first, and its zero crossings."""
    return tx.input_bits(time, difference, window, level=0.0, name=f"{path}: the differential input",
                         crossing="crosses zero", error=RxError)


def read_output(path, name, time, values, level, edges, bits, window):
    """Delay, edge by edge, and bit errors of one receiver's output."""
    # The input's next edge in the same direction is two bits away at the least, so a crossing
    # within two bits of an edge can only answer that edge. An edge with none is left out of the
    # delay, and its bits show up as errors.
    passes = {rising: crossings(time, values, level, rising) for rising in (True, False)}
    delays = []
    for edge in edges:
        ahead = passes[edge.rising][passes[edge.rising] > edge.time]
        if ahead.size and ahead[0] < edge.time + 2 * window.period:
            delays.append((float(ahead[0] - edge.time), edge.rising))
    output = Output(name, level, delays, len(edges))
    if delays:
        output.delay = float(np.mean([delay for delay, _ in delays]))

    centres = window.centres(shift=output.delay or 0.0)
    if centres[-1] > time[-1]:
        raise RxError(f"{path}: the waveform ends at {time[-1] * 1e9:.4f} ns, before {name}'s last bit "
                      f"centre at {centres[-1] * 1e9:.4f} ns")
    read = np.interp(centres, time, values) > level
    output.errors_one = int(np.count_nonzero(bits & ~read))
    output.errors_zero = int(np.count_nonzero(~bits & read))
    return output


def measure_run(path, window):
    """Amplitude, timing, bit errors and currents of one run of the bench."""
    path = Path(path)
    time, vectors = read_waveforms(path)
    difference = vectors["v(inp)"] - vectors["v(inn)"]
    amplitude = amplitude_on_list(path, time, difference, window)
    bits, edges = input_bits(path, time, difference, window)

    vdd = integral(time, vectors["v(vdd)"], window.start, window.end) / (window.end - window.start)
    common = integral(time, (vectors["v(inp)"] + vectors["v(inn)"]) / 2, window.start, window.end)
    common /= window.end - window.start
    if abs(common - (vdd - COMMON_MODE_BELOW_VDD)) > COMMON_MODE_TOLERANCE:
        raise RxError(f"{path}: the input's common mode is {common:.4f} V, not vdd - "
                      f"{COMMON_MODE_BELOW_VDD:g} V ({vdd - COMMON_MODE_BELOW_VDD:.4f} V)")

    outputs = {node: read_output(path, name, time, vectors[f"v({node})"], vdd / 2, edges, bits, window)
               for node, name in RECEIVERS}
    duration = window.end - window.start
    idd = -integral(time, vectors[SUPPLY[1]], window.start, window.end) / duration
    ib = -integral(time, vectors[REFERENCE], window.start, window.end) / duration
    return Run(path, amplitude, common, len(edges), outputs, idd, ib)


# the list

@dataclass
class Sensitivity:
    name: str
    least_mv: int
    failing: Output = None
    failing_mv: int = None
    passing_below: list = field(default_factory=list)


@dataclass
class Result:
    sens: dict
    timing: Run
    runs: dict


def sensitivity(node, name, runs):
    """The last list amplitude, from the top, before the first with a bit error."""
    least = failing = failing_mv = None
    for amplitude in AMPLITUDES_MV:
        output = runs[amplitude].outputs[node]
        if output.errors:
            failing, failing_mv = output, amplitude
            break
        least = amplitude
    if least is None:
        raise RxError(f"{name} reads {failing.errors_one} of its 1 bits as 0 and {failing.errors_zero} "
                      f"of its 0 bits as 1 at {AMPLITUDES_MV[0]} mV, the largest amplitude of the list")
    below = []
    if failing_mv is not None:
        below = [amplitude for amplitude in AMPLITUDES_MV if amplitude < failing_mv
                 and not runs[amplitude].outputs[node].errors]
    return Sensitivity(name, least, failing, failing_mv, below)


def measure(paths, window=None):
    """Figures of the rx bench from its rawfiles, in any order."""
    window = window or Window(START, 1 / RATE, BITS)
    if not paths:
        raise RxError("no rawfile given")
    runs = {}
    for path in paths:
        run = measure_run(path, window)
        if run.amplitude_mv in runs:
            raise RxError(f"two runs at {run.amplitude_mv} mV: {runs[run.amplitude_mv].path} and {run.path}")
        runs[run.amplitude_mv] = run
    missing = [amplitude for amplitude in (TIMING_MV, *AMPLITUDES_MV) if amplitude not in runs]
    if missing:
        raise RxError(f"no run at {', '.join(map(str, missing))} mV")

    timing = runs[TIMING_MV]
    answered = len(timing.outputs["y"].delays)
    if answered != timing.edges:
        raise RxError(f"Y answers {answered} of the {timing.edges} input edges within two bits at "
                      f"{TIMING_MV} mV, so its delay is not measured")

    sens = {node: sensitivity(node, name, runs) for node, name in RECEIVERS}
    return Result(sens, timing, runs)


# plain runs

def run_bench(corner_name, folder, netlist):
    """Run the bench at one corner of the locked limits and return its rawfiles."""
    kit = kit_root()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    paths = [folder / rawfile_name(amplitude) for amplitude in (TIMING_MV, *AMPLITUDES_MV)]
    for path in paths:
        path.unlink(missing_ok=True)
    run_ngspice(bench_deck(DECK, folder, corner_header(kit, corner(corner_name)), netlist), kit)
    return paths


# command line

def picoseconds(seconds):
    return "none" if seconds is None else f"{seconds * 1e12:.1f} ps"


def report(result, devices, parasitics):
    output = result.timing.outputs["y"]
    print(f"sens_mv = {result.sens['y'].least_mv}")
    print(f"sens_200_mv = {result.sens['ys'].least_mv}")
    print(f"delay_ps = {output.delay * 1e12:.6f}")
    print(f"delay_rise_ps = {output.mean_delay(True) * 1e12:.6f}")
    print(f"delay_fall_ps = {output.mean_delay(False) * 1e12:.6f}")
    print(f"idd_ua = {result.timing.idd * 1e6:.6f}")
    print(f"ib_ua = {result.timing.ib * 1e6:.6f}")
    print(f"devices = {devices}")

    notes = [f"delay_ps, idd_ua and ib_ua at {TIMING_MV} mV over {result.timing.edges} input edges, "
             f"at a common mode of {result.timing.common_mode:.4f} V"]
    for amplitude in (TIMING_MV, *AMPLITUDES_MV):
        for node, name in RECEIVERS:
            output = result.runs[amplitude].outputs[node]
            notes.append(f"{amplitude} mV, {name}: delay {picoseconds(output.delay)} over "
                         f"{len(output.delays)} of {output.edges} edges, {output.errors_one} of its 1 bits "
                         f"read as 0 and {output.errors_zero} of its 0 bits read as 1")
    for sens in result.sens.values():
        if sens.failing is None:
            notes.append(f"{sens.name} has no bit error down to {AMPLITUDES_MV[-1]} mV")
        else:
            notes.append(f"{sens.name} has its first bit error at {sens.failing_mv} mV, so it resolves "
                         f"{sens.least_mv} mV")
        if sens.passing_below:
            notes.append(f"{sens.name} is error-free again at {', '.join(map(str, sens.passing_below))} mV, "
                         f"below its first bit error, which does not count")
    notes.append(f"{parasitics} plain R, C and L elements besides the devices")
    for note in notes:
        print(f"note: {note}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m iris.measure.rx",
        description="Sensitivity, delay and supply current of iris_rx from the rx bench.")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--raw", type=Path, nargs="+", metavar="RAW",
                      help="rawfiles of the rx bench, one a run, binary or ASCII, in any order")
    mode.add_argument("--corner", choices=("tt", "ss"),
                      help="run the bench with plain ngspice at this corner first (needs --out)")
    parser.add_argument("--out", type=Path, help="folder for the deck, log and rawfiles of --corner")
    parser.add_argument("--netlist", type=Path, required=True, help="netlist that holds the cell")
    parser.add_argument("--cell", default="iris_rx", help="cell name (default iris_rx)")
    tx.add_window_arguments(parser)
    args = parser.parse_args(argv)

    if args.corner and args.out is None:
        parser.error("--corner needs --out")
    window = tx.window_from(parser, args)
    begun = clock.monotonic()
    try:
        devices, parasitics = device_count(args.netlist, args.cell)
        paths = run_bench(args.corner, args.out, args.netlist) if args.corner else args.raw
        result = measure(paths, window)
    except (RxError, TxError, KitError, NgspiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    report(result, devices, parasitics)
    if args.corner:
        print(f"note: {args.corner}, {clock.monotonic() - begun:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
