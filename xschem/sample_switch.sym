v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 -20 -60 -20 -40 {}
L 4 20 40 20 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=track dir=in}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdda dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=vssa dir=inout}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} -50 45 0 0 0.2 0.2 {}
T {in} -55 -5 0 0 0.15 0.15 {}
T {out} 55 -5 0 1 0.15 0.15 {}
T {track} 5 -35 0 0 0.15 0.15 {}
