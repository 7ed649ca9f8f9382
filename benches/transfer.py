"""Held output against charge from -13 to +13 MIPs after trim: gain and nonlinearity."""
import numpy as np

from wstrip import bench, measure, session

CHARGES = np.linspace(-13, 13, 9)
EVENT = 2e-6


def run():
    code, tpeak, _ = session.trimmed_code()
    settings = session.corner()
    channel = bench.Channel(vdd=settings["vdd"], code=code, cycles=[bench.Cycle(EVENT, 1.0)])
    sim = session.Session(channel, settings)
    sim.load()
    cycle = channel.cycles[0]
    held = []
    for charge in CHARGES:
        sim.ng.command(f"alterparam qscale={charge:g}")
        sim.ng.command("reset")
        time = sim.tran(5e-9, cycle.t0 + bench.RD_FALL, 10e-9)
        out = sim.ng.vector("v(out)")
        held.append(measure.sample(time, out, cycle.read_time))
    held = np.asarray(held) * 1e3
    gain, offset, worst = measure.line_fit(CHARGES, held, 13)
    session.figure("code", code)
    session.figure("gain", gain)
    session.figure("nonlinearity", worst)
    positive = measure.line_fit(CHARGES[CHARGES >= 0], held[CHARGES >= 0], 13)[0]
    negative = measure.line_fit(CHARGES[CHARGES <= 0], held[CHARGES <= 0], 13)[0]
    session.figure("slope_mismatch_pct", (positive - negative) / gain * 100)


if __name__ == "__main__":
    session.main(run)
