import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import ROOT, write  # noqa: E402
from rows import Block  # noqa: E402

# the bus and the enable and read lines keep to the left, behind the supplies, and the bias
# lines and the loop's nodes to the right
block = Block("outbuf", ["OUT", "VSS", "EN", "enb", "eni", "RD", "rdb", "rdi", "VDD", "swo", "VIN", "IBBUF", "nbo",
                         "pb", "vcp", "vcn", "vck", "tailn", "tailp", "sp1", "sp2", "sn3", "sn4", "dp3", "sinkb",
                         "out_int", "x"])

# enable and read drivers, switched sinks, nmos bias
row = block.row()
row.tap("ptap1", "VSS")
row.mos("nmos", "0.5u", "0.13u", d="enb", g="EN", s="VSS")
row.mos("nmos", "1u", "0.13u", d="eni", g="enb", s="VSS")
row.mos("nmos", "1u", "0.13u", d="rdb", g="RD", s="VSS")
row.mos("nmos", "2u", "0.13u", d="rdi", g="rdb", s="VSS")
row.tap("ptap1", "VSS")
row.mos("nmos", "10u", "0.13u", ng=2, d="swt", g="eni", s="VSS")
row.mos("nmos", "2u", "0.13u", d="swp", g="eni", s="VSS")
row.mos("nmos", "1u", "1u", d="vcn", g="vcn", s="VSS")
row.mos("nmos", "0.6u", "0.6u", d="vck", g="vck", s="VSS")
row.tap("ptap1", "VSS")
row.mos("nmos", "1u", "0.5u", d="IBBUF", g="IBBUF", s="VSS")
row.mos("nmos", "30u", "0.5u", ng=30, d="tailn", g="IBBUF", s="swt")
row.tap("ptap1", "VSS")
row.mos("nmos", "5u", "0.5u", ng=5, d="pb", g="IBBUF", s="swp")
row.mos("nmos", "5u", "0.5u", ng=5, d="vcp", g="IBBUF", s="swp")
row.tap("ptap1", "VSS")
row.finish(order=["VSS", "EN", "enb", "eni", "RD", "rdb", "rdi", "swt", "tailn", "swp"])

# output sink, its diode and switch
row = block.row()
row.tap("ptap1", "VSS")
row.mos("nmos", "20u", "0.5u", ng=20, d="nbo", g="nbo", s="swo")
row.mos("nmos", "40u", "0.5u", ng=40, d="sinkb", g="nbo", s="swo")
row.tap("ptap1", "VSS")
row.mos("nmos", "40u", "0.5u", ng=40, d="sinkb", g="nbo", s="swo")
row.tap("ptap1", "VSS")
row.finish()

row = block.row()
row.tap("ptap1", "VSS")
row.mos("nmos", "30u", "0.13u", ng=6, d="swo", g="eni", s="VSS")
row.mos("nmos", "40u", "0.5u", ng=40, d="sinkb", g="nbo", s="swo")
row.tap("ptap1", "VSS")
row.mos("nmos", "40u", "0.5u", ng=40, d="sinkb", g="nbo", s="swo")
row.tap("ptap1", "VSS")
row.finish()

# read switch, nmos pair, folded mirror and output cascode
# the switches start their rows, so that the bus stays off the devices
row = block.row()
row.tap("ptap1", "VSS")
row.mos("nmos", "30u", "0.3u", ng=6, d="out_int", g="rdi", s="OUT")
row.tap("ptap1", "VSS")
row.mos("nmos", "5u", "0.3u", d="sp1", g="out_int", s="tailn")
row.mos("nmos", "5u", "0.3u", d="sp2", g="VIN", s="tailn")
row.tap("ptap1", "VSS")
row.mos("nmos", "32u", "0.3u", ng=4, d="dp3", g="vck", s="sn3")
row.mos("nmos", "20u", "0.5u", ng=2, d="sn3", g="dp3", s="VSS")
row.mos("nmos", "20u", "0.5u", ng=2, d="sn4", g="dp3", s="VSS")
row.mos("nmos", "32u", "0.3u", ng=4, d="x", g="vck", s="sn4")
row.tap("ptap1", "VSS")
row.mos("nmos", "120u", "0.5u", ng=20, d="out_int", g="vcn", s="sinkb")
row.tap("ptap1", "VSS")
row.finish(order=["VSS", "OUT", "rdi", None])

# pmos drivers and bias
row = block.row(well=True)
row.tap("ntap1", "VDD")
row.mos("pmos", "1u", "0.13u", d="enb", g="EN", s="VDD")
row.mos("pmos", "2u", "0.13u", d="eni", g="enb", s="VDD")
row.mos("pmos", "2u", "0.13u", d="rdb", g="RD", s="VDD")
row.mos("pmos", "4u", "0.13u", d="rdi", g="rdb", s="VDD")
row.tap("ntap1", "VDD")
row.mos("pmos", "5u", "0.5u", d="pb", g="pb", s="VDD")
row.mos("pmos", "0.5u", "0.13u", d="pb", g="eni", s="VDD")
row.mos("pmos", "5u", "0.5u", d="vcn", g="pb", s="VDD")
row.mos("pmos", "1u", "1u", d="vcp", g="vcp", s="VDD")
row.mos("pmos", "5u", "0.5u", d="vck", g="pb", s="VDD")
row.mos("pmos", "0.5u", "0.13u", d="x", g="eni", s="VDD")
row.tap("ntap1", "VDD")
row.mos("pmos", "30u", "0.5u", ng=6, d="tailp", g="pb", s="VDD")
row.mos("pmos", "20u", "0.5u", ng=4, d="nbo", g="pb", s="VDD")
row.tap("ntap1", "VDD")
row.finish(order=["VDD", "EN", "enb", "RD", "rdi", "rdb", "eni", None])

# read switch, pmos pair, folding sources and cascodes, output device
row = block.row(well=True)
row.tap("ntap1", "VDD")
row.mos("pmos", "40u", "0.3u", ng=8, d="out_int", g="rdb", s="OUT")
row.tap("ntap1", "VDD")
row.mos("pmos", "10u", "0.3u", ng=2, d="sn3", g="out_int", s="tailp")
row.mos("pmos", "10u", "0.3u", ng=2, d="sn4", g="VIN", s="tailp")
row.tap("ntap1", "VDD")
row.mos("pmos", "40u", "0.5u", ng=8, d="sp1", g="pb", s="VDD")
row.mos("pmos", "20u", "0.3u", ng=4, d="dp3", g="vcp", s="sp1")
row.mos("pmos", "20u", "0.3u", ng=4, d="x", g="vcp", s="sp2")
row.mos("pmos", "40u", "0.5u", ng=8, d="sp2", g="pb", s="VDD")
row.tap("ntap1", "VDD")
row.mos("pmos", "80u", "0.5u", ng=16, d="out_int", g="x", s="VDD")
row.tap("ntap1", "VDD")

# miller zero resistor and capacitor, clear of the NWell
row.space(3.0)
row.resistor("rppd", 0.5, 2.5, 0, "x", "zc")
row.cap("25u", "25u", top="zc", bottom="out_int", y=row.y)
row.finish(order=["VDD", "OUT", "rdb", None])

block.finish()
write(block.cell, ROOT / "build" / "gds" / "outbuf.gds")
