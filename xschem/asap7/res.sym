v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=resistor
format="@name @pinlist \{ @value * @scale \}"
template="name=R1 value=1k scale=rscale"}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
B 4 -5 -20 5 20 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout}
T {@name} 15 -18.75 0 0 0.2 0.2 {}
T {@value} 15 -6.25 0 0 0.2 0.2 {}
