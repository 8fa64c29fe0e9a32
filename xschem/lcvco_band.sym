v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* lcvco_band.sym    symbol of lcvco_band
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
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=tank_p dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=tank_n dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=band0 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=band1 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=band2 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=band3 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=vdd dir=inout}
B 5 -102.5 67.5 -97.5 72.5 {name=vss dir=inout}
L 4 -100 -70 -80 -70 {}
T {tank_p} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
T {tank_n} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {band0} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {band1} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {band2} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {band3} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {vdd} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {vss} -75 64 0 0 0.2 0.2 {}
T {@symname} 0 -120 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -110 0 0 0.2 0.2 {}
