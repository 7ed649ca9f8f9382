import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import ROOT, write  # noqa: E402
from rows import Block  # noqa: E402

block = Block("hold", ["VIN", "VH", "HOLD", "VDD", "VSS", "holdb", "hd_late", "tr_late", "tr_mid", "hd_mid",
                       "trb", "tr", "hdb", "hd"])

# nmos
row = block.row()
row.tap("ptap1", "VSS")
row.mos("nmos", "0.5u", "0.13u", d="holdb", g="HOLD", s="VSS")
row.mos("nmos", "0.5u", "0.13u", d="tr_mid", g="HOLD", s="VSS")
row.mos("nmos", "0.5u", "0.13u", d="tr_mid", g="hd_late", s="VSS")
row.mos("nmos", "0.5u", "0.13u", d="trb", g="tr_mid", s="VSS")
row.mos("nmos", "0.5u", "0.13u", d="tr", g="trb", s="VSS")
row.mos("nmos", "0.3u", "0.13u", d="tr_late", g="trb", s="VSS")
row.tap("ptap1", "VSS")
row.mos("nmos", "0.5u", "0.13u", d="hd_mid", g="holdb", s="VSS")
row.mos("nmos", "0.5u", "0.13u", d="hd_mid", g="tr_late", s="VSS")
row.mos("nmos", "0.5u", "0.13u", d="hdb", g="hd_mid", s="VSS")
row.mos("nmos", "0.5u", "0.13u", d="hd", g="hdb", s="VSS")
row.mos("nmos", "0.3u", "0.13u", d="hd_late", g="hdb", s="VSS")
row.tap("ptap1", "VSS")

# switch and dummy, then the hold capacitor
row.mos("nmos", "2u", "0.13u", d="VIN", g="tr", s="VH")
row.mos("nmos", "1u", "0.13u", d="VH", g="hd", s="VH")
row.space(3.5)
switch_x = row.x
row.cap("37.5u", "37.5u", top="VH", bottom="VSS", y=-4.0)
row.finish()

# pmos
row = block.row(well=True)
row.tap("ntap1", "VDD")
row.mos("pmos", "1u", "0.13u", d="holdb", g="HOLD", s="VDD")
row.mos("pmos", "2u", "0.13u", d="tr_nor", g="HOLD", s="VDD")
row.mos("pmos", "2u", "0.13u", d="tr_mid", g="hd_late", s="tr_nor")
row.mos("pmos", "1u", "0.13u", d="trb", g="tr_mid", s="VDD")
row.mos("pmos", "1u", "0.13u", d="tr", g="trb", s="VDD")
row.mos("pmos", "0.5u", "0.13u", d="tr_late", g="trb", s="VDD")
row.tap("ntap1", "VDD")
row.mos("pmos", "2u", "0.13u", d="hd_nor", g="holdb", s="VDD")
row.mos("pmos", "2u", "0.13u", d="hd_mid", g="tr_late", s="hd_nor")
row.mos("pmos", "1u", "0.13u", d="hdb", g="hd_mid", s="VDD")
row.mos("pmos", "1u", "0.13u", d="hd", g="hdb", s="VDD")
row.mos("pmos", "0.5u", "0.13u", d="hd_late", g="hdb", s="VDD")
row.tap("ntap1", "VDD")
row.mos("pmos", "4u", "0.13u", d="VIN", g="trb", s="VH")
row.mos("pmos", "2u", "0.13u", d="VH", g="hdb", s="VH")
row.tap("ntap1", "VDD")
if row.x > switch_x + 0.5:
    raise ValueError("the pmos row runs under the hold capacitor")
row.finish()

block.finish()
write(block.cell, ROOT / "build" / "gds" / "hold.gds")
