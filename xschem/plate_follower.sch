v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -460 -80 0 0 0.3 0.3 {}
C {devices/ipin.sym} -440 -40 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -440 0 0 0 {name=p2 lab=twin}
C {devices/iopin.sym} -440 40 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -440 80 0 0 {name=p4 lab=bias}
C {devices/iopin.sym} -440 120 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -440 160 0 0 {name=p6 lab=vssa}
T {BIAS} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MB1 L=4 W=128 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -20 0 -60 0 {lab=bias}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=bias}
N 20 -30 80 -30 {lab=nb1}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l2 sig_type=std_logic lab=nb1}
N 20 30 80 30 {lab=vssa}
C {devices/lab_pin.sym} 80 30 0 1 {name=l3 sig_type=std_logic lab=vssa}
N 20 0 60 0 {lab=vssa}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=vssa}
T {16 fingers of the iref diode's 8/4 unit: 0.105 uA, the follower's unit} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 0 0 0 {name=MB1T L=1 W=128 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 440 0 400 0 {lab=bias}
C {devices/lab_pin.sym} 400 0 0 0 {name=l5 sig_type=std_logic lab=bias}
N 480 -30 540 -30 {lab=vbp}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l6 sig_type=std_logic lab=vbp}
N 480 30 540 30 {lab=nb1}
C {devices/lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=nb1}
N 480 0 520 0 {lab=vssa}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=vssa}
T {self-cascode top, as in the iref diode} 400 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 0 0 0 {name=MPB L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 900 0 860 0 {lab=vbp}
C {devices/lab_pin.sym} 860 0 0 0 {name=l9 sig_type=std_logic lab=vbp}
N 940 30 1000 30 {lab=vbp}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l10 sig_type=std_logic lab=vbp}
N 940 -30 1000 -30 {lab=vdda}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l11 sig_type=std_logic lab=vdda}
N 940 0 980 0 {lab=vdda}
C {devices/lab_pin.sym} 980 0 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {PMOS unit diode; 2/4 per 0.1 uA sets every PMOS copy} 860 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 0 0 0 {name=MPN L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1360 0 1320 0 {lab=vbp}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l13 sig_type=std_logic lab=vbp}
N 1400 30 1460 30 {lab=vbn}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l14 sig_type=std_logic lab=vbn}
N 1400 -30 1460 -30 {lab=vdda}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l15 sig_type=std_logic lab=vdda}
N 1400 0 1440 0 {lab=vdda}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {one unit into the NMOS diode} 1320 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MNB L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -20 260 -60 260 {lab=vbn}
C {devices/lab_pin.sym} -60 260 0 0 {name=l17 sig_type=std_logic lab=vbn}
N 20 230 80 230 {lab=vbn}
C {devices/lab_pin.sym} 80 230 0 1 {name=l18 sig_type=std_logic lab=vbn}
N 20 290 80 290 {lab=vssa}
C {devices/lab_pin.sym} 80 290 0 1 {name=l19 sig_type=std_logic lab=vssa}
N 20 260 60 260 {lab=vssa}
C {devices/lab_pin.sym} 60 260 0 1 {name=l20 sig_type=std_logic lab=vssa}
T {NMOS unit diode for the tails} -60 310 0 0 0.15 0.15 {}
T {INPUT PAIR} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=MT L=4 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -20 520 -60 520 {lab=vbn}
C {devices/lab_pin.sym} -60 520 0 0 {name=l21 sig_type=std_logic lab=vbn}
N 20 490 80 490 {lab=tail}
C {devices/lab_pin.sym} 80 490 0 1 {name=l22 sig_type=std_logic lab=tail}
N 20 550 80 550 {lab=vssa}
C {devices/lab_pin.sym} 80 550 0 1 {name=l23 sig_type=std_logic lab=vssa}
N 20 520 60 520 {lab=vssa}
C {devices/lab_pin.sym} 60 520 0 1 {name=l24 sig_type=std_logic lab=vssa}
T {0.3 uA tail, three units: slew against the quiescent budget} -60 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 460 520 0 0 {name=MIN1 L=0.9 W=2.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
N 440 520 400 520 {lab=out}
C {devices/lab_pin.sym} 400 520 0 0 {name=l25 sig_type=std_logic lab=out}
N 480 490 540 490 {lab=f1}
C {devices/lab_pin.sym} 540 490 0 1 {name=l26 sig_type=std_logic lab=f1}
N 480 550 540 550 {lab=tail}
C {devices/lab_pin.sym} 540 550 0 1 {name=l27 sig_type=std_logic lab=tail}
N 480 520 520 520 {lab=vssa}
C {devices/lab_pin.sym} 520 520 0 1 {name=l28 sig_type=std_logic lab=vssa}
T {native, so that the tail keeps 0.37 V or more at 0.45 V in, and the pair 0.08 V or more at 1.25 V (ff, 125 C)} 400 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 920 520 0 0 {name=MIN2 L=0.9 W=2.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
N 900 520 860 520 {lab=in}
C {devices/lab_pin.sym} 860 520 0 0 {name=l29 sig_type=std_logic lab=in}
N 940 490 1000 490 {lab=f2}
C {devices/lab_pin.sym} 1000 490 0 1 {name=l30 sig_type=std_logic lab=f2}
N 940 550 1000 550 {lab=tail}
C {devices/lab_pin.sym} 1000 550 0 1 {name=l31 sig_type=std_logic lab=tail}
N 940 520 980 520 {lab=vssa}
C {devices/lab_pin.sym} 980 520 0 1 {name=l32 sig_type=std_logic lab=vssa}
T {twin of MIN1; 2 um2 keeps the plate load near 1.5 fF} 860 570 0 0 0.15 0.15 {}
T {TWIN ON VR} 0 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=MTT L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -20 780 -60 780 {lab=vbn}
C {devices/lab_pin.sym} -60 780 0 0 {name=l33 sig_type=std_logic lab=vbn}
N 20 750 80 750 {lab=ttail}
C {devices/lab_pin.sym} 80 750 0 1 {name=l34 sig_type=std_logic lab=ttail}
N 20 810 80 810 {lab=vssa}
C {devices/lab_pin.sym} 80 810 0 1 {name=l35 sig_type=std_logic lab=vssa}
N 20 780 60 780 {lab=vssa}
C {devices/lab_pin.sym} 60 780 0 1 {name=l36 sig_type=std_logic lab=vssa}
T {one unit: the twin runs near the input devices' density} -60 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 460 780 0 0 {name=MTW L=0.9 W=2.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
N 440 780 400 780 {lab=twin}
C {devices/lab_pin.sym} 400 780 0 0 {name=l37 sig_type=std_logic lab=twin}
N 480 750 540 750 {lab=vdda}
C {devices/lab_pin.sym} 540 750 0 1 {name=l38 sig_type=std_logic lab=vdda}
N 480 810 540 810 {lab=ttail}
C {devices/lab_pin.sym} 540 810 0 1 {name=l39 sig_type=std_logic lab=ttail}
N 480 780 520 780 {lab=vssa}
C {devices/lab_pin.sym} 520 780 0 1 {name=l40 sig_type=std_logic lab=vssa}
T {copy of MIN2 on vr, so that the strobe's kick stays common-mode} 400 830 0 0 0.15 0.15 {}
T {FOLDED CASCODE} 0 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=MF1 L=4 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -20 1040 -60 1040 {lab=vbp}
C {devices/lab_pin.sym} -60 1040 0 0 {name=l41 sig_type=std_logic lab=vbp}
N 20 1070 80 1070 {lab=f1}
C {devices/lab_pin.sym} 80 1070 0 1 {name=l42 sig_type=std_logic lab=f1}
N 20 1010 80 1010 {lab=vdda}
C {devices/lab_pin.sym} 80 1010 0 1 {name=l43 sig_type=std_logic lab=vdda}
N 20 1040 60 1040 {lab=vdda}
C {devices/lab_pin.sym} 60 1040 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {two units: 0.2 uA against 0.15 uA from the pair} -60 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1040 0 0 {name=MF2 L=4 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 440 1040 400 1040 {lab=vbp}
C {devices/lab_pin.sym} 400 1040 0 0 {name=l45 sig_type=std_logic lab=vbp}
N 480 1070 540 1070 {lab=f2}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l46 sig_type=std_logic lab=f2}
N 480 1010 540 1010 {lab=vdda}
C {devices/lab_pin.sym} 540 1010 0 1 {name=l47 sig_type=std_logic lab=vdda}
N 480 1040 520 1040 {lab=vdda}
C {devices/lab_pin.sym} 520 1040 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {as MF1} 400 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 1040 0 0 {name=MC1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 900 1040 860 1040 {lab=vbp}
C {devices/lab_pin.sym} 860 1040 0 0 {name=l49 sig_type=std_logic lab=vbp}
N 940 1070 1000 1070 {lab=d1}
C {devices/lab_pin.sym} 1000 1070 0 1 {name=l50 sig_type=std_logic lab=d1}
N 940 1010 1000 1010 {lab=f1}
C {devices/lab_pin.sym} 1000 1010 0 1 {name=l51 sig_type=std_logic lab=f1}
N 940 1040 980 1040 {lab=vdda}
C {devices/lab_pin.sym} 980 1040 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {self-cascode on the unit gate: wide and short, so the fold sits 0.25 V under vdda} 860 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 1040 0 0 {name=MC2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1360 1040 1320 1040 {lab=vbp}
C {devices/lab_pin.sym} 1320 1040 0 0 {name=l53 sig_type=std_logic lab=vbp}
N 1400 1070 1460 1070 {lab=o1}
C {devices/lab_pin.sym} 1460 1070 0 1 {name=l54 sig_type=std_logic lab=o1}
N 1400 1010 1460 1010 {lab=f2}
C {devices/lab_pin.sym} 1460 1010 0 1 {name=l55 sig_type=std_logic lab=f2}
N 1400 1040 1440 1040 {lab=vdda}
C {devices/lab_pin.sym} 1440 1040 0 1 {name=l56 sig_type=std_logic lab=vdda}
T {as MC1} 1320 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=MM1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -20 1300 -60 1300 {lab=d1}
C {devices/lab_pin.sym} -60 1300 0 0 {name=l57 sig_type=std_logic lab=d1}
N 20 1270 80 1270 {lab=m1}
C {devices/lab_pin.sym} 80 1270 0 1 {name=l58 sig_type=std_logic lab=m1}
N 20 1330 80 1330 {lab=vssa}
C {devices/lab_pin.sym} 80 1330 0 1 {name=l59 sig_type=std_logic lab=vssa}
N 20 1300 60 1300 {lab=vssa}
C {devices/lab_pin.sym} 60 1300 0 1 {name=l60 sig_type=std_logic lab=vssa}
T {bottom mirror, long for output resistance} -60 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 1300 0 0 {name=MM1T L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 440 1300 400 1300 {lab=d1}
C {devices/lab_pin.sym} 400 1300 0 0 {name=l61 sig_type=std_logic lab=d1}
N 480 1270 540 1270 {lab=d1}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l62 sig_type=std_logic lab=d1}
N 480 1330 540 1330 {lab=m1}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l63 sig_type=std_logic lab=m1}
N 480 1300 520 1300 {lab=vssa}
C {devices/lab_pin.sym} 520 1300 0 1 {name=l64 sig_type=std_logic lab=vssa}
T {self-cascode top} 400 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 1300 0 0 {name=MM2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 900 1300 860 1300 {lab=d1}
C {devices/lab_pin.sym} 860 1300 0 0 {name=l65 sig_type=std_logic lab=d1}
N 940 1270 1000 1270 {lab=m2}
C {devices/lab_pin.sym} 1000 1270 0 1 {name=l66 sig_type=std_logic lab=m2}
N 940 1330 1000 1330 {lab=vssa}
C {devices/lab_pin.sym} 1000 1330 0 1 {name=l67 sig_type=std_logic lab=vssa}
N 940 1300 980 1300 {lab=vssa}
C {devices/lab_pin.sym} 980 1300 0 1 {name=l68 sig_type=std_logic lab=vssa}
T {as MM1} 860 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 1300 0 0 {name=MM2T L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1360 1300 1320 1300 {lab=d1}
C {devices/lab_pin.sym} 1320 1300 0 0 {name=l69 sig_type=std_logic lab=d1}
N 1400 1270 1460 1270 {lab=o1}
C {devices/lab_pin.sym} 1460 1270 0 1 {name=l70 sig_type=std_logic lab=o1}
N 1400 1330 1460 1330 {lab=m2}
C {devices/lab_pin.sym} 1460 1330 0 1 {name=l71 sig_type=std_logic lab=m2}
N 1400 1300 1440 1300 {lab=vssa}
C {devices/lab_pin.sym} 1440 1300 0 1 {name=l72 sig_type=std_logic lab=vssa}
T {as MM1T} 1320 1350 0 0 0.15 0.15 {}
T {OUTPUT} 0 1480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1560 0 0 {name=MO L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -20 1560 -60 1560 {lab=o1}
C {devices/lab_pin.sym} -60 1560 0 0 {name=l73 sig_type=std_logic lab=o1}
N 20 1530 80 1530 {lab=out}
C {devices/lab_pin.sym} 80 1530 0 1 {name=l74 sig_type=std_logic lab=out}
N 20 1590 80 1590 {lab=vssa}
C {devices/lab_pin.sym} 80 1590 0 1 {name=l75 sig_type=std_logic lab=vssa}
N 20 1560 60 1560 {lab=vssa}
C {devices/lab_pin.sym} 60 1560 0 1 {name=l76 sig_type=std_logic lab=vssa}
T {sinks the source's dumped current; short for a far second pole} -60 1610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1560 0 0 {name=MOS L=4 W=56 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 440 1560 400 1560 {lab=vbp}
C {devices/lab_pin.sym} 400 1560 0 0 {name=l77 sig_type=std_logic lab=vbp}
N 480 1590 540 1590 {lab=out}
C {devices/lab_pin.sym} 540 1590 0 1 {name=l78 sig_type=std_logic lab=out}
N 480 1530 540 1530 {lab=vdda}
C {devices/lab_pin.sym} 540 1530 0 1 {name=l79 sig_type=std_logic lab=vdda}
N 480 1560 520 1560 {lab=vdda}
C {devices/lab_pin.sym} 520 1560 0 1 {name=l80 sig_type=std_logic lab=vdda}
T {28 units, about 3 uA: sources 2.1 uA and leaves 0.8 uA or more in MO for its gm} 400 1610 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1820 0 0 {name=CC model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
N 0 1790 60 1790 {lab=out}
C {devices/lab_pin.sym} 60 1790 0 1 {name=l81 sig_type=std_logic lab=out}
N 0 1850 60 1850 {lab=o1}
C {devices/lab_pin.sym} 60 1850 0 1 {name=l82 sig_type=std_logic lab=o1}
T {Miller capacitor, 29 to 40 fF over corners: a 6 MHz loop that keeps 45 degrees while MO runs on 0.8 uA} -60 1870 0 0 0.15 0.15 {}
