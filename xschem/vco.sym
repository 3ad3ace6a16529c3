v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname cwire=@cwire cu=@cu" template="name=x1 cwire=0.15f cu=39f"}
V {}
S {}
E {}
B 4 -80 -60 80 360 {}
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
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 -100 160 -80 160 {}
L 4 -100 180 -80 180 {}
L 4 -100 200 -80 200 {}
L 4 -100 220 -80 220 {}
L 4 -100 240 -80 240 {}
L 4 -100 260 -80 260 {}
L 4 -100 280 -80 280 {}
L 4 -100 300 -80 300 {}
L 4 -100 320 -80 320 {}
L 4 -100 340 -80 340 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vctrl dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=band3 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=band2 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=band1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=band0 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=tseg6 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=tseg5 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=tseg4 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=tseg3 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=tseg2 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=tseg1 dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=tseg0 dir=in}
B 5 -102.5 197.5 -97.5 202.5 {name=track7 dir=in}
B 5 -102.5 217.5 -97.5 222.5 {name=track6 dir=in}
B 5 -102.5 237.5 -97.5 242.5 {name=track5 dir=in}
B 5 -102.5 257.5 -97.5 262.5 {name=track4 dir=in}
B 5 -102.5 277.5 -97.5 282.5 {name=track3 dir=in}
B 5 -102.5 297.5 -97.5 302.5 {name=track2 dir=in}
B 5 -102.5 317.5 -97.5 322.5 {name=track1 dir=in}
B 5 -102.5 337.5 -97.5 342.5 {name=track0 dir=in}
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
T {tseg6} -75 55 0 0 0.2 0.2 {}
T {tseg5} -75 75 0 0 0.2 0.2 {}
T {tseg4} -75 95 0 0 0.2 0.2 {}
T {tseg3} -75 115 0 0 0.2 0.2 {}
T {tseg2} -75 135 0 0 0.2 0.2 {}
T {tseg1} -75 155 0 0 0.2 0.2 {}
T {tseg0} -75 175 0 0 0.2 0.2 {}
T {track7} -75 195 0 0 0.2 0.2 {}
T {track6} -75 215 0 0 0.2 0.2 {}
T {track5} -75 235 0 0 0.2 0.2 {}
T {track4} -75 255 0 0 0.2 0.2 {}
T {track3} -75 275 0 0 0.2 0.2 {}
T {track2} -75 295 0 0 0.2 0.2 {}
T {track1} -75 315 0 0 0.2 0.2 {}
T {track0} -75 335 0 0 0.2 0.2 {}
T {o1} 75 -45 0 1 0.2 0.2 {}
T {o2} 75 -25 0 1 0.2 0.2 {}
T {o3} 75 -5 0 1 0.2 0.2 {}
T {vddr} 75 -65 0 1 0.2 0.2 {}
T {vdd} 75 15 0 1 0.2 0.2 {}
T {vss} 75 35 0 1 0.2 0.2 {}
T {@symname} -40 -80 0 0 0.3 0.3 {}
T {@name} -40 365 0 0 0.3 0.3 {}
