v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -80 -70 80 70 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in dir=in}
L 4 -100 -40 -80 -40 {}
T {in} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=twin dir=in}
L 4 -100 -20 -80 -20 {}
T {twin} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=out dir=inout}
L 4 80 -40 100 -40 {}
T {out} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=bias dir=inout}
L 4 80 0 100 0 {}
T {bias} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vdda dir=inout}
L 4 80 20 100 20 {}
T {vdda} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vssa dir=inout}
L 4 80 40 100 40 {}
T {vssa} 75 34 0 1 0.2 0.2 {}
T {@symname} -60 -90 0 0 0.3 0.3 {}
T {@name} -60 75 0 0 0.3 0.3 {}
