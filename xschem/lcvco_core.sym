v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* lcvco_core.sym    symbol of lcvco_core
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
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=tank_p dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=tank_n dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=tail dir=inout}
L 4 -100 -20 -80 -20 {}
T {tank_p} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {tank_n} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {tail} -75 14 0 0 0.2 0.2 {}
T {@symname} 0 -70 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -60 0 0 0.2 0.2 {}
