"""Trimmed peaking time through the whole CSA and shaper."""
from wstrip import session


def run():
    code, tpeak, seen = session.trimmed_code()
    session.figure("code", code)
    session.figure("tpeak", tpeak * 1e6)


if __name__ == "__main__":
    session.main(run)
