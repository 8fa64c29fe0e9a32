#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tank_leaves.py    tank leaf schematics: core, var, band
# ----------------------------------------------------------------------------
import pathlib
import sys

# Keep xschem/ free of a bytecode cache
sys.dont_write_bytecode = True
from sheet import Sheet  # noqa: E402

GENERATOR = "xschem/tank_leaves.py"

# Varactor slices, widths a device
VAR = {
    0: dict(l=0.15, w=300, nf=60, count=6),
    1: dict(l=0.18, w=290, nf=58, count=1, coupling=19, gate_l=5.68, bias_l=6.08),
    2: dict(l=0.18, w=220, nf=44, count=3, coupling=29, gate_l=1.26, bias_l=12.09),
}

# Band unit, MIM side and switch
BAND = dict(side=17.4, switch_w=67, switch_nf=10, pull_l=29.6, mid_l=19.1)


# ----------------------------------------------------------------------------
# lcvco_core
# ----------------------------------------------------------------------------

def core():
    s = Sheet("lcvco_core", "cross-coupled PMOS pair of the 0 V tank", GENERATOR)
    s.port_column(-160, -400, [("inout", "tank_p"), ("inout", "tank_n"), ("inout", "tail")])

    s.text(-160, -260, "pair\nfour fingers a side for an ABBA common-centroid layout\n"
           "W 720 um a side sets gm Rp / 2 near 2 in band 15 at fast_hot for 0.6 pF differential", 0.3)
    for finger in range(4):
        x = 120 + 200 * finger
        s.mos("pfet_01v8", f"M{1 + finger}", x, -60, 180, 0.15, "tank_p", "tank_n", "tail", "tail", nf=36)
        s.mos("pfet_01v8", f"M{5 + finger}", x, 140, 180, 0.15, "tank_n", "tank_p", "tail", "tail", nf=36)
    return s


# ----------------------------------------------------------------------------
# lcvco_var
# ----------------------------------------------------------------------------

def var():
    s = Sheet("lcvco_var", "distributed-bias inversion-mode varactor", GENERATOR)
    s.port_column(-160, -400, [("inout", "tank_p"), ("inout", "tank_n"), ("in", "vtune"), ("in", "pbias"),
                               ("inout", "vdd"), ("inout", "vss")])

    # slice 0
    s.text(100, -300, "slice 0\nshortest L for the lowest threshold, so the C-V step reaches 0.5 V at slow_cold", 0.3)
    size = VAR[0]
    x = 100
    for side in "pn":
        for device in range(size["count"]):
            s.mos("pfet_01v8", f"MS0{side.upper()}{device}", x, -160, size["w"], size["l"],
                  "vtune", f"tank_{side}", "vtune", "vtune", nf=size["nf"])
            x += 160

    # slices 1 and 2
    s.text(100, 0, "slices 1 and 2\nEach gate feed scales inversely with its slice (6.6 and 2.2 kOhm).\n"
           "A larger value slows the gate after a vtune step, a smaller one loads the tank.\n"
           "Slice 1 is kept small because a gate bias above vtune accumulates it, which flattens the C-V near 0.5 V at slow_cold.", 0.3)
    y = 200
    for slice_index in (1, 2):
        size = VAR[slice_index]
        x = 100
        for side in "pn":
            tag = f"{slice_index}{side.upper()}"
            gate = f"gate{slice_index}_{side}"
            s.mim(f"CC{tag}", x, y - 140, size["coupling"], f"tank_{side}", gate)
            s.res(f"RG{tag}", x + 120, y - 140, size["gate_l"], gate, f"bias{slice_index}", "vss")
            for device in range(size["count"]):
                s.mos("pfet_01v8", f"MS{tag}{device}", x + 260 + 160 * device, y, size["w"], size["l"],
                      "vtune", gate, "vtune", "vtune", nf=size["nf"])
            x += 700
        y += 300

    # gate bias
    s.text(100, 820, "gate bias\none 50 uA mirror unit into each resistor gives 0.35 V and 0.64 V at typical", 0.3)
    for slice_index in (1, 2):
        x = 100 + 500 * (slice_index - 1)
        bias = f"bias{slice_index}"
        s.mos("pfet_01v8", f"MB{slice_index}", x, 960, 5, 0.5, bias, "pbias", "vdd", "vdd")
        s.res(f"RB{slice_index}", x + 140, 1060, VAR[slice_index]["bias_l"], bias, "vss", "vss")
        s.mos("pfet_01v8", f"MC{slice_index}", x + 280, 960, 20, 5, "vdd", bias, "vdd", "vdd", nf=4)

    s.wire_cap("CW1", 1200, 960, "5f", "tank_p", "vss")
    s.wire_cap("CW2", 1320, 960, "5f", "tank_n", "vss")
    s.wire_cap("CW3", 1440, 960, "10f", "vtune", "vss")
    return s


# ----------------------------------------------------------------------------
# lcvco_band
# ----------------------------------------------------------------------------

def band():
    s = Sheet("lcvco_band", "four-bit switched MIM capacitor array", GENERATOR)
    s.port_column(-160, -400, [("inout", "tank_p"), ("inout", "tank_n"), ("in", "band0"), ("in", "band1"),
                               ("in", "band2"), ("in", "band3"), ("inout", "vdd"), ("inout", "vss")])

    # switch gate low level
    s.text(100, -420, "vmid\nOff switch gates sit at vmid, not 0 V, because the off plates ride at VDD plus the tank peak.", 0.3)
    s.res("RM1", 100, -260, BAND["mid_l"], "vdd", "vmid", "vss")
    s.res("RM2", 100, -160, BAND["mid_l"], "vmid", "vss", "vss")
    s.mos("nfet_01v8", "MCM", 260, -200, 20, 5, "vss", "vmid", "vss", "vss", nf=4)

    # bit drivers
    s.text(500, -420, "bit drivers\nThe plate driver scales with the bit's units, because it feeds two\n"
           "pull resistors a unit and also drives the gate inverter. A weak one sat near\n"
           "its threshold and held a cleared bit's switches on for over 100 ns.", 0.3)
    for bit in range(4):
        x = 500 + 320 * bit
        s.mos("pfet_01v8", f"MDP{bit}", x, -300, 4 * 2 ** bit, 0.15, f"plate{bit}", f"band{bit}", "vdd", "vdd")
        s.mos("nfet_01v8", f"MDN{bit}", x, -200, 2 * 2 ** bit, 0.15, f"plate{bit}", f"band{bit}", "vss", "vss")
        s.mos("pfet_01v8", f"MGP{bit}", x + 140, -300, 4, 0.15, f"gate{bit}", f"plate{bit}", "vdd", "vdd")
        s.mos("nfet_01v8", f"MGN{bit}", x + 140, -200, 2, 0.15, f"gate{bit}", f"plate{bit}", "vmid", "vss")

    # units
    s.text(100, -40, "units\n0.29 pF differential each when on\nSwitch W trades on-state Q against the off residue.\n"
           "The 30 kOhm plate pulls load the tank when off, and a cleared bit settles in about 50 ns.", 0.3)
    unit = 0
    for bit in range(4):
        for _ in range(2 ** bit):
            x = 100 + 460 * (unit % 8)
            y = 140 + 360 * (unit // 8)
            plate_p, plate_n = f"bot{unit}_p", f"bot{unit}_n"
            s.text(x, y - 60, f"bit {bit}")
            s.mim(f"CU{unit}P", x, y, BAND["side"], "tank_p", plate_p)
            s.mim(f"CU{unit}N", x + 100, y, BAND["side"], "tank_n", plate_n)
            s.mos("nfet_01v8", f"MSW{unit}", x + 200, y + 120, BAND["switch_w"], 0.15,
                  plate_p, f"gate{bit}", plate_n, "vss", nf=BAND["switch_nf"])
            s.res(f"RP{unit}P", x + 340, y + 60, BAND["pull_l"], plate_p, f"plate{bit}", "vss")
            s.res(f"RP{unit}N", x + 340, y + 200, BAND["pull_l"], plate_n, f"plate{bit}", "vss")
            unit += 1

    s.wire_cap("CW1", 100, 1140, "10f", "tank_p", "vss")
    s.wire_cap("CW2", 220, 1140, "10f", "tank_n", "vss")
    for bit in range(4):
        s.wire_cap(f"CW{3 + bit}", 340 + 120 * bit, 1140, f"{2 * (bit + 1)}f", f"gate{bit}", "vss")
    return s


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else pathlib.Path(__file__).resolve().parent
    for leaf in (core, var, band):
        leaf().write(folder)
