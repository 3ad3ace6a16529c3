v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname cwire=@cwire c3=@c3" template="name=x1 cwire=0.15f c3=431f"}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 80 60 80 {}
L 4 -60 -20 -60 80 {}
L 4 60 -20 60 80 {}
B 5 77.5 -2.5 82.5 2.5 {name=in dir=inout}
L 4 60 0 80 0 {}
T {in} 55 -5 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=c1 dir=inout}
L 4 60 20 80 20 {}
T {c1} 55 15 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=out dir=out}
L 4 60 40 80 40 {}
T {out} 55 35 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
L 4 60 60 80 60 {}
T {vss} 55 55 0 1 0.2 0.2 {}
T {@symname} -30 85 0 0 0.25 0.25 {}
T {@name} -30 -40 0 0 0.25 0.25 {}
