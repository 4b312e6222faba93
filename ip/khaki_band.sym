v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -140 -130 140 -130 {}
L 4 -140 130 140 130 {}
L 4 -140 -130 -140 130 {}
L 4 140 -130 140 130 {}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 145 -150 0 0 0.2 0.2 {}
B 5 -162.5 -112.5 -157.5 -107.5 {name=in dir=in}
L 7 -160 -110 -140 -110 {}
T {in} -135 -116 0 0 0.2 0.2 {}
B 5 157.5 -22.5 162.5 -17.5 {name=out dir=out}
L 7 140 -20 160 -20 {}
T {out} 135 -26 0 1 0.2 0.2 {}
B 5 -162.5 -92.5 -157.5 -87.5 {name=code0 dir=in}
L 7 -160 -90 -140 -90 {}
T {code0} -135 -96 0 0 0.2 0.2 {}
B 5 -162.5 -72.5 -157.5 -67.5 {name=code1 dir=in}
L 7 -160 -70 -140 -70 {}
T {code1} -135 -76 0 0 0.2 0.2 {}
B 5 -162.5 -52.5 -157.5 -47.5 {name=code2 dir=in}
L 7 -160 -50 -140 -50 {}
T {code2} -135 -56 0 0 0.2 0.2 {}
B 5 -162.5 -32.5 -157.5 -27.5 {name=code3 dir=in}
L 7 -160 -30 -140 -30 {}
T {code3} -135 -36 0 0 0.2 0.2 {}
B 5 -162.5 -12.5 -157.5 -7.5 {name=range dir=in}
L 7 -160 -10 -140 -10 {}
T {range} -135 -16 0 0 0.2 0.2 {}
B 5 -162.5 7.5 -157.5 12.5 {name=sample dir=in}
L 7 -160 10 -140 10 {}
T {sample} -135 4 0 0 0.2 0.2 {}
B 5 -162.5 27.5 -157.5 32.5 {name=quiet dir=in}
L 7 -160 30 -140 30 {}
T {quiet} -135 24 0 0 0.2 0.2 {}
B 5 -162.5 47.5 -157.5 52.5 {name=watch dir=in}
L 7 -160 50 -140 50 {}
T {watch} -135 44 0 0 0.2 0.2 {}
B 5 -162.5 67.5 -157.5 72.5 {name=level0 dir=in}
L 7 -160 70 -140 70 {}
T {level0} -135 64 0 0 0.2 0.2 {}
B 5 -162.5 87.5 -157.5 92.5 {name=level1 dir=in}
L 7 -160 90 -140 90 {}
T {level1} -135 84 0 0 0.2 0.2 {}
B 5 157.5 17.5 162.5 22.5 {name=detect dir=out}
L 7 140 20 160 20 {}
T {detect} 135 14 0 1 0.2 0.2 {}
B 5 -162.5 107.5 -157.5 112.5 {name=iref dir=in}
L 7 -160 110 -140 110 {}
T {iref} -135 104 0 0 0.2 0.2 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout}
L 7 0 -150 0 -130 {}
T {vdd} -7 -126 0 0 0.2 0.2 {}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout}
L 7 0 130 0 150 {}
T {vss} -7 112 0 0 0.2 0.2 {}
