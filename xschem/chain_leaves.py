#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# chain_leaves.py    writes the generated tail array sheet
# ----------------------------------------------------------------------------
import pathlib
import sys

# Keep xschem/ free of a bytecode cache
sys.dont_write_bytecode = True
from sheet import Sheet  # noqa: E402

GENERATOR = "xschem/chain_leaves.py"

SIZE = dict(
    switch_w=6.0,                                       # low Vt drain switch a mirror unit
    cap_tail=6, cap_pbias=6, cap_pcml=3,                # MOS-cap fingers of 20 x 20 um
    filter_l=300.0, filter_segments=4,
)


def inverter(s, tag, x, y, net_in, net_out, wn, wp, model_n="nfet_01v8", model_p="pfet_01v8", lp=0.15):
    s.mos(model_p, "MP" + tag, x, y, wp, lp, net_out, net_in, "vdd", "vdd")
    s.mos(model_n, "MN" + tag, x, y + 100, wn, 0.15, net_out, net_in, "vss", "vss")


# ----------------------------------------------------------------------------
# lcvco_tail
# ----------------------------------------------------------------------------

def tail():
    s = Sheet("lcvco_tail", "tail current array and bias filters", GENERATOR)
    s.port_column(-900, -800, [("inout", "vdd"), ("inout", "vss"), ("inout", "ibias"), ("in", "rst_n"),
                               ("in", "tail0"), ("in", "tail1"), ("in", "tail2"),
                               ("in", "band0"), ("in", "band1"), ("in", "band2"), ("in", "band3"),
                               ("out", "tail"), ("out", "pbias"), ("out", "pcml")])

    # reference and filters
    s.text(-600, -880, "Reference and filters", 0.35)
    s.mos("pfet_01v8", "MREF", -600, -700, 5.0, 0.5, "ibias", "ibias", "vdd", "vdd", mult=2,
          note="two mirror units, 100 uA")
    inverter(s, "RST", -600, -450, "rst_n", "rst", 0.5, 1.0)
    s.text(-540, -470, "bypass drive")

    filters = [("ptail", SIZE["cap_tail"], "RT"), ("pbias", SIZE["cap_pbias"], "RB"), ("pcml", SIZE["cap_pcml"], "RC")]
    for column, (line, fingers, tag) in enumerate(filters):
        x = -200 + 450 * column
        node = "ibias"
        for segment in range(SIZE["filter_segments"]):
            following = line if segment == SIZE["filter_segments"] - 1 else f"{line}_{segment + 1}"
            s.res(f"R{tag}{segment + 1}", x, -700 + 110 * segment, SIZE["filter_l"], node, following, "vss",
                  note="1.2 Meg in four segments" if segment == 0 else None)
            node = following
        s.mos("nfet_01v8", "MBY" + tag, x + 180, -600, 1.0, 0.15, line, "rst", "ibias", "vss",
              note="shorts the filter while rst_n is low")
        s.mos("pfet_01v8", "MCAP" + tag, x + 180, -350, 20.0, 20.0, "vdd", line, "vdd", "vdd",
              mult=fingers, note="filter cap to vdd")
    s.wire_cap("CWT", 1200, -650, "10f", "tail", "vss")
    s.wire_cap("CWB", 1200, -500, "20f", "pbias", "vss")
    s.wire_cap("CWC", 1200, -350, "20f", "pcml", "vss")

    # tail array
    s.text(-600, -120, "Tail array", 0.35)
    s.text(-600, -80, "Base of 32 units always on, tail bits 9, 18 and 36 units, band bits 5, 10, 20 and 40 units.")
    s.text(-600, -50, "Switches sit in the drains so that the gate line never sees a code change.")
    groups = [("base", None, 32), ("tail0", "tail0", 9), ("tail1", "tail1", 18), ("tail2", "tail2", 36),
              ("band0", "band0", 5), ("band1", "band1", 10), ("band2", "band2", 20), ("band3", "band3", 40)]
    for index, (tag, bit, units) in enumerate(groups):
        x = -600 + 330 * (index % 4)
        y = 80 + 420 * (index // 4)
        drain = "drain_" + tag
        gate = "vss" if bit is None else "switch_" + tag
        s.mos("pfet_01v8", "MU" + tag.upper(), x, y, 5.0, 0.5, drain, "ptail", "vdd", "vdd", mult=units,
              note=f"{units} units")
        s.mos("pfet_01v8_lvt", "MS" + tag.upper(), x, y + 110, SIZE["switch_w"], 0.35, "tail", gate, drain, "vdd",
              mult=units, note="low Vt, source near 1 V" if bit is None else None)
        if bit is not None:
            inverter(s, tag.upper(), x, y + 230, bit, gate, 0.5, 1.0)
    return s


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else pathlib.Path(__file__).resolve().parent
    for leaf in (tail,):
        leaf().write(folder)
