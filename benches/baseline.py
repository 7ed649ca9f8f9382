"""Held baseline of the channel at code 16 with no event: OUT less VREF, 30 ns into the read slot.

A command bench rather than a deck, so that a mismatch sample whose operating point fails
one way is run again another way (wstrip.session.OPERATING_POINTS).
"""
from wstrip import bench, session

HOLD_AT = 2e-6  # cycle start: HOLD rises 1.5 us later, the slot is read at 3.73 us


def run():
    settings = session.corner()
    channel = bench.Channel(vdd=settings["vdd"], code=16, cycles=[bench.Cycle(HOLD_AT, 0.0)])
    session.figure("baseline", session.held_baseline(channel, settings))


if __name__ == "__main__":
    session.main(run)
