"""Held baseline of the channel at code 16 with no event: OUT less VREF, 30 ns into the read slot.

A command bench rather than a deck, so that a mismatch sample whose operating point fails
one way is run again another way (wstrip.session.OPERATING_POINTS).
"""
from wstrip import bench, measure, session

HOLD_AT = 2e-6  # cycle start: HOLD rises 1.5 us later, the slot is read at 3.73 us


def run():
    settings = session.corner()
    channel = bench.Channel(vdd=settings["vdd"], code=16, cycles=[bench.Cycle(HOLD_AT, 0.0)])
    sim = session.Session(channel, settings)
    sim.load()
    read = channel.cycles[0].read_time
    time = sim.tran(10e-9, read + 50e-9, 20e-9)
    out = measure.sample(time, sim.ng.vector("v(out)"), read)
    reference = measure.sample(time, sim.ng.vector("v(vref)"), read)
    session.figure("baseline", (out - reference) * 1e3)


if __name__ == "__main__":
    session.main(run)
