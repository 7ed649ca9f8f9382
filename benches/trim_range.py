"""Peaking time at the ends of the shaping-time code, through the CSA with the detector model."""
from wstrip import session


def run():
    settings = session.corner()
    sim = session.Session(session.trim_channel(settings["vdd"]), settings)
    sim.load()
    session.figure("tpeak_short", sim.peaking_time(31) * 1e6)
    session.figure("tpeak_long", sim.peaking_time(0) * 1e6)


if __name__ == "__main__":
    session.main(run)
