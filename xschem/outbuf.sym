v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname cwire=@cwire" template="name=x1 cwire=0.15f"}
V {}
S {}
E {}
B 4 -80 -40 80 40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
T {in} -75 -25 0 0 0.2 0.2 {}
T {vdd} -75 -5 0 0 0.2 0.2 {}
T {vss} -75 15 0 0 0.2 0.2 {}
T {out} 75 -25 0 1 0.2 0.2 {}
T {@symname} -40 -60 0 0 0.3 0.3 {}
T {@name} -40 45 0 0 0.3 0.3 {}
