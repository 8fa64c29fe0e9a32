#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# chain_leaves.py    bias and clock chain schematics: tail, cml, lvl, div4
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
    cml_pair_w=30.0, cml_pair_nf=6, cml_units=30, cml_load_w=2.85, cml_load_l=2.43,
    lvl_coupling=7.0, lvl_feedback_l=100.0, lvl_n1=1.0, lvl_p1=2.0, lvl_n2=1.0, lvl_p2=2.0,
    div1_n=1.0, div1_p=2.0, div2_n=0.84, div2_p=1.68, out_n=0.84, out_p=1.68,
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


# ----------------------------------------------------------------------------
# lcvco_cml
# ----------------------------------------------------------------------------

def cml():
    s = Sheet("lcvco_cml", "PMOS-input CML clock buffer", GENERATOR)
    s.port_column(-900, -800, [("in", "in_p"), ("in", "in_n"), ("out", "out_p"), ("out", "out_n"), ("in", "pcml"),
                               ("inout", "vdd"), ("inout", "vss")])
    s.mos("pfet_01v8", "MT", 0, -400, 5.0, 0.5, "common", "pcml", "vdd", "vdd", mult=SIZE["cml_units"],
          note=f"{SIZE['cml_units']} units, 1.5 mA")
    s.mos("pfet_01v8", "MINP", -150, -200, SIZE["cml_pair_w"], 0.15, "out_n", "in_p", "common", "common",
          nf=SIZE["cml_pair_nf"], note="well on the source node")
    s.mos("pfet_01v8", "MINN", 200, -200, SIZE["cml_pair_w"], 0.15, "out_p", "in_n", "common", "common",
          nf=SIZE["cml_pair_nf"])
    s.res("RLP", -150, 0, SIZE["cml_load_l"], "out_n", "vss", "vss", w=SIZE["cml_load_w"])
    s.res("RLN", 200, 0, SIZE["cml_load_l"], "out_p", "vss", "vss", w=SIZE["cml_load_w"],
          note="about 420 Ohm, 0.6 V swing")
    s.wire_cap("CWP", 500, -200, "10f", "out_p", "vss")
    s.wire_cap("CWN", 500, -50, "10f", "out_n", "vss")
    return s


# ----------------------------------------------------------------------------
# lcvco_lvl
# ----------------------------------------------------------------------------

def lvl():
    s = Sheet("lcvco_lvl", "CML to CMOS level stage", GENERATOR)
    s.port_column(-900, -800, [("in", "in_p"), ("in", "in_n"), ("out", "out"), ("inout", "vdd"), ("inout", "vss")])
    for column, (side, tag) in enumerate((("p", "A"), ("n", "D"))):
        x = -300 + 700 * column
        node_in = "bias_" + side
        node_out = "stage_" + side
        s.mim("CC" + tag, x, -300, SIZE["lvl_coupling"], node_in, "in_" + side,
              note="AC coupling, about 100 fF" if column == 0 else "dummy of the first stage")
        s.res("RF" + tag, x + 150, -300, SIZE["lvl_feedback_l"], node_out, node_in, "vss",
              note="self bias" if column == 0 else None)
        s.mos("pfet_01v8_lvt", "MP" + tag, x, -100, SIZE["lvl_p1"], 0.35, node_out, node_in, "vdd", "vdd")
        s.mos("nfet_01v8_lvt", "MN" + tag, x, 0, SIZE["lvl_n1"], 0.15, node_out, node_in, "vss", "vss",
              note="low Vt for overdrive at 1.71 V and -40 C" if column == 0 else None)
    s.mos("pfet_01v8_lvt", "MPB", -300, 250, SIZE["lvl_p2"], 0.35, "out", "stage_p", "vdd", "vdd")
    s.mos("nfet_01v8_lvt", "MNB", -300, 350, SIZE["lvl_n2"], 0.15, "out", "stage_p", "vss", "vss")
    s.wire_cap("CWO", 0, 300, "5f", "out", "vss")
    return s


# ----------------------------------------------------------------------------
# lcvco_div4
# ----------------------------------------------------------------------------

def tspc(s, tag, x, clock, q, wn, wp):
    hold = "hold" + tag
    precharge = "pre" + tag
    s.text(x - 50, -520, f"stage {tag}, toggles on rising {clock}")
    s.mos("pfet_01v8", "MPD" + tag, x, -400, wp, 0.15, f"mid{tag}a", q, "vdd", "vdd")
    s.mos("pfet_01v8", "MPC" + tag, x, -300, wp, 0.15, hold, clock, f"mid{tag}a", "vdd")
    s.mos("nfet_01v8", "MND" + tag, x, -200, wn, 0.15, hold, q, "vss", "vss")
    s.mos("pfet_01v8", "MPP" + tag, x + 250, -400, wp, 0.15, precharge, clock, "vdd", "vdd")
    s.mos("nfet_01v8", "MNH" + tag, x + 250, -300, wn, 0.15, precharge, hold, f"mid{tag}b", "vss")
    s.mos("nfet_01v8", "MNC" + tag, x + 250, -200, wn, 0.15, f"mid{tag}b", clock, "vss", "vss")
    s.mos("pfet_01v8", "MPO" + tag, x + 500, -400, wp, 0.15, q, precharge, "vdd", "vdd")
    s.mos("nfet_01v8", "MNO" + tag, x + 500, -300, wn, 0.15, q, clock, f"mid{tag}c", "vss")
    s.mos("nfet_01v8", "MNE" + tag, x + 500, -200, wn, 0.15, f"mid{tag}c", precharge, "vss", "vss")


def div4():
    s = Sheet("lcvco_div4", "TSPC divide-by-4", GENERATOR)
    s.port_column(-900, -800, [("in", "clk"), ("out", "out"), ("inout", "vdd"), ("inout", "vss")])
    tspc(s, "1", -400, "clk", "half", SIZE["div1_n"], SIZE["div1_p"])
    tspc(s, "2", 450, "half", "quarter", SIZE["div2_n"], SIZE["div2_p"])
    s.text(-400, -30, "Each stage feeds its own output back as data, so any power-up state divides.")
    inverter(s, "OUT", 1300, -400, "quarter", "out", SIZE["out_n"], SIZE["out_p"])
    s.wire_cap("CWO", 1450, -150, "10f", "out", "vss")
    return s


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else pathlib.Path(__file__).resolve().parent
    for leaf in (tail, cml, lvl, div4):
        leaf().write(folder)
