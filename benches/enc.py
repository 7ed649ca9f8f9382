"""ENC of the CSA and shaper after trim: .noise at the shaper output over the peak per electron.

Beside the total, the ENC share of each group of devices is printed from the integrated noise
of every device (ngspice's noise contributions), so that the budget can be read per group.
"""
import math

import numpy as np

from wstrip import bench, measure, noise, session
from wstrip.ngspice import SimulationError

BOLTZMANN = 1.380649e-23
EVENT = 2e-6


def shares(sim, plot, settings):
    """Squared output noise of each budget group from the integrated plot."""
    names = {name for name in sim.ng.names(plot) if name.startswith(noise.PREFIX)}
    contributions = {name: float(sim.ng.vector(f"{plot}.{name}")[0]) for name in names}
    total = float(sim.ng.vector(f"{plot}.onoise_total")[0])
    with open(settings["netlist"]) as netlist:
        extracted = noise.extracted_groups(netlist.read())
    return noise.budget(contributions, total, extracted), total


def run():
    code, tpeak, _ = session.trimmed_code()
    settings = session.corner()
    kelvin = settings["temp"] + 273.15
    shot = 2 * BOLTZMANN * kelvin / (measure.ELECTRON * bench.LEAKAGE)
    channel = bench.Channel(vdd=settings["vdd"], code=code, noise_resistor=shot,
                            cycles=[bench.Cycle(EVENT, 1.0, read=False)])
    sim = session.Session(channel, settings)
    sim.load()

    time = sim.tran(5e-9, EVENT + 6e-6, 20e-9)
    shout = sim.ng.vector("v(xdut.shout)")
    base = measure.baseline(time, shout, EVENT - 0.5e-6, EVENT)
    _, height = measure.peak(time, shout, EVENT, base=base)
    per_electron = height / measure.MIP_ELECTRONS

    # squared densities, and one contribution a device in the integrated plot
    sim.ng.command("set sqrnoise")
    sim.analysis("noise v(xdut.shout) icharge0 dec 20 100 100meg 1")
    integrated = sim.ng.plot()
    spectrum = f"noise{int(integrated.removeprefix('noise')) - 1}"
    frequency = sim.ng.vector(f"{spectrum}.frequency")
    density = np.sqrt(np.abs(sim.ng.vector(f"{spectrum}.onoise_spectrum")))
    rms = measure.rms_noise(frequency, density)
    power, total = shares(sim, integrated, settings)
    if abs(math.sqrt(total) / rms - 1) > noise.AGREEMENT:
        raise SimulationError(f"ngspice integrates {math.sqrt(total):g} V rms, the spectrum {rms:g} V rms")

    session.figure("code", code)
    session.figure("peak_uv_per_electron", per_electron * 1e6)
    session.figure("noise_uv", rms * 1e6)
    session.figure("enc", measure.enc(frequency, density, per_electron))
    for name in noise.GROUPS:
        session.figure(f"enc_{name}", math.sqrt(power[name]) / per_electron)


if __name__ == "__main__":
    session.main(run)
