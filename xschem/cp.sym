v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname cwire=@cwire" template="name=x1 cwire=0.15f"}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 300 60 300 {}
L 4 -60 -20 -60 300 {}
L 4 60 -20 60 300 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=up dir=in}
L 4 -80 0 -60 0 {}
T {up} -55 -5 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=upb dir=in}
L 4 -80 20 -60 20 {}
T {upb} -55 15 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=dn dir=in}
L 4 -80 40 -60 40 {}
T {dn} -55 35 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=dnb dir=in}
L 4 -80 60 -60 60 {}
T {dnb} -55 55 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=trim4 dir=in}
L 4 -80 80 -60 80 {}
T {trim4} -55 75 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=trim3 dir=in}
L 4 -80 100 -60 100 {}
T {trim3} -55 95 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=trim2 dir=in}
L 4 -80 120 -60 120 {}
T {trim2} -55 115 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=trim1 dir=in}
L 4 -80 140 -60 140 {}
T {trim1} -55 135 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=trim0 dir=in}
L 4 -80 160 -60 160 {}
T {trim0} -55 155 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=force1 dir=in}
L 4 -80 180 -60 180 {}
T {force1} -55 175 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=force0 dir=in}
L 4 -80 200 -60 200 {}
T {force0} -55 195 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=iref dir=in}
L 4 -80 220 -60 220 {}
T {iref} -55 215 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=vcal_lo dir=in}
L 4 -80 240 -60 240 {}
T {vcal_lo} -55 235 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=vcal_mid dir=in}
L 4 -80 260 -60 260 {}
T {vcal_mid} -55 255 0 0 0.2 0.2 {}
B 5 -82.5 277.5 -77.5 282.5 {name=vcal_hi dir=in}
L 4 -80 280 -60 280 {}
T {vcal_hi} -55 275 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
L 4 60 0 80 0 {}
T {out} 55 -5 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=c1 dir=inout}
L 4 60 20 80 20 {}
T {c1} 55 15 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vdd dir=inout}
L 4 60 40 80 40 {}
T {vdd} 55 35 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
L 4 60 60 80 60 {}
T {vss} 55 55 0 1 0.2 0.2 {}
T {@symname} -30 305 0 0 0.25 0.25 {}
T {@name} -30 -40 0 0 0.25 0.25 {}
