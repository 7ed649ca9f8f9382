"""Testbench text around the channel: supply, bench references, clocks, detector and load."""
from dataclasses import dataclass, field

from .measure import MIP_CHARGE

PINS = ("IN OUT VREF IBCSA IBSH IBBUF IBINJ HOLD EN RD TP TPEN TPC4 TPC3 TPC2 TPC1 TPC0 "
        "TC4 TC3 TC2 TC1 TC0 VDD VSS").split()
BIAS_CURRENTS = {"ibcsa": 5e-6, "ibsh": 2e-6, "ibbuf": 2e-6, "ibinj": 2e-6}
EDGE = 1e-9
CHARGE_PULSE = 10e-9
DETECTOR_CAPACITANCE = 5e-12
LEAKAGE = 1e-9
BUS_CAPACITANCE = 1e-12

# readout cycle after the event
HOLD_RISE = 1.5e-6
EN_RISE = 1.6e-6
RD_RISE = 1.7e-6
READ_DELAY = 30e-9
RD_FALL = 1.8e-6
HOLD_FALL = 2.0e-6


def mips(charge_in_mips):
    return charge_in_mips * MIP_CHARGE


@dataclass
class Cycle:
    """One event and its readout: charge (in MIPs) at time t0, HOLD, EN and RD after it."""
    t0: float
    charge_mips: float = 0.0
    read: bool = True

    @property
    def read_time(self):
        return self.t0 + RD_RISE + READ_DELAY


@dataclass
class Channel:
    vdd: float
    code: int = 16
    tpc: int = 0
    tpen: bool = False
    cycles: list = field(default_factory=list)
    test_pulses: list = field(default_factory=list)
    ramp: float = 0.0
    noise_resistor: float = 0.0
    leakage: float = LEAKAGE

    def _digital(self, name, edges):
        """A clock from (time, level) pairs, 1 ns edges, through 100 ohm."""
        points = ["0", "0"]
        level = 0.0
        for time, high in sorted(edges):
            new = self.vdd if high else 0.0
            points += [f"{time:.12g}", f"{level:.6g}", f"{time + EDGE:.12g}", f"{new:.6g}"]
            level = new
        return [f"v{name} {name}_src 0 pwl({' '.join(points)})", f"r{name} {name}_src {name} 100"]

    def _static(self, name, high):
        return [f"v{name} {name}_src 0 dc {self.vdd if high else 0}", f"r{name} {name}_src {name} 100"]

    def lines(self):
        out = []
        if self.ramp > 0:
            out.append(f"vsupply vdd 0 pwl(0 0 {self.ramp:.6g} {self.vdd})")
        else:
            out.append(f"vsupply vdd 0 dc {self.vdd}")
        for name, current in BIAS_CURRENTS.items():
            out.append(f"i{name} vdd {name} dc {current:.6g}")
            out.append(f"r{name}_shunt vdd {name} 10meg")
        vref = f"pwl(0 0 {self.ramp:.6g} {self.vdd / 2})" if self.ramp > 0 else f"dc {self.vdd / 2}"
        out += [f"vvref vref_src 0 {vref}", "rvref vref_src vref 1k"]

        hold, enable, read, charge = [], [], [], []
        for cycle in self.cycles:
            hold += [(cycle.t0 + HOLD_RISE, 1), (cycle.t0 + HOLD_FALL, 0)]
            if cycle.read:
                enable += [(cycle.t0 + EN_RISE, 1), (cycle.t0 + RD_FALL, 0)]
                read += [(cycle.t0 + RD_RISE, 1), (cycle.t0 + RD_FALL, 0)]
            if cycle.charge_mips:
                charge.append(cycle)
        out += self._digital("hold", hold) + self._digital("en", enable) + self._digital("rd", read)
        tp = []
        for time, width in self.test_pulses:
            tp += [(time, 1), (time + width, 0)]
        out += self._digital("tp", tp)
        out += self._static("tpen", self.tpen)
        for bit in range(5):
            out += self._static(f"tpc{bit}", (self.tpc >> bit) & 1)
            out += self._static(f"tc{bit}", (self.code >> bit) & 1)

        # detector: 5 pF, 1 nA into IN, charge as 10 ns current pulses
        out.append(f"cdetector in 0 {DETECTOR_CAPACITANCE:.6g}")
        out.append(f"ileakage 0 in dc {self.leakage:.6g}")
        if self.noise_resistor:
            # leakage shot noise: 4kT/R equals 2qI; the resistor's far end follows IN, so it
            # carries no signal or DC and loads nothing, and only its noise current enters IN
            out.append(f"rshot in shot_far {self.noise_resistor:.6g}")
            out.append("eshot shot_far 0 in 0 1")
        for index, cycle in enumerate(charge):
            amplitude = mips(cycle.charge_mips) / CHARGE_PULSE
            out.append(f"icharge{index} 0 in ac 1 pulse(0 {{qscale*{amplitude:.6g}}} {cycle.t0:.12g} "
                       f"{EDGE:g} {EDGE:g} {CHARGE_PULSE - EDGE:g} 1)")
        out.append(".param qscale=1")

        out.append(f"cbus out 0 {BUS_CAPACITANCE:.6g}")
        out.append("xdut in out vref ibcsa ibsh ibbuf ibinj hold en rd tp tpen "
                   "tpc4 tpc3 tpc2 tpc1 tpc0 tc4 tc3 tc2 tc1 tc0 vdd 0 channel")
        return out


def code_commands(code, vdd, pins="tc"):
    """ngspice commands that set a 5-bit code: shaping time (tc) or test charge (tpc) pins."""
    return [f"alter v{pins}{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(5)]
