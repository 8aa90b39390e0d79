v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -20 -80 -20 -60 {}
L 4 20 60 20 80 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=inn dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=strobe dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdda dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=vssa dir=inout}
T {@symname} -50 -50 0 0 0.2 0.2 {}
T {@name} -50 65 0 0 0.2 0.2 {}
T {+} -55 -35 0 0 0.15 0.15 {}
T {-} -55 25 0 0 0.15 0.15 {}
T {strobe} -55 -5 0 0 0.15 0.15 {}
T {out} 55 -5 0 1 0.15 0.15 {}
