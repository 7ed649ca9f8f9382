"""Test-pulse charge at code 10: the injector's current into the CSA input, integrated over the strobe.

A command bench rather than a deck, so that a mismatch sample whose operating point fails
one way is run again another way (wstrip.session.OPERATING_POINTS).
"""
from wstrip import bench, measure, session

STROBE = 2e-6
CODE = 10


class InjectorBench:
    """Injector into the CSA through an ammeter, detector model on IN, shaper as the CSA's load."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.channel = bench.Channel(vdd=vdd, code=16, tpen=True, tpc=CODE,
                                     test_pulses=[(STROBE, 10e-6)])

    def lines(self):
        out = []
        for line in self.channel.lines():
            if line.startswith(("xdut ", "cbus ")):
                continue
            out.append(line)
        out += [
            "xinj tpc4 tpc3 tpc2 tpc1 tpc0 tp tpen ibinj inj vdd 0 injector",
            "vammeter inj in 0",
            "xcsa in csaout ipz vinr ibcsa vdd 0 csa",
            "xtcdac tc4 tc3 tc2 tc1 tc0 ibsh itc ifix vdd 0 tcdac",
            "xshaper ipz vinr vref itc ifix shout vdd 0 shaper",
        ]
        return out


def run():
    settings = session.corner()
    sim = session.Session(InjectorBench(settings["vdd"]), settings)
    sim.load()
    time = sim.tran(0.1e-9, STROBE + 0.3e-6, 5e-9)
    current = sim.ng.vector("vammeter#branch")
    # the ammeter carries no DC, so the injected charge is its current over the edge
    session.figure("charge", measure.charge(time, current, STROBE - 10e-9, STROBE + 0.3e-6) * 1e15)


if __name__ == "__main__":
    session.main(run)
