"""Peaking time at the ends of the shaping-time code, through the CSA with the detector model."""
from wstrip import bench, session

# the slowest code peaks late, so TP stays high long enough to follow it past its peak
PULSE_WIDTH = 30e-6


def run():
    settings = session.corner()
    channel = bench.Channel(vdd=settings["vdd"], tpen=True, tpc=session.TRIM_CHARGE_CODE,
                            test_pulses=[(session.TEST_PULSE_TIME, PULSE_WIDTH)])
    sim = session.Session(channel, settings)
    sim.load()
    session.figure("tpeak_short", sim.peaking_time(31) * 1e6)
    stop = session.TEST_PULSE_TIME + PULSE_WIDTH - 0.5e-6
    session.figure("tpeak_long", sim.peaking_time(0, stop) * 1e6)


if __name__ == "__main__":
    session.main(run)
