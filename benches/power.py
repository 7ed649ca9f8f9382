"""Idle channel power with the buffer and the injector off, code trimmed at this corner."""
from wstrip import bench, measure, session


def run():
    code, tpeak, _ = session.trimmed_code()
    settings = session.corner()
    channel = bench.Channel(vdd=settings["vdd"], code=code)
    sim = session.Session(channel, settings)
    sim.load()
    # idle current from a transient, since a failed operating point would pass silently
    time = sim.tran(20e-9, 30e-6, 100e-9)
    current = -sim.ng.vector("i(vsupply)")
    average = measure.baseline(time, current, 10e-6, 30e-6)
    session.figure("code", code)
    session.figure("power", average * settings["vdd"] * 1e6)


if __name__ == "__main__":
    session.main(run)
