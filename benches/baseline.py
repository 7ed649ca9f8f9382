"""Held baseline of the channel at code 16 with no event: OUT less VREF, 30 ns into the read slot.

A command bench rather than a deck, so that a mismatch sample whose operating point fails
one way is run again another way (wstrip.session.OPERATING_POINTS).
"""
from wstrip import session


def run():
    session.figure("baseline", session.held_baseline(session.corner()))


if __name__ == "__main__":
    session.main(run)
