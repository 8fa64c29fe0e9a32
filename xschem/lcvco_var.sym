v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* lcvco_var.sym    symbol of lcvco_var
* ------------------------------------------------------------------
* Typed out by xschem/tank_leaves.py. Edit the script and rerun it, not this file.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=tank_p dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=tank_n dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vtune dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=pbias dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=vdd dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=vss dir=inout}
L 4 -100 -50 -80 -50 {}
T {tank_p} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {tank_n} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {vtune} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {pbias} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {vdd} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {vss} -75 44 0 0 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -90 0 0 0.2 0.2 {}
