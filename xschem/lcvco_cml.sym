v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* lcvco_cml.sym    symbol of lcvco_cml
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
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in_p dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in_n dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=out_p dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=out_n dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=pcml dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vdd dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout}
L 4 -100 -40 -80 -40 {}
T {in_p} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {in_n} -75 -26 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {out_p} 75 -46 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {out_n} 75 -26 0 1 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {pcml} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {vdd} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {vss} -75 34 0 0 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -80 0 0 0.2 0.2 {}
