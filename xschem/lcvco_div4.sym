v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* lcvco_div4.sym    symbol of lcvco_div4
* ------------------------------------------------------------------
* Typed out by xschem/sheet.py, and kept by hand since its sheet was
* drawn by hand. The pin boxes set the order of the subcircuit line.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=clk dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 -20 -80 -20 {}
T {clk} -75 -26 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {out} 75 -26 0 1 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.2 0.2 {}
T {@symname} 0 -70 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -60 0 0 0.2 0.2 {}
