v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname cwire=@cwire Rb=@Rb" template="name=x1 cwire=0.15f Rb=5.42k"}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 160 60 160 {}
L 4 -60 -20 -60 160 {}
L 4 60 -20 60 160 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
L 4 -80 0 -60 0 {}
T {en} -55 -5 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=iref dir=out}
L 4 60 0 80 0 {}
T {iref} 55 -5 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=vcal_lo dir=out}
L 4 60 20 80 20 {}
T {vcal_lo} 55 15 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vcal_mid dir=out}
L 4 60 40 80 40 {}
T {vcal_mid} 55 35 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=vcal_hi dir=out}
L 4 60 60 80 60 {}
T {vcal_hi} 55 55 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=tap_lo dir=out}
L 4 60 80 80 80 {}
T {tap_lo} 55 75 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=tap_hi dir=out}
L 4 60 100 80 100 {}
T {tap_hi} 55 95 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=vdd dir=inout}
L 4 60 120 80 120 {}
T {vdd} 55 115 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=vss dir=inout}
L 4 60 140 80 140 {}
T {vss} 55 135 0 1 0.2 0.2 {}
T {@symname} -30 165 0 0 0.25 0.25 {}
T {@name} -30 -40 0 0 0.25 0.25 {}
