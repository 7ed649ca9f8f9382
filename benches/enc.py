"""ENC of the CSA and shaper after trim: .noise at the shaper output over the peak per electron."""
import numpy as np

from wstrip import bench, measure, session

BOLTZMANN = 1.380649e-23
EVENT = 2e-6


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

    sim.analysis("noise v(xdut.shout) icharge0 dec 20 100 100meg")
    # noise leaves the integrated plot current; the spectrum is the plot before it
    spectrum = f"noise{int(sim.ng.plot().removeprefix('noise')) - 1}"
    frequency = sim.ng.vector(f"{spectrum}.frequency")
    density = np.abs(sim.ng.vector(f"{spectrum}.onoise_spectrum"))
    session.figure("code", code)
    session.figure("peak_uv_per_electron", per_electron * 1e6)
    session.figure("noise_uv", measure.rms_noise(frequency, density) * 1e6)
    session.figure("enc", measure.enc(frequency, density, per_electron))


if __name__ == "__main__":
    session.main(run)
