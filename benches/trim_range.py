"""Peaking time at the ends of the shaping-time code, through the CSA with the detector model."""
from wstrip import session

# the slowest code peaks late, so TP stays high long enough to follow it past its peak
PULSE_WIDTH = 30e-6


def run():
    settings = session.corner()
    sim = session.Session(session.trim_channel(settings["vdd"], PULSE_WIDTH), settings)
    sim.load()
    session.figure("tpeak_short", sim.peaking_time(31) * 1e6)
    stop = session.TEST_PULSE_TIME + PULSE_WIDTH - 0.5e-6
    session.figure("tpeak_long", sim.peaking_time(0, stop) * 1e6)


if __name__ == "__main__":
    session.main(run)
