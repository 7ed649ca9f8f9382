"""A command bench's simulator: the corner's models, the listed cells and the channel."""
import os
import sys
from pathlib import Path

from . import bench, measure, trim
from .ngspice import Ngspice, SimulationError, spiceinit_lines

ROOT = Path(__file__).resolve().parents[1]
OPTIONS = ".option method=gear reltol=1e-4 maxord=2"
TRIM_TARGET = 1.5e-6
TEST_PULSE_TIME = 2e-6
TEST_PULSE_WIDTH = 10e-6
TRIM_STOP = TEST_PULSE_TIME + 5.5e-6
TRIM_CHARGE_CODE = 10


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

    def tran(self, step, stop, maximum=None):
        self.ng.command(f"tran {step:g} {stop:g}" + (f" 0 {maximum:g}" if maximum else ""))
        time = self.ng.vector("time")
        if time[-1] < stop * (1 - 1e-9):
            raise SimulationError(f"transient stopped at {time[-1]:g} s of {stop:g} s")
        return time

    def set_code(self, code):
        for line in bench.code_commands(code, self.corner["vdd"]):
            self.ng.command(line)

    def peaking_time(self, code):
        """Peaking time of the shaper output after a rising test pulse, at this code."""
        self.set_code(code)
        time = self.tran(5e-9, TRIM_STOP, 20e-9)
        shout = self.ng.vector("v(xdut.shout)")
        base = measure.baseline(time, shout, TEST_PULSE_TIME - 0.5e-6, TEST_PULSE_TIME)
        return measure.peak(time, shout, TEST_PULSE_TIME, base=base)[0]

    def trim(self):
        """Production trim: test pulses through the injector, code nearest 1.5 us."""
        return trim.search(self.peaking_time, TRIM_TARGET)


def trim_channel(vdd):
    """Channel set up for the trim: injector on, one test pulse."""
    return bench.Channel(vdd=vdd, tpen=True, tpc=TRIM_CHARGE_CODE,
                         test_pulses=[(TEST_PULSE_TIME, TEST_PULSE_WIDTH)])


def trimmed_code():
    """Runs the trim search in this process and returns the code and its peaking time."""
    settings = corner()
    session = Session(trim_channel(settings["vdd"]), settings)
    session.load()
    code, tpeak, seen = session.trim()
    return code, tpeak, seen


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main(body):
    """Runs a command bench and exits non-zero when a simulation or a measurement fails."""
    try:
        body()
    except (SimulationError, measure.MeasurementError, trim.TrimError) as failure:
        print(f"bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
