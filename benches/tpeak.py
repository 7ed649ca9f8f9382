"""Trimmed peaking time through the whole CSA and shaper, and its spread with test charge and sign."""
from wstrip import bench, session, trim

CHARGE_CODES = (2, 10, 26)
# TP stays high until the rising pulse's tail is under 0.1 % of its peak, so the falling
# pulse starts from a flat baseline
PULSE_WIDTH = 15e-6


class ChargeSession(session.Session):
    """Session whose test charge code is kept across a restart of the circuit."""
    charge_code = None

    def set_charge_code(self, charge_code):
        self.charge_code = charge_code
        for line in bench.code_commands(charge_code, self.corner["vdd"], "tpc"):
            self.ng.command(line)

    def _restart(self):
        super()._restart()
        if self.charge_code is not None:
            self.set_charge_code(self.charge_code)


def both_edges(sim, charge_code):
    """Peaking times after the rising and the falling TP edge at one test charge code."""
    sim.set_charge_code(charge_code)
    rise = session.TEST_PULSE_TIME
    fall = rise + PULSE_WIDTH
    time = sim.tran(5e-9, fall + 5.5e-6, 20e-9)
    shout = sim.ng.vector("v(xdut.shout)")

    before = time < fall
    rising = session.pulse_peak(time[before], shout[before], rise)
    falling = session.pulse_peak(time, shout, fall, polarity=-1)
    return rising, falling


def run():
    settings = session.corner()
    sim = ChargeSession(session.trim_channel(settings["vdd"], PULSE_WIDTH), settings)
    sim.load()
    code, tpeak, seen = sim.trim()
    session.figure("code", code)
    session.figure("tpeak", tpeak * 1e6)
    # the search has measured both neighbours of the chosen code, except at an end
    if code - 1 in seen:
        session.figure("step_down", (seen[code - 1] / tpeak - 1) * 100)
    if code + 1 in seen:
        session.figure("step_up", (1 - seen[code + 1] / tpeak) * 100)

    sim.set_code(code)
    times = {}
    for charge_code in CHARGE_CODES:
        times[charge_code, "rising"], times[charge_code, "falling"] = both_edges(sim, charge_code)
    for (charge_code, edge), value in times.items():
        session.figure(f"tpeak_tpc{charge_code}_{edge}", value * 1e6)
    reference = times[session.TRIM_CHARGE_CODE, "rising"]
    session.figure("tpeak_amplitude", trim.worst_deviation(times.values(), reference))


if __name__ == "__main__":
    session.main(run)
