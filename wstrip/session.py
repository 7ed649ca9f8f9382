"""A command bench's simulator: the corner's models, the listed cells and the channel."""
import os
import sys
from pathlib import Path

from . import bench, measure, trim
from .ngspice import Ngspice, SimulationError, spiceinit_lines

ROOT = Path(__file__).resolve().parents[1]
# itl1=1000: up to 1000 Newton iterations at each gmin step. With the default 100, Newton,
# gmin and source stepping all failed at ss_cold on the extracted blocks, and each operating
# point took a 3 ms transient; with 1000 and the merged fingers the dynamic gmin stepping
# converges there at most codes, to the state that the transient reached (two of each trim's
# analyses at ss_cold still need the transient, and at ff_cold every analysis does)
OPTIONS = ".option method=gear reltol=1e-4 maxord=2 itl1=1000"
TRIM_TARGET = 1.5e-6
TEST_PULSE_TIME = 2e-6
TEST_PULSE_WIDTH = 10e-6
TRIM_STOP = TEST_PULSE_TIME + 5.5e-6
TRIM_CHARGE_CODE = 10
# HOLD rises 1.5 us after the cycle starts, and the slot is read at 3.73 us
BASELINE_CYCLE = 2e-6
# Operating point: ngspice's own Newton, then gmin and source stepping, which counts only if
# ngspice did not fall back to its transient. Every node of the channel has a DC path. The
# plain Newton goes first, because with the holder's capacitor drawn as four units stepping
# alone failed at codes 20 and 24 at tt. Where Newton and stepping fail, the operating point
# is the end of a transient of 3 ms, three times the start-up limit, or else of 10 ms, and the
# bench's log names each analysis that needed one. The 3 ms way goes first to keep such runs
# short (at ss_cold on the extracted blocks, before itl1 was raised). A way that ramped
# the supplies over 1 ms left the trim's test pulse without a peak in its window there.
# A failed way leaves ngspice's state behind, from which every later way failed at its first
# time point (a Cz slip at tt, code 18 after 17), so the circuit is reset, its parameters kept
# and the code set again, before the next way.
# Once Newton and stepping have failed at two analyses in a row, the process tries them last:
# at ff_cold on the extracted blocks with merged fingers they failed at every analysis, and each
# failure took 30 to 40 s before the 3 ms way, which took about 20 s.
PLAIN_OPERATING_POINT = "optran 0 1 1 100n 10u 0"
OPERATING_POINTS = (PLAIN_OPERATING_POINT, "optran 0 0 0 2u 3m 0", "optran 1 1 1 5u 10m 0",
                    "optran 0 0 0 5u 10m 0", "optran 0 0 0 2u 10m 0")
PLAIN_FAILURES_BEFORE_LAST = 2
_plain_failures = 0


def corner():
    """Corner settings that signoff puts in the environment."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
        }
    except KeyError as missing:
        raise SimulationError(f"not run by signoff: {missing} is not set") from None


class Session:
    def __init__(self, channel, corner_settings=None):
        self.corner = corner_settings or corner()
        self.channel = channel
        self.code = None
        self.ng = Ngspice()
        for line in spiceinit_lines():
            self.ng.command(line, check=False)

    def load(self, extra=()):
        deck = [
            f"* {self.corner['name']}",
            f".include {self.corner['header']}",
            f".include {self.corner['netlist']}",
            f".include {ROOT / 'blocks' / 'channel.spice'}",
            OPTIONS,
        ]
        deck += self.channel.lines() + list(extra) + [".end"]
        self.ng.load(deck)

    def analysis(self, text):
        """Runs an analysis; its operating point must be found (see OPERATING_POINTS)."""
        global _plain_failures
        failures = []
        ways = OPERATING_POINTS
        # a transient with uic takes no operating point
        if _plain_failures >= PLAIN_FAILURES_BEFORE_LAST and not text.endswith(" uic"):
            ways = OPERATING_POINTS[1:] + OPERATING_POINTS[:1]
        for way in ways:
            self.ng.command(way)
            try:
                lines = self.ng.command(text)
            except SimulationError as failure:
                if "operating point" not in str(failure).lower():
                    raise
                failures.append(f"{way}: {failure}")
                self._restart()
                continue
            transient = any("transient op started" in line.lower() for line in lines)
            if transient and way == PLAIN_OPERATING_POINT:
                _plain_failures += 1
                if _plain_failures == PLAIN_FAILURES_BEFORE_LAST:
                    print(f"Newton and stepping failed at {_plain_failures} analyses in a row, "
                          "and are tried last from now on", flush=True)
                failures.append(f"{way}: stepping failed and ngspice fell back to a transient")
                self._restart()
                continue
            if transient and not any(
                    "transient op finished successfully" in line.lower() for line in lines):
                failures.append(f"{way}: the transient operating point did not finish")
                self._restart()
                continue
            if way == PLAIN_OPERATING_POINT:
                _plain_failures = 0
            else:
                print(f"operating point of '{text}' by '{way}', after {len(failures)} other ways",
                      flush=True)
            return lines
        raise SimulationError(f"{text}: no operating point; " + " | ".join(failures))

    def _restart(self):
        self.ng.command("reset", check=False)
        if self.code is not None:
            self.set_code(self.code)

    def tran(self, step, stop, maximum=None, uic=False):
        """Transient to stop; with uic it starts discharged and takes no operating point."""
        self.analysis(f"tran {step:g} {stop:g}" + (f" 0 {maximum:g}" if maximum else "")
                      + (" uic" if uic else ""))
        time = self.ng.vector("time")
        if time[-1] < stop * (1 - 1e-9):
            raise SimulationError(f"transient stopped at {time[-1]:g} s of {stop:g} s")
        return time

    def set_code(self, code):
        self.code = code
        for line in bench.code_commands(code, self.corner["vdd"]):
            self.ng.command(line)

    def peaking_time(self, code, stop=TRIM_STOP):
        """Peaking time of the shaper output after a rising test pulse, at this code."""
        self.set_code(code)
        time = self.tran(5e-9, stop, 20e-9)
        return pulse_peak(time, self.ng.vector("v(xdut.shout)"), TEST_PULSE_TIME)

    def trim(self):
        """Production trim: test pulses through the injector, code nearest 1.5 us."""
        return trim.search(self.peaking_time, TRIM_TARGET)


def pulse_peak(time, shout, edge, polarity=1):
    """Peak time of the shaper output after a TP edge, above its mean over the 0.5 us before."""
    base = measure.baseline(time, shout, edge - 0.5e-6, edge)
    return measure.peak(time, shout, edge, polarity=polarity, base=base)[0]


def trim_channel(vdd, width=TEST_PULSE_WIDTH):
    """Channel set up for the trim: injector on, one test pulse."""
    return bench.Channel(vdd=vdd, tpen=True, tpc=TRIM_CHARGE_CODE,
                         test_pulses=[(TEST_PULSE_TIME, width)])


def trimmed_code():
    """Runs the trim search in this process and returns the code and its peaking time."""
    settings = corner()
    session = Session(trim_channel(settings["vdd"]), settings)
    session.load()
    code, tpeak, seen = session.trim()
    return code, tpeak, seen


def held_baseline(settings, leakage=bench.LEAKAGE, code=16):
    """OUT less VREF in mV, 30 ns into the read slot of a cycle with no event, code untrimmed."""
    channel = bench.Channel(vdd=settings["vdd"], code=code, leakage=leakage,
                            cycles=[bench.Cycle(BASELINE_CYCLE, 0.0)])
    sim = Session(channel, settings)
    sim.load()
    read = channel.cycles[0].read_time
    time = sim.tran(10e-9, read + 50e-9, 20e-9)
    out = measure.sample(time, sim.ng.vector("v(out)"), read)
    reference = measure.sample(time, sim.ng.vector("v(vref)"), read)
    return (out - reference) * 1e3


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main(body):
    """Runs a command bench and exits non-zero when a simulation or a measurement fails."""
    try:
        body()
    except (SimulationError, measure.MeasurementError, trim.TrimError) as failure:
        print(f"bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
