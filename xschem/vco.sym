v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname cwire=@cwire cu=@cu" template="name=x1 cwire=0.15f cu=39f"}
V {}
S {}
E {}
B 4 -80 -60 80 60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 -60 100 -60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vctrl dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=band3 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=band2 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=band1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=band0 dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=o1 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=o2 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=o3 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=vddr dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
T {vctrl} -75 -45 0 0 0.2 0.2 {}
T {band3} -75 -25 0 0 0.2 0.2 {}
T {band2} -75 -5 0 0 0.2 0.2 {}
T {band1} -75 15 0 0 0.2 0.2 {}
T {band0} -75 35 0 0 0.2 0.2 {}
T {o1} 75 -45 0 1 0.2 0.2 {}
T {o2} 75 -25 0 1 0.2 0.2 {}
T {o3} 75 -5 0 1 0.2 0.2 {}
T {vddr} 75 -65 0 1 0.2 0.2 {}
T {vdd} 75 15 0 1 0.2 0.2 {}
T {vss} 75 35 0 1 0.2 0.2 {}
T {@symname} -40 -80 0 0 0.3 0.3 {}
T {@name} -40 65 0 0 0.3 0.3 {}
