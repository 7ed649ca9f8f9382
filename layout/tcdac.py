import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import ROOT, write  # noqa: E402
from rows import Block  # noqa: E402

block = Block("tcdac", ["TC4", "TC3", "TC2", "TC1", "TC0", "IBSH", "ITC", "IFIX", "VDD", "VSS", "NG", "PG", "NR",
                        "X", "VC", "DL", "D2", "D1", "D0", "PA", "DA", "D3", "NB", "DB", "D4",
                        "S4", "S3", "S2", "S1", "S0", "S4N", "S3N", "S2N", "S1N", "S0N"])


def units(pattern, pcell, w, l, nets, gate, source):
    """One row of a unit array, one unit a letter of the pattern."""
    row = block.row(well=pcell == "pmos")
    row.strip("VSS" if pcell == "nmos" else "VDD")
    for letter in pattern:
        row.mos(pcell, w, l, d=nets[letter], g=gate, s=source)
    row.finish()


# bench reference, fixed bias and the start-up sink
row = block.row()
row.strip("VSS")
row.mos("nmos", "16u", "8u", ng=16, d="IBSH", g="IBSH", s="VSS")
row.mos("nmos", "1u", "8u", d="X", g="IBSH", s="VSS")
row.mos("nmos", "8u", "8u", ng=8, d="IFIX", g="IBSH", s="VSS")
row.finish()

# low bits: the diode's 6 units among the 32 copies, centroids at the array's centre
low = {"R": "NG", "F": "DL", "2": "D2", "1": "D1", "0": "D0"}
units("F2FRFFRF10FFRFFF2FF", "nmos", "10u", "8u", low, gate="NG", source="VSS")
units("FF2FFFRFFF1FRFFRF2F", "nmos", "10u", "8u", low, gate="NG", source="VSS")

# ptat loop sink over rhigh
for _ in range(2):
    row = block.row()
    row.strip("VSS")
    row.mos("nmos", "120u", "8u", ng=12, d="PG", g="NG", s="NR")
    row.mos("nmos", "120u", "8u", ng=12, d="PG", g="NG", s="NR")
    row.finish()

# tc4 mirror, each row symmetric about its middle
high = {"N": "NB", "B": "DB", "4": "D4"}
units("NB4NBN4BN4NB4NBN4BN", "nmos", "1u", "8u", high, gate="NB", source="VSS")
units("BN4BNB4BNNB4BNB4NB", "nmos", "1u", "8u", high, gate="NB", source="VSS")

# nmos switches, cascode level, bit drivers and rhigh
row = block.row()
row.strip("VSS")
row.mos("nmos", "50u", "0.5u", ng=25, d="PA", g="VC", s="DL")
row.mos("nmos", "8u", "0.5u", ng=4, d="PA", g="S2", s="D2")
row.mos("nmos", "4u", "0.5u", ng=2, d="PA", g="S1", s="D1")
row.mos("nmos", "2u", "0.5u", d="PA", g="S0", s="D0")
row.mos("nmos", "28u", "0.5u", ng=14, d="ITC", g="VC", s="DB")
row.mos("nmos", "18u", "0.5u", ng=9, d="ITC", g="S4", s="D4")
row.mos("nmos", "10u", "2u", d="VC", g="VC", s="VC2")
row.mos("nmos", "10u", "2u", d="VC2", g="VC2", s="VSS")
for bit in "43210":
    row.narrow("nmos", "0.15u", "0.13u", d=f"S{bit}N", g=f"TC{bit}", s="VSS")
    row.narrow("nmos", "0.15u", "0.13u", d=f"S{bit}", g=f"S{bit}N", s="VSS")
row.space(1.0)
row.resistor("rhigh", 0.5, 31, 3, "NR", "VSS")
row.finish()

# tc3 mirror, symmetric about its middle
units("AFAF3AFAFAF3FAFAFA3FAFA", "pmos", "2u", "8u", {"A": "PA", "F": "DA", "3": "D3"}, gate="PA", source="VDD")

# ptat loop sources, start-up, cascode source, pmos switches and the drivers' pmos
row = block.row(well=True)
row.strip("VDD")
row.mos("pmos", "16u", "8u", ng=4, d="X", g="PG", s="VDD")
row.mos("pmos", "4u", "8u", d="NG", g="PG", s="VDD")
row.mos("pmos", "4u", "8u", d="PG", g="PG", s="VDD")
row.mos("pmos", "4u", "8u", d="VC", g="PG", s="VDD")
row.mos("pmos", "0.5u", "2u", d="NG", g="X", s="VDD")
row.mos("pmos", "40u", "0.5u", ng=10, d="NB", g="VSS", s="DA")
row.mos("pmos", "12u", "0.5u", ng=3, d="NB", g="S3N", s="D3")
for bit in "43210":
    row.mos("pmos", "0.3u", "0.13u", d=f"S{bit}N", g=f"TC{bit}", s="VDD")
row.mos("pmos", "0.3u", "0.13u", d="S3", g="S3N", s="VDD")
row.stop_strip()

# the other drivers' output pmos sit in their own NWell at vc
row.space(5.6)
row.tap("ntap1", "VC")
for bit in "4210":
    row.mos("pmos", "0.3u", "0.13u", d=f"S{bit}", g=f"S{bit}N", s="VC", well="VC")
row.tap("ntap1", "VC")

# start-up and cascode level capacitors
row.space(3.0)
row.cap("10u", "10u", top="X", bottom="VDD", y=row.y - 2.0)
row.cap("20u", "20u", top="VC", bottom="VSS", y=row.y - 2.0)
row.finish()

block.finish()
write(block.cell, ROOT / "build" / "gds" / "tcdac.gds")
