# ----------------------------------------------------------------------------
# sheet.py    xschem sheet and symbol writer for the leaves
# ----------------------------------------------------------------------------
import pathlib

VERSION = "xschem version=3.4.5 file_version=1.2"
RULE = "* " + "-" * 66

# Pin offsets of the kit symbols, rotation 0
PINS = {
    "pfet": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "nfet": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "res":  {"p": (0, -30), "m": (0, 30), "b": (-20, 0)},
    "mim":  {"c0": (0, -30), "c1": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}

PORT_SYMBOLS = {"in": "ipin", "out": "opin", "inout": "iopin"}

# Junction areas from the finger count, because ngspice defaults them to zero
MOS_GEOMETRY = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
                "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
                "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")


def number(value):
    if isinstance(value, float):
        return ("%.4f" % value).rstrip("0").rstrip(".")
    return str(value)


def header(file_name, description, generator):
    return "\n".join([
        "v {" + VERSION,
        RULE,
        f"* {file_name}    {description}",
        RULE,
        f"* Typed out by {generator}. Edit the script and rerun it, not this file.",
        "}",
    ])


# ----------------------------------------------------------------------------
# Sheet
# ----------------------------------------------------------------------------

class Sheet:
    def __init__(self, name, description, generator):
        self.name = name
        self.description = description
        self.generator = generator
        self.ports = []
        self.items = []
        self.labels = 0

    # ports, in the order of the subcircuit line
    def port_column(self, x, y, ports):
        self.text(x, y - 80, f"{self.name}\ntyped out by {self.generator}", 0.4)
        for direction, net in ports:
            self.items.append(f"C {{devices/{PORT_SYMBOLS[direction]}.sym}} {x} {y + 40 * len(self.ports)} 0 0 "
                              f"{{name=p{len(self.ports) + 1} lab={net}}}")
            self.ports.append((net, direction))

    def text(self, x, y, text, size=0.25):
        self.items.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")

    def pin_labels(self, kind, x, y, nets, note=None):
        for pin, net in nets.items():
            dx, dy = PINS[kind][pin]
            self.labels += 1
            self.items.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {1 if dx >= 0 else 0} "
                              f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")
        if note:
            self.text(x + 60, y - 20, note)

    # kit devices
    def mos(self, model, name, x, y, w, l, d, g, s, b, nf=1, mult=1, note=None):
        self.items.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={number(l)} W={number(w)} "
                          f"nf={nf} mult={mult} {MOS_GEOMETRY} model={model} spiceprefix=X}}")
        self.pin_labels(model[:4], x, y, {"d": d, "g": g, "s": s, "b": b}, note)

    def res(self, name, x, y, l, p, m, b, w=0.35, note=None):
        self.items.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={number(w)} "
                          f"L={number(l)} model=res_high_po spiceprefix=X mult=1}}")
        self.pin_labels("res", x, y, {"p": p, "m": m, "b": b}, note)

    def mim(self, name, x, y, side, c0, c1, note=None):
        self.items.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
                          f"W={number(side)} L={number(side)} MF=1 spiceprefix=X}}")
        self.pin_labels("mim", x, y, {"c0": c0, "c1": c1}, note)

    # Plain capacitors stand for routing only and go once the block is drawn.
    def wire_cap(self, name, x, y, value, p, m):
        self.items.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        self.pin_labels("capa", x, y, {"p": p, "m": m}, "wire estimate")

    # output
    def write(self, folder):
        folder = pathlib.Path(folder)
        sheet = [header(f"{self.name}.sch", self.description, self.generator), "G {}", "K {}", "V {}", "S {}", "E {}"]
        (folder / f"{self.name}.sch").write_text("\n".join(sheet + self.items) + "\n")
        write_symbol(folder / f"{self.name}.sym", self.name, self.ports, self.generator)


# ----------------------------------------------------------------------------
# Symbol
# ----------------------------------------------------------------------------

# Box symbol, outputs on the right and every other pin on the left. The pin
# boxes keep the port order, which sets the order of the subcircuit line.
def write_symbol(path, name, ports, generator):
    left = [net for net, direction in ports if direction != "out"]
    right = [net for net, direction in ports if direction == "out"]
    height = 20 * max(len(left), len(right)) + 20
    top = -height // 2
    place = {net: (-100, top + 20 + 20 * row) for row, net in enumerate(left)}
    place |= {net: (100, top + 20 + 20 * row) for row, net in enumerate(right)}

    lines = [header(f"{name}.sym", f"symbol of {name}", generator), "G {}",
             "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"', "}",
             "V {}", "S {}", "E {}",
             f"L 4 -80 {top} 80 {top} {{}}",
             f"L 4 -80 {-top} 80 {-top} {{}}",
             f"L 4 -80 {top} -80 {-top} {{}}",
             f"L 4 80 {top} 80 {-top} {{}}"]
    for net, direction in ports:
        x, y = place[net]
        lines.append(f"B 5 {x - 2.5:.1f} {y - 2.5:.1f} {x + 2.5:.1f} {y + 2.5:.1f} {{name={net} dir={direction}}}")
    for net, direction in ports:
        x, y = place[net]
        if x < 0:
            lines.append(f"L 4 -100 {y} -80 {y} {{}}")
            lines.append(f"T {{{net}}} -75 {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"L 4 80 {y} 100 {y} {{}}")
            lines.append(f"T {{{net}}} 75 {y - 6} 0 1 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} 0 {top - 30} 0 0 0.3 0.3 {{hcenter=true}}")
    lines.append(f"T {{@name}} 85 {top - 20} 0 0 0.2 0.2 {{}}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
