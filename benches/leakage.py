"""Held baseline of the channel at 0.1, 1 and 10 nA of detector leakage, code 16, no event.

Prints OUT less VREF 30 ns into the read slot for each leakage (baseline_0p1na, baseline_1na,
baseline_10na, in mV).
"""
from wstrip import session

LEAKAGES = {"baseline_0p1na": 0.1e-9, "baseline_1na": 1e-9, "baseline_10na": 10e-9}


def run():
    settings = session.corner()
    for name, leakage in LEAKAGES.items():
        session.figure(name, session.held_baseline(settings, leakage))


if __name__ == "__main__":
    session.main(run)
