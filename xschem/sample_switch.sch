v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {GATE DRIVE} 60 -240 0 0 0.3 0.3 {}
T {TRACK SWITCH, TWO GATES IN SERIES} 660 -240 0 0 0.3 0.3 {}
T {The plate-side gate opens two inverter delays before the input-side gate.
Its channel charge then splits between the plate and a middle node that is
still tied to the source, and the input-side charge never reaches the plate.
The middle node floats in hold, so the stack leaks far less than one gate.} 660 220 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -60 0 0 {name=p1 lab=in}
C {devices/opin.sym} -140 -20 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -200 20 0 0 {name=p3 lab=track}
C {devices/iopin.sym} -140 60 0 0 {name=p4 lab=vdda}
C {devices/iopin.sym} -140 100 0 0 {name=p5 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the plate-side pfet gates} 140 -160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l1 lab=track}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l2 lab=vdda}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l3 lab=track_n}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet for equal edges} 140 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 80 100 0 0 {name=l5 lab=track}
C {devices/lab_pin.sym} 120 70 0 0 {name=l6 lab=track_n}
C {devices/lab_pin.sym} 120 130 0 0 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 120 100 0 0 {name=l8 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives nfet gates and the late pair} 440 -160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l9 lab=track_n}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l10 lab=vdda}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l11 lab=track_a}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l12 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} 440 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 100 0 0 {name=l13 lab=track_n}
C {devices/lab_pin.sym} 420 70 0 0 {name=l14 lab=track_a}
C {devices/lab_pin.sym} 420 130 0 0 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 420 100 0 0 {name=l16 lab=vssa}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -100 0 0 {name=M5 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low Vt, wide: its charge stays off the plate,
so it carries most of the on-conductance} 740 -180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l17 lab=late_n}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l18 lab=in}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l19 lab=mid}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l20 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 0 {name=M6 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {low Vt, half the pfet width for equal conductance} 740 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 680 100 0 0 {name=l21 lab=late_a}
C {devices/lab_pin.sym} 720 70 0 0 {name=l22 lab=in}
C {devices/lab_pin.sym} 720 130 0 0 {name=l23 lab=mid}
C {devices/lab_pin.sym} 720 100 0 0 {name=l24 lab=vssa}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -100 0 0 {name=M7 L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {small for a small pedestal, still
about 5 kohm at 0.85 V, 1.62 V, ss, -40 C} 1040 -160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l25 lab=track_n}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l26 lab=mid}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l27 lab=out}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l28 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=M8 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {half the pfet width} 1040 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 100 0 0 {name=l29 lab=track_a}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l30 lab=mid}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l31 lab=out}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l32 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the input-side pfet gates} 140 -460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l33 lab=track_a}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l34 lab=vdda}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l35 lab=late_n}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l36 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 100 -280 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} 140 -250 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 80 -280 0 0 {name=l37 lab=track_a}
C {devices/lab_pin.sym} 120 -310 0 0 {name=l38 lab=late_n}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l39 lab=vssa}
C {devices/lab_pin.sym} 120 -280 0 0 {name=l40 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the input-side nfet gates} 440 -460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l41 lab=late_n}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l42 lab=vdda}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l43 lab=late_a}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l44 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 -280 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} 440 -250 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l45 lab=late_n}
C {devices/lab_pin.sym} 420 -310 0 0 {name=l46 lab=late_a}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l47 lab=vssa}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l48 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C1 model=cap_mim_m3_1 W=17.3 L=17.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l91 lab=mid}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l92 lab=vssa}
T {0.6 pF on mid: the input gate dumps its charge here
when it opens, and a small mid node would jump 0.25 V
and leak back through the open plate gate (ff, 125 C, 1.62 V)} 1240 50 0 0 0.15 0.15 {}
