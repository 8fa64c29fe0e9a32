v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* lcvco_tail.sym    symbol of lcvco_tail
* ------------------------------------------------------------------
* Typed out by xschem/chain_leaves.py. Edit the script and rerun it, not this file.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vdd dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ibias dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=rst_n dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=tail0 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=tail1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=tail2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=band0 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=band1 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=band2 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=band3 dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=tail dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=pbias dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=pcml dir=out}
L 4 -100 -100 -80 -100 {}
T {vdd} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
T {vss} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
T {ibias} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {rst_n} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {tail0} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {tail1} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {tail2} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {band0} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {band1} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {band2} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
T {band3} -75 94 0 0 0.2 0.2 {}
L 4 80 -100 100 -100 {}
T {tail} 75 -106 0 1 0.2 0.2 {}
L 4 80 -80 100 -80 {}
T {pbias} 75 -86 0 1 0.2 0.2 {}
L 4 80 -60 100 -60 {}
T {pcml} 75 -66 0 1 0.2 0.2 {}
T {@symname} 0 -150 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -140 0 0 0.2 0.2 {}
