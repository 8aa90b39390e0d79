v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STROBE BUFFERS} -40 -720 0 0 0.3 0.3 {}
T {FIRST STAGE} 560 -720 0 0 0.3 0.3 {}
T {The tail node is pulled to vdda between strobes, so the input pair is off
and each plate sees the same gate charge before every decision. A floating
tail would remember the last decision and leave up to 17 mV on one plate.} 560 -800 0 0 0.2 0.2 {}
T {LATCH} -40 -300 0 0 0.3 0.3 {}
T {OUTPUT LATCH} -40 100 0 0 0.3 0.3 {}
T {Both latch outputs are low between strobes, which holds this NOR latch.} -40 130 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -560 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -300 -520 0 0 {name=p3 lab=strobe}
C {devices/opin.sym} -240 -480 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -240 -440 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -240 -400 0 0 {name=p6 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the latch tail and M3} 40 -660 0 0 0.15 0.15 {}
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

C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the first stage, about 30 fF} 340 -660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l9 lab=clk_n}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l10 lab=vdda}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l11 lab=clk}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l12 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 -450 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} 340 -400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l13 lab=clk_n}
C {devices/lab_pin.sym} 320 -480 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 320 -420 0 0 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l16 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {returns the tail to vdda, and the plates' charge
with it, well inside one clock period} 640 -660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l17 lab=clk}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l18 lab=vdda}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l20 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 -450 0 0 {name=M6 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long enough to keep the input pair near
moderate inversion, for first-stage gain} 640 -400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l21 lab=clk}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l22 lab=tail}
C {devices/lab_pin.sym} 620 -420 0 0 {name=l23 lab=vssa}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l24 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge, long so that its turn-off
mismatch stays out of the offset} 940 -660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l25 lab=clk}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l26 lab=vdda}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l27 lab=dn}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l28 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as M7} 1240 -660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l29 lab=clk}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l30 lab=vdda}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l31 lab=dp}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l32 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 900 -450 0 0 {name=M9 L=2 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {120 um2 for 0.43 mV pair sigma, regular Vt
for its lower mismatch, L=2 because L=1 leaves
charge on the plate at -40 C} 940 -400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 -450 0 0 {name=l33 lab=inp}
C {devices/lab_pin.sym} 920 -480 0 0 {name=l34 lab=dn}
C {devices/lab_pin.sym} 920 -420 0 0 {name=l35 lab=tail}
C {devices/lab_pin.sym} 920 -450 0 0 {name=l36 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -450 0 0 {name=M10 L=2 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as M9} 1240 -400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 -450 0 0 {name=l37 lab=inn}
C {devices/lab_pin.sym} 1220 -480 0 0 {name=l38 lab=dp}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l39 lab=tail}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l40 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M11 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {wide, so that it does not slow the regeneration} 40 -260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l41 lab=clk_n}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l42 lab=vdda}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l43 lab=top}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l44 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M12 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {sets most of the offset that the first stage
does not: 0.5 um long for matching} 340 -260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l45 lab=outn}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l46 lab=top}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l47 lab=outp}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l48 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M13 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as M12} 640 -260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l49 lab=outp}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l50 lab=top}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l51 lab=outn}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l52 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 -50 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the latch pfet} 340 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l53 lab=outn}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l54 lab=outp}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l55 lab=vssa}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l56 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as M14} 640 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l57 lab=outp}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l58 lab=outn}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l59 lab=vssa}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l60 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 900 -50 0 0 {name=M16 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds outp low until dn falls, and
wide and long for matching} 940 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l61 lab=dn}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l62 lab=outp}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l63 lab=vssa}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l64 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -50 0 0 {name=M17 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as M16} 1240 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l65 lab=dp}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l66 lab=outn}
C {devices/lab_pin.sym} 1220 -20 0 0 {name=l67 lab=vssa}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=l68 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NOR of outn and q_n} 40 160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 200 0 0 {name=l69 lab=outn}
C {devices/lab_pin.sym} 20 170 0 0 {name=l70 lab=vdda}
C {devices/lab_pin.sym} 20 230 0 0 {name=l71 lab=q_pull}
C {devices/lab_pin.sym} 20 200 0 0 {name=l72 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pfet of the NOR} 40 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 350 0 0 {name=l73 lab=q_n}
C {devices/lab_pin.sym} 20 320 0 0 {name=l74 lab=q_pull}
C {devices/lab_pin.sym} 20 380 0 0 {name=l75 lab=q}
C {devices/lab_pin.sym} 20 350 0 0 {name=l76 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 350 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, the NOR pulls down fast} 340 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 350 0 0 {name=l77 lab=outn}
C {devices/lab_pin.sym} 320 320 0 0 {name=l78 lab=q}
C {devices/lab_pin.sym} 320 380 0 0 {name=l79 lab=vssa}
C {devices/lab_pin.sym} 320 350 0 0 {name=l80 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as M20} 640 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 350 0 0 {name=l81 lab=q_n}
C {devices/lab_pin.sym} 620 320 0 0 {name=l82 lab=q}
C {devices/lab_pin.sym} 620 380 0 0 {name=l83 lab=vssa}
C {devices/lab_pin.sym} 620 350 0 0 {name=l84 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NOR of outp and q, twin of M18} 940 160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 200 0 0 {name=l85 lab=outp}
C {devices/lab_pin.sym} 920 170 0 0 {name=l86 lab=vdda}
C {devices/lab_pin.sym} 920 230 0 0 {name=l87 lab=q_n_pull}
C {devices/lab_pin.sym} 920 200 0 0 {name=l88 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 900 350 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as M19} 940 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 350 0 0 {name=l89 lab=q}
C {devices/lab_pin.sym} 920 320 0 0 {name=l90 lab=q_n_pull}
C {devices/lab_pin.sym} 920 380 0 0 {name=l91 lab=q_n}
C {devices/lab_pin.sym} 920 350 0 0 {name=l92 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=M24 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as M20} 1240 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l93 lab=outp}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l94 lab=q_n}
C {devices/lab_pin.sym} 1220 380 0 0 {name=l95 lab=vssa}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l96 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1500 350 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as M20} 1540 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 350 0 0 {name=l97 lab=q}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l98 lab=q_n}
C {devices/lab_pin.sym} 1520 380 0 0 {name=l99 lab=vssa}
C {devices/lab_pin.sym} 1520 350 0 0 {name=l100 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=M26 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output inverter for a gate and a wire} 1540 -260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l101 lab=q_n}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l102 lab=vdda}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l103 lab=out}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l104 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -50 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet} 1540 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 -50 0 0 {name=l105 lab=q_n}
C {devices/lab_pin.sym} 1520 -80 0 0 {name=l106 lab=out}
C {devices/lab_pin.sym} 1520 -20 0 0 {name=l107 lab=vssa}
C {devices/lab_pin.sym} 1520 -50 0 0 {name=l108 lab=vssa}
