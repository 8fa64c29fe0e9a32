v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* lcvco.sym    symbol of the lcvco top level
* ------------------------------------------------------------------
* Kept by hand, because lcvco is a hand-written netlist with no sheet.
* The pin boxes set the order of the subcircuit line. spice_sym_def
* keeps xschem from writing an empty .subckt lcvco, which ngspice would
* use in place of the real one if it came first.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** lcvco is not expanded: include the top-level netlist lcvco.spice and its leaves"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 -80 130 80 130 {}
L 4 -80 -130 -80 130 {}
L 4 80 -130 80 130 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=vdd dir=inout}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vss dir=inout}
B 5 97.5 -112.5 102.5 -107.5 {name=tank_p dir=inout}
B 5 97.5 -92.5 102.5 -87.5 {name=tank_n dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vtune dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=ibias dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=rst_n dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=tail2 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=tail1 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=tail0 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=band3 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=band2 dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=band1 dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=band0 dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=out_p dir=out}
B 5 97.5 7.5 102.5 12.5 {name=out_n dir=out}
B 5 97.5 107.5 102.5 112.5 {name=clk_div4 dir=out}
L 4 -100 -110 -80 -110 {}
T {vdd} -75 -116 0 0 0.2 0.2 {}
L 4 -100 -90 -80 -90 {}
T {vss} -75 -96 0 0 0.2 0.2 {}
L 4 80 -110 100 -110 {}
T {tank_p} 75 -116 0 1 0.2 0.2 {}
L 4 80 -90 100 -90 {}
T {tank_n} 75 -96 0 1 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
T {vtune} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
T {ibias} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {rst_n} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {tail2} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {tail1} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {tail0} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {band3} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {band2} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
T {band1} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
T {band0} -75 104 0 0 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {out_p} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {out_n} 75 4 0 1 0.2 0.2 {}
L 4 80 110 100 110 {}
T {clk_div4} 75 104 0 1 0.2 0.2 {}
T {@symname} 0 -160 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -150 0 0 0.2 0.2 {}
