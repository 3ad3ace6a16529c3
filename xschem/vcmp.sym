v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname cwire=@cwire" template="name=x1 cwire=0.15f"}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 100 60 100 {}
L 4 -60 -20 -60 100 {}
L 4 60 -20 60 100 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ref dir=in}
L 4 -80 0 -60 0 {}
T {ref} -55 -5 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=c1 dir=in}
L 4 -80 20 -60 20 {}
T {c1} -55 15 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=tap_hi dir=in}
L 4 -80 40 -60 40 {}
T {tap_hi} -55 35 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=tap_lo dir=in}
L 4 -80 60 -60 60 {}
T {tap_lo} -55 55 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=above dir=out}
L 4 60 0 80 0 {}
T {above} 55 -5 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=below dir=out}
L 4 60 20 80 20 {}
T {below} 55 15 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=vdd dir=inout}
L 4 60 60 80 60 {}
T {vdd} 55 55 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=vss dir=inout}
L 4 60 80 80 80 {}
T {vss} 55 75 0 1 0.2 0.2 {}
T {@symname} -30 105 0 0 0.25 0.25 {}
T {@name} -30 -40 0 0 0.25 0.25 {}
