v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STROBE BUFFERS} -40 -720 0 0 0.3 0.3 {}
T {FIRST STAGE} 560 -720 0 0 0.3 0.3 {}
T {The tail and both drains return to vdda between strobes, so the input pair
is off and holds no channel charge. At the strobe the channel forms in a few
hundred picoseconds and the model hands 40 % of its charge to the drains,
which rise about 0.8 V above vdda before the pair pulls them down.} 560 -820 0 0 0.2 0.2 {}
T {LATCH} -40 -300 0 0 0.3 0.3 {}
T {M11 and M12 decide: a pull-up path opens once dn or dp falls a pfet
threshold below vdda, when the first stage has a gain near 15. M17 and M18
only hold the outputs low, and the cross-coupled pairs are low-Vt because
regular devices leave both outputs near 0.55 V at ss, 1.62 V, -40 C for
several nanoseconds after a small input.} -40 -420 0 0 0.2 0.2 {}
T {OUTPUT LATCH} -40 100 0 0 0.3 0.3 {}
T {The inverters keep the NAND latch's state off outp and outn, whose load would
otherwise depend on the previous decision. The latch holds its state when the
first latch has not decided by the end of the strobe.} -40 130 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -560 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -300 -520 0 0 {name=p3 lab=strobe}
C {devices/opin.sym} -240 -480 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -240 -440 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -240 -400 0 0 {name=p6 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {light load on the kit buffer} 40 -660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l1 lab=strobe}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l2 lab=vdda}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l3 lab=clk_n}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} 40 -400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l5 lab=strobe}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l6 lab=clk_n}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l8 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=M3 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives about 80 fF of gates} 340 -660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l9 lab=clk_n}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l10 lab=vdda}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l11 lab=clk}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l12 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 -450 0 0 {name=M4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} 340 -400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l13 lab=clk_n}
C {devices/lab_pin.sym} 320 -480 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 320 -420 0 0 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l16 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=M5 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {returns the tail and the
plates' charge within a clock} 640 -660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l17 lab=clk}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l18 lab=vdda}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l20 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 -450 0 0 {name=M6 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {a switch: the pair sets its
own current, for speed at ss} 640 -400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l21 lab=clk}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l22 lab=tail}
C {devices/lab_pin.sym} 620 -420 0 0 {name=l23 lab=vssa}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l24 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=M7 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge, settles dn to 1 mV
before the read at ss, -40 C; long,
because the drain overshoot turns it
on backwards and a short one adds
its threshold to the offset} 940 -700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l25 lab=clk}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l26 lab=vdda}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l27 lab=dn}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l28 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=M8 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as M7} 1240 -660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l29 lab=clk}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l30 lab=vdda}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l31 lab=dp}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l32 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 900 -450 0 0 {name=M9 L=2 W=88 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {176 um2 sets 0.36 mV of the offset sigma;
its hold capacitance, 0.29 pF at 0.85 V and
ss, is the limit. Regular Vt for the lowest
mismatch, L=2 for 6 % less capacitance a
um2 than L=1} 940 -410 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 -450 0 0 {name=l33 lab=inp}
C {devices/lab_pin.sym} 920 -480 0 0 {name=l34 lab=dn}
C {devices/lab_pin.sym} 920 -420 0 0 {name=l35 lab=tail}
C {devices/lab_pin.sym} 920 -450 0 0 {name=l36 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -450 0 0 {name=M10 L=2 W=88 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as M9} 1240 -400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 -450 0 0 {name=l37 lab=inn}
C {devices/lab_pin.sym} 1220 -480 0 0 {name=l38 lab=dp}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l39 lab=tail}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l40 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M11 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {16 um2: after the first-stage gain of
about 15 it adds 0.1 mV of offset sigma} 40 -260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l41 lab=dn}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l42 lab=vdda}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l43 lab=xp}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l44 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M12 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as M11} 340 -260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l45 lab=dp}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l46 lab=vdda}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l47 lab=xn}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l48 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=M13 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low Vt for gain at mid-rail; behind
M11, its threshold reaches the input
at 1/200, so the wider spread costs
0.03 mV} 640 -270 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l49 lab=outn}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l50 lab=xp}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l51 lab=outp}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l52 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -200 0 0 {name=M14 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same as M13} 940 -260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l53 lab=outp}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l54 lab=xn}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l55 lab=outn}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l56 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -50 0 0 {name=M15 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {low Vt, half the pfet} 640 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l57 lab=outn}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l58 lab=outp}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l59 lab=vssa}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l60 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -50 0 0 {name=M16 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {same as M15} 940 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l61 lab=outp}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l62 lab=outn}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l63 lab=vssa}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l64 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -50 0 0 {name=M17 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds outp low until dn falls;
strong, so M13 and M14 count little} 1240 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l65 lab=dn}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l66 lab=outp}
C {devices/lab_pin.sym} 1220 -20 0 0 {name=l67 lab=vssa}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=l68 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -50 0 0 {name=M18 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as M17} 1540 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 -50 0 0 {name=l69 lab=dp}
C {devices/lab_pin.sym} 1520 -80 0 0 {name=l70 lab=outn}
C {devices/lab_pin.sym} 1520 -20 0 0 {name=l71 lab=vssa}
C {devices/lab_pin.sym} 1520 -50 0 0 {name=l72 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M19 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {empties xp between strobes: left
high, it moved the next threshold
by 1 mV; weak, so it barely fights M11} 40 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l73 lab=dn}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l74 lab=xp}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l75 lab=vssa}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l76 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 300 -50 0 0 {name=M20 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as M19} 340 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l77 lab=dp}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l78 lab=xn}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l79 lab=vssa}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l80 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same load on outp whatever the state} 40 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 250 0 0 {name=l81 lab=outp}
C {devices/lab_pin.sym} 20 220 0 0 {name=l82 lab=vdda}
C {devices/lab_pin.sym} 20 280 0 0 {name=l83 lab=set_n}
C {devices/lab_pin.sym} 20 250 0 0 {name=l84 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} 40 450 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 400 0 0 {name=l85 lab=outp}
C {devices/lab_pin.sym} 20 370 0 0 {name=l86 lab=set_n}
C {devices/lab_pin.sym} 20 430 0 0 {name=l87 lab=vssa}
C {devices/lab_pin.sym} 20 400 0 0 {name=l88 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as M21} 340 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 250 0 0 {name=l89 lab=outn}
C {devices/lab_pin.sym} 320 220 0 0 {name=l90 lab=vdda}
C {devices/lab_pin.sym} 320 280 0 0 {name=l91 lab=reset_n}
C {devices/lab_pin.sym} 320 250 0 0 {name=l92 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M24 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as M22} 340 450 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 400 0 0 {name=l93 lab=outn}
C {devices/lab_pin.sym} 320 370 0 0 {name=l94 lab=reset_n}
C {devices/lab_pin.sym} 320 430 0 0 {name=l95 lab=vssa}
C {devices/lab_pin.sym} 320 400 0 0 {name=l96 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NAND of set_n and q_n} 640 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 250 0 0 {name=l97 lab=set_n}
C {devices/lab_pin.sym} 620 220 0 0 {name=l98 lab=vdda}
C {devices/lab_pin.sym} 620 280 0 0 {name=l99 lab=q}
C {devices/lab_pin.sym} 620 250 0 0 {name=l100 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as M25} 940 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 250 0 0 {name=l101 lab=q_n}
C {devices/lab_pin.sym} 920 220 0 0 {name=l102 lab=vdda}
C {devices/lab_pin.sym} 920 280 0 0 {name=l103 lab=q}
C {devices/lab_pin.sym} 920 250 0 0 {name=l104 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series pair, twice the single nfet} 640 450 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 400 0 0 {name=l105 lab=set_n}
C {devices/lab_pin.sym} 620 370 0 0 {name=l106 lab=q}
C {devices/lab_pin.sym} 620 430 0 0 {name=l107 lab=q_stack}
C {devices/lab_pin.sym} 620 400 0 0 {name=l108 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as M27} 940 450 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 400 0 0 {name=l109 lab=q_n}
C {devices/lab_pin.sym} 920 370 0 0 {name=l110 lab=q_stack}
C {devices/lab_pin.sym} 920 430 0 0 {name=l111 lab=vssa}
C {devices/lab_pin.sym} 920 400 0 0 {name=l112 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NAND of reset_n and q, twin of M25} 1240 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l113 lab=reset_n}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l114 lab=vdda}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l115 lab=q_n}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l116 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as M25} 1540 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l117 lab=q}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l118 lab=vdda}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l119 lab=q_n}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l120 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as M27} 1240 450 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l121 lab=reset_n}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l122 lab=q_n}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l123 lab=q_n_stack}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l124 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as M27} 1540 450 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l125 lab=q}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l126 lab=q_n_stack}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l127 lab=vssa}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l128 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output inverter for a gate and a wire} 1840 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l129 lab=q_n}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l130 lab=vdda}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l131 lab=out}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l132 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} 1840 450 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l133 lab=q_n}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l134 lab=out}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l135 lab=vssa}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l136 lab=vssa}
