"""Capture logic in Icarus, checked against the model's own timer count of the same dout edges."""

import concurrent.futures
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import loop, timer  # noqa: E402

RTL = ROOT / "rtl" / "sdm_capture.sv"
BENCH = ROOT / "rtl" / "sdm_capture_tb.sv"
RESET_BENCH = ROOT / "rtl" / "sdm_capture_reset_tb.sv"
LOOP_DELAY = 15e-9
# a mismatch sample's swapped mirrors, so single periods alternate by about 2 pp
ALTERNATION = 0.02
# Five times that (10 pp at zero input) at +-200 mV, where the ratio over a pair and the mean of
# the odd and even ratios differ by 0.16 pp
LARGE_ALTERNATION = 0.1
# dout stuck after 40 periods for 30 us, about twice the capture's stall limit
STUCK_AFTER = 40
STUCK_TIME = 30e-6
PERIOD_PS = 15625
JOBS = 2
TIMEOUT = 300


class BenchError(Exception):
    pass


@dataclasses.dataclass
class Case:
    name: str
    vin: object
    t_stop: float
    pairs: int
    first_edge_ps: int = 0
    on_clock: str = ""
    alternation: float = ALTERNATION
    stuck: str = ""

    @property
    def stalls(self):
        return 1 if self.stuck else 0


def sine(t):
    return 0.1 * math.sin(2 * math.pi * 1e3 * t)


def cases():
    inputs = [(f"dc_{round(v * 1e3):+d}mV", v, 200e-6) for v in (-0.2, -0.15, 0.0, 0.15, 0.2)]
    inputs.append(("sine_100mV_1kHz", sine, 1e-3))
    found = []
    for name, vin, t_stop in inputs:
        for pairs in (1, 2, 8):
            found.append(Case(f"{name}_p{pairs}", vin, t_stop, pairs))
    for vin, pairs in ((0.2, 1), (0.2, 8), (-0.2, 2)):
        found.append(Case(f"dc_{round(vin * 1e3):+d}mV_alternating_p{pairs}", vin, 200e-6, pairs,
                          alternation=LARGE_ALTERNATION))
    for level, pairs in (("high", 1), ("high", 8), ("low", 2), ("low", 8)):
        found.append(Case(f"dc_+150mV_stuck_{level}_p{pairs}", 0.15, 200e-6, pairs, stuck=level))

    # clock phases spread over the period, away from the reset pulse
    for index, case in enumerate(found):
        case.first_edge_ps = 4 + (index * 5279) % (PERIOD_PS - 4)

    # one rise and one fall placed exactly on a clock edge, to exercise the 1 ps shift
    found.append(Case("dc_+0mV_p2_rise_on_clock", 0.0, 200e-6, 2, on_clock="rise"))
    found.append(Case("dc_+150mV_p1_fall_on_clock", 0.15, 200e-6, 1, on_clock="fall"))
    return found


def aligned_phase(edges, which):
    """A first clock edge that meets the fifth rise or fall to the picosecond."""
    times = edges.rises if which == "rise" else edges.falls
    if len(times) < 5:
        raise BenchError(f"too few {which}s to place one on a clock edge")
    phase = timer.to_ps(times[4]) % PERIOD_PS
    return phase if phase >= 4 else phase + PERIOD_PS


def stuck(edges, level):
    """The same edges with dout held high from rise STUCK_AFTER, or low from the fall after it."""
    rises, falls = edges.rises.copy(), edges.falls.copy()
    if len(falls) <= STUCK_AFTER + 1:
        raise BenchError(f"too few periods to stick dout after {STUCK_AFTER}")
    rises[STUCK_AFTER + 1:] += STUCK_TIME
    falls[STUCK_AFTER + (level == "low"):] += STUCK_TIME
    return loop.Edges(rises, falls)


def prepare(case, work):
    params = loop.Parameters.ideal(delay=LOOP_DELAY, alternation=case.alternation)
    edges = loop.dout_edges(params, case.vin, case.t_stop)
    if case.stuck:
        edges = stuck(edges, case.stuck)
    if case.on_clock:
        case.first_edge_ps = aligned_phase(edges, case.on_clock)
    first_edge = case.first_edge_ps * 1e-12
    results = timer.counts(edges.rises, edges.falls, case.pairs, first_edge=first_edge)
    if not results:
        raise BenchError(f"{case.name}: the model closes no window in {case.t_stop * 1e6:g} us")
    if case.stuck:
        before = timer.counts(edges.rises[:STUCK_AFTER + 1], edges.falls[:STUCK_AFTER + 1], case.pairs,
                              first_edge=first_edge)
        if len(results) <= len(before):
            raise BenchError(f"{case.name}: the model closes no window after dout restarts")
    edge_file = work / f"{case.name}.edges"
    expected_file = work / f"{case.name}.expected"
    timer.write_edges(edge_file, edges.rises, edges.falls, first_edge=first_edge)
    timer.write_counts(expected_file, results)
    return [f"+edges={edge_file}", f"+expected={expected_file}",
            f"+first_edge_ps={case.first_edge_ps}", f"+pairs={case.pairs}", f"+stalls={case.stalls}"]


def parse(text, names):
    """Each named figure from a testbench's output, which must hold exactly one line per name."""
    values = {}
    for line in text.splitlines():
        for name in names:
            if not line.startswith(name):
                continue
            match = re.fullmatch(rf"{name} = (\d+)", line.strip())
            if not match:
                raise BenchError(f"unparseable result line: {line!r}")
            if name in values:
                raise BenchError(f"{name} is printed twice")
            values[name] = int(match.group(1))
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no result line for {', '.join(missing)}")
    return values


def run(command, log):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(map(str, command))} ran over {TIMEOUT} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise BenchError(f"{Path(command[0]).name} failed ({done.returncode}), see {log}:\n" + "\n".join(tail))
    return done.stdout


def build(work):
    programs = {}
    for bench in (BENCH, RESET_BENCH):
        program = work / f"{bench.stem}.vvp"
        run(["iverilog", "-g2012", "-o", str(program), str(bench), str(RTL)], work / f"{bench.stem}.build.log")
        programs[bench] = program
    return programs


def simulate(program, arguments, log, names):
    try:
        return parse(run(["vvp", "-n", str(program)] + arguments, log), names)
    except BenchError as error:
        raise BenchError(f"{log.stem}: {error}") from None


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    programs = build(work)

    runs = [(case, prepare(case, work)) for case in cases()]

    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        reset = pool.submit(simulate, programs[RESET_BENCH], [], work / "reset.log",
                            ("unknown_outputs", "failures", "samples"))
        futures = [pool.submit(simulate, programs[BENCH], arguments, work / f"{case.name}.log",
                               ("failures", "windows"))
                   for case, arguments in runs]
        results = [future.result() for future in futures]
        reset_result = reset.result()

    for (case, _), result in zip(runs, results):
        if result["failures"]:
            print(f"{case.name}: {result['failures']} failures in {result['windows']} windows, "
                  f"see {work / (case.name + '.log')}", file=sys.stderr)
    if reset_result["failures"]:
        print(f"reset: {reset_result['failures']} failures, see {work / 'reset.log'}", file=sys.stderr)
    windows = sum(result["windows"] for result in results)
    if windows == 0:
        raise BenchError("no window was compared")
    if reset_result["samples"] == 0:
        raise BenchError("the reset testbench checked no sample")

    print(f"failures = {sum(result['failures'] for result in results) + reset_result['failures']}")
    print(f"unknown_outputs = {reset_result['unknown_outputs']}")
    print(f"cases = {len(runs)}")
    print(f"windows = {windows}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loop.ParameterError, timer.TimerError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
