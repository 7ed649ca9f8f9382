"""Held baseline of the channel at 0.1, 1 and 10 nA of detector leakage, code 16, no event.

Prints OUT less VREF 30 ns into the read slot for each leakage (baseline_0p1na, baseline_1na,
baseline_10na, in mV).
"""
from dataclasses import dataclass

from wstrip import bench, measure, session

HOLD_AT = 2e-6
LEAKAGES = {"baseline_0p1na": 0.1e-9, "baseline_1na": 1e-9, "baseline_10na": 10e-9}


@dataclass
class LeakyChannel(bench.Channel):
    leakage: float = bench.LEAKAGE

    def lines(self):
        return [f"ileakage 0 in dc {self.leakage:.6g}" if line.startswith("ileakage ") else line
                for line in super().lines()]


def held_baseline(settings, leakage):
    channel = LeakyChannel(vdd=settings["vdd"], code=16, cycles=[bench.Cycle(HOLD_AT, 0.0)],
                           leakage=leakage)
    sim = session.Session(channel, settings)
    sim.load()
    read = channel.cycles[0].read_time
    time = sim.tran(10e-9, read + 50e-9, 20e-9)
    out = measure.sample(time, sim.ng.vector("v(out)"), read)
    reference = measure.sample(time, sim.ng.vector("v(vref)"), read)
    return (out - reference) * 1e3


def run():
    settings = session.corner()
    for name, leakage in LEAKAGES.items():
        session.figure(name, held_baseline(settings, leakage))


if __name__ == "__main__":
    session.main(run)
