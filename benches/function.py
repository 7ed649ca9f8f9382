"""Whole channel from a 10 us supply ramp: start-up, trim, then events of +5 and -5 MIPs read in their slots."""
from wstrip import bench, measure, session

RAMP = 10e-6
WAITS = (800e-6, 950e-6)
SPACING = 20e-6
DRIFT_LIMIT = 100.0  # 0.1 mV/us
DRIFT_WINDOW = 2e-6
# the held baseline counts as started once SHOUT drifts by less than 0.01 mV/us over 20 us;
# with the holder's loop time constant of 214 us or more that leaves it within a few mV
BASELINE_DRIFT_LIMIT = 10.0
BASELINE_WINDOW = 20e-6


def cycle_run(settings, code, wait):
    first = RAMP + wait
    channel = bench.Channel(vdd=settings["vdd"], code=code, ramp=RAMP,
                            cycles=[bench.Cycle(first, 5.0), bench.Cycle(first + SPACING, -5.0)])
    sim = session.Session(channel, settings)
    sim.load()
    # the ramp starts from a discharged channel, so the run takes no operating point; at 0 V
    # stepping failed at ss_cold and ff_cold
    time = sim.tran(10e-9, channel.cycles[-1].t0 + bench.RD_FALL, 50e-9, uic=True)
    return (channel, time, sim.ng.vector("v(xdut.csaout)"), sim.ng.vector("v(xdut.shout)"),
            sim.ng.vector("v(out)"))


def run():
    code, tpeak, _ = session.trimmed_code()
    settings = session.corner()
    for wait in WAITS:
        channel, time, csa, shout, out = cycle_run(settings, code, wait)
        quiet = time < channel.cycles[0].t0 - 1e-6
        try:
            amplifier = measure.startup_time(time[quiet], csa[quiet], RAMP, DRIFT_LIMIT, DRIFT_WINDOW)
            baseline = measure.startup_time(time[quiet], shout[quiet], RAMP, BASELINE_DRIFT_LIMIT,
                                            BASELINE_WINDOW)
            startup = max(amplifier, baseline)
            break
        except measure.MeasurementError:
            # still settling at the event: place the event later and run again
            if wait == WAITS[-1]:
                raise
    positive, negative = channel.cycles
    high = measure.sample(time, out, positive.read_time)
    low = measure.sample(time, out, negative.read_time)
    session.figure("code", code)
    session.figure("startup", startup * 1e6)
    session.figure("startup_csa_us", amplifier * 1e6)
    session.figure("startup_baseline_us", baseline * 1e6)
    session.figure("first_event_us", positive.t0 * 1e6)
    session.figure("read_gain", (high - low) * 1e3 / (positive.charge_mips - negative.charge_mips))


if __name__ == "__main__":
    session.main(run)
