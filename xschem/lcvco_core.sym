v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* lcvco_core.sym    symbol of lcvco_core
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
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=tank_p dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=tank_n dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=tail dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
L 4 -100 -30 -80 -30 {}
T {tank_p} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {tank_n} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {tail} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.2 0.2 {}
T {@symname} 0 -80 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -70 0 0 0.2 0.2 {}
