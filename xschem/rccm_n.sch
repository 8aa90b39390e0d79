v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -460 -640 0 0 0.3 0.3 {}
C {devices/iopin.sym} -440 -580 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -440 -540 0 0 {name=p2 lab=vssa}

T {MIRROR} 120 -700 0 0 0.3 0.3 {}
T {Reference stack M1a/M1b with its self-cascode top M3, copy stack M2a/M2b. Each stack is one
40 um long channel drawn as two 20 um units of four 8 um fingers.} 120 -670 0 0 0.18 0.18 {}
N 180 -140 420 -140 {lab=vssa}
N 180 -170 180 -140 {lab=vssa}
N 420 -170 420 -140 {lab=vssa}
C {devices/lab_pin.sym} 180 -140 0 1 {name=l1 sig_type=std_logic lab=vssa}

C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 1 {name=M1a L=20 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 1 {name=l2 sig_type=std_logic lab=vssa}
T {1280 um2 a stack for 0.23 % sigma
against the copy at gm/Id 13 (tt);
at L = 28 it was 0.30 % in 30 samples} -80 -190 0 0 0.15 0.15 {}
N 180 -230 180 -270 {lab=ma}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 1 {name=M1b L=20 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l3 sig_type=std_logic lab=vssa}
T {ref pin between 0.60 V (ff)
and 0.70 V (ss_cold)} -80 -290 0 0 0.15 0.15 {}
N 180 -330 180 -350 {lab=a}
N 180 -350 180 -370 {lab=a}
N 180 -350 120 -350 {lab=a}
C {devices/lab_pin.sym} 120 -350 0 1 {name=l4 sig_type=std_logic lab=a}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -400 0 1 {name=M3 L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -400 0 1 {name=l5 sig_type=std_logic lab=vssa}
T {self-cascode top, sets 0.19 to 0.27 V
across the stack over the corners} -80 -420 0 0 0.15 0.15 {}
N 180 -430 180 -470 {lab=ref}
N 180 -470 300 -470 {lab=ref}
N 220 -200 300 -200 {lab=ref}
N 300 -200 380 -200 {lab=ref}
N 220 -300 300 -300 {lab=ref}
N 300 -300 380 -300 {lab=ref}
N 220 -400 300 -400 {lab=ref}
N 300 -200 300 -300 {lab=ref}
N 300 -300 300 -400 {lab=ref}
N 300 -400 300 -470 {lab=ref}
N 300 -470 300 -510 {lab=ref}
C {devices/iopin.sym} 300 -510 3 0 {name=p3 lab=ref}

C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M2a L=20 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l6 sig_type=std_logic lab=vssa}
T {copy stack, equal to M1a/M1b} 450 -190 0 0 0.15 0.15 {}
N 420 -230 420 -270 {lab=mb}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=M2b L=20 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l7 sig_type=std_logic lab=vssa}
N 420 -330 420 -380 {lab=b}
N 420 -380 420 -420 {lab=b}
N 420 -380 620 -380 {lab=b}
N 620 -380 620 -420 {lab=b}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l8 sig_type=std_logic lab=b}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -450 0 0 {name=M4 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l9 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 380 -450 0 1 {name=l10 sig_type=std_logic lab=go}
T {output cascode, low Vt for headroom
at 0.45 V out; 16 um2 so that its threshold
mismatch against M5, which steps b at every
hand-over, halves q's spread over mismatch} 440 -470 0 0 0.15 0.15 {}
N 420 -480 420 -540 {lab=out}
C {devices/iopin.sym} 420 -540 3 0 {name=p4 lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -450 0 0 {name=M5 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l11 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 580 -450 0 1 {name=l12 sig_type=std_logic lab=gd}
T {dummy cascode, equal to M4} 640 -440 0 0 0.15 0.15 {}
N 620 -480 620 -510 {lab=dum}
N 620 -510 620 -540 {lab=dum}
N 620 -510 680 -510 {lab=dum}
N 680 -510 720 -510 {lab=dum}
N 680 -480 680 -510 {lab=dum}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -570 0 0 {name=M6a L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l13 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l14 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 580 -570 0 1 {name=l59 sig_type=std_logic lab=pb}
T {dummy load: ten times M12, about 5 uA at
tt and never below 1.7 uA at ss_cold} 640 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -480 0 0 {name=M6b L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -480 0 0 {name=l60 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 720 -450 0 0 {name=l61 sig_type=std_logic lab=vssa}
T {clamp diode takes the excess and holds the
dummy drain at 0.83 to 1.08 V whatever vdda;
with a diode to vdda, b moved between the two
states with the supply and q reached -1 fC at 1.98 V} 740 -500 0 0 0.15 0.15 {}

T {REGULATION AMPLIFIER} 840 -700 0 0 0.3 0.3 {}
T {Holds b at a. The inputs sit near 0.2 V, so the pair is PMOS. The threshold mismatch of M4
against M5 steps b at each hand-over, which this slow loop recovers over microseconds: q moves
0.19 fC per mV.} 840 -670 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -520 0 0 {name=M11 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 -520 0 1 {name=l15 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1000 -550 0 0 {name=l16 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1000 -520 0 0 {name=l17 sig_type=std_logic lab=vdda}
T {tail, equal to M12 (0.5 uA)} 1020 -540 0 0 0.15 0.15 {}
N 1000 -490 1000 -460 {lab=t}
N 920 -460 1000 -460 {lab=t}
N 1000 -460 1120 -460 {lab=t}
N 920 -460 920 -430 {lab=t}
N 1120 -460 1120 -430 {lab=t}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=M7 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -400 0 1 {name=l18 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l19 sig_type=std_logic lab=vdda}
T {input pair, regular Vt for headroom
at 125 C. 16 um2 for 2 mV offset sigma} 700 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=M8 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -400 0 1 {name=l20 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l21 sig_type=std_logic lab=vdda}
N 920 -370 920 -350 {lab=x}
N 920 -350 920 -330 {lab=x}
N 880 -300 880 -350 {lab=x}
N 880 -350 920 -350 {lab=x}
N 1080 -300 1000 -300 {lab=x}
N 1000 -300 1000 -350 {lab=x}
N 1000 -350 920 -350 {lab=x}
N 1120 -370 1120 -350 {lab=amp}
N 1120 -350 1120 -330 {lab=amp}
N 1120 -350 1200 -350 {lab=amp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -300 0 0 {name=M9 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l22 sig_type=std_logic lab=vssa}
T {mirror load, long for gain} 700 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -300 0 0 {name=M10 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l23 sig_type=std_logic lab=vssa}
N 920 -270 920 -240 {lab=vssa}
N 920 -240 1120 -240 {lab=vssa}
N 1120 -240 1120 -270 {lab=vssa}
C {devices/lab_pin.sym} 920 -240 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -280 0 0 {name=C1 model=cap_mim_m3_1 W=56 L=56 MF=1 spiceprefix=X}
N 1200 -350 1200 -310 {lab=amp}
C {devices/lab_pin.sym} 1200 -350 0 0 {name=l25 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 1200 -250 0 0 {name=l26 sig_type=std_logic lab=vssa}
T {6.3 pF, sets the dominant pole} 1220 -290 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -520 0 0 {name=M12 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -550 0 0 {name=l27 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1320 -520 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {tail bias diode} 1340 -540 0 0 0.15 0.15 {}
N 1320 -490 1320 -470 {lab=pb}
N 1320 -470 1320 -450 {lab=pb}
N 1280 -520 1280 -470 {lab=pb}
N 1280 -470 1320 -470 {lab=pb}
C {devices/lab_pin.sym} 1320 -470 0 0 {name=l29 sig_type=std_logic lab=pb}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -420 0 0 {name=M13 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -420 0 1 {name=l30 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1320 -420 0 0 {name=l31 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1320 -390 0 0 {name=l32 sig_type=std_logic lab=vssa}
T {bias from the reference, about 0.5 uA} 1340 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -250 0 0 {name=CF L=20 W=120 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -250 0 1 {name=l33 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1320 -280 0 0 {name=l34 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1320 -250 0 0 {name=l35 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1320 -220 0 0 {name=l36 sig_type=std_logic lab=vssa}
T {about 19 pF on ref: the copy stack couples
each edge's step on b into ref, which drifts
with its 0.5 us time constant; this halves it} 1340 -260 0 0 0.15 0.15 {}

T {REPLICA} 1560 -700 0 0 0.3 0.3 {}
T {Same arrangement as in rccm_p: a full-size replica of the output cascode at the copy's
operating point, so rep follows amp within a few mV and precharges each incoming gate.} 1560 -670 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=R2 L=14 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -200 0 1 {name=l37 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l38 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l39 sig_type=std_logic lab=vssa}
T {replica copy, the copy's W/L in one device} 1640 -190 0 0 0.15 0.15 {}
N 1620 -230 1620 -250 {lab=br}
N 1620 -250 1620 -270 {lab=br}
C {devices/lab_pin.sym} 1620 -250 0 0 {name=l40 sig_type=std_logic lab=br}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -300 0 0 {name=R4 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -300 0 1 {name=l41 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l42 sig_type=std_logic lab=vssa}
T {replica cascode, equal to M4} 1640 -300 0 0 0.15 0.15 {}
N 1620 -330 1620 -350 {lab=dr}
N 1620 -350 1620 -370 {lab=dr}
N 1580 -400 1580 -350 {lab=dr}
N 1580 -350 1620 -350 {lab=dr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -400 0 0 {name=R6 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l43 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l44 sig_type=std_logic lab=vdda}
T {replica load diode} 1640 -410 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 -520 0 0 {name=R11 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1860 -520 0 1 {name=l45 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1900 -550 0 0 {name=l46 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1900 -520 0 0 {name=l47 sig_type=std_logic lab=vdda}
T {tail, 2x M12: 1.1 uA at tt, 1.6 uA at ff_hot} 1920 -540 0 0 0.15 0.15 {}
N 1900 -490 1900 -460 {lab=tr}
N 1820 -460 1900 -460 {lab=tr}
N 1900 -460 2020 -460 {lab=tr}
N 1820 -460 1820 -430 {lab=tr}
N 2020 -460 2020 -430 {lab=tr}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=R7 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -400 0 1 {name=l48 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1820 -400 0 0 {name=l49 sig_type=std_logic lab=vdda}
T {replica amplifier, as the main one} 1840 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=R8 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -400 0 1 {name=l50 sig_type=std_logic lab=br}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l51 sig_type=std_logic lab=vdda}
N 1820 -370 1820 -350 {lab=xr}
N 1820 -350 1820 -330 {lab=xr}
N 1780 -300 1780 -350 {lab=xr}
N 1780 -350 1820 -350 {lab=xr}
N 1980 -300 1900 -300 {lab=xr}
N 1900 -300 1900 -350 {lab=xr}
N 1900 -350 1820 -350 {lab=xr}
N 2020 -370 2020 -350 {lab=rep}
N 2020 -350 2020 -330 {lab=rep}
N 2020 -350 2100 -350 {lab=rep}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -300 0 0 {name=R9 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l52 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -300 0 0 {name=R10 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l53 sig_type=std_logic lab=vssa}
N 1820 -270 1820 -240 {lab=vssa}
N 1820 -240 2020 -240 {lab=vssa}
N 2020 -240 2020 -270 {lab=vssa}
C {devices/lab_pin.sym} 1820 -240 0 1 {name=l54 sig_type=std_logic lab=vssa}
N 2100 -350 2100 -300 {lab=rep}
N 2100 -300 2130 -300 {lab=rep}
C {devices/lab_pin.sym} 2100 -350 0 0 {name=l55 sig_type=std_logic lab=rep}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2150 -300 0 0 {name=CR L=20 W=120 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2170 -330 0 0 {name=l56 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2170 -300 0 0 {name=l57 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2170 -270 0 0 {name=l58 sig_type=std_logic lab=vssa}
T {MOS capacitor, about 19 pF} 2190 -290 0 0 0.15 0.15 {}

T {ENABLE TIMING} -60 20 0 0 0.3 0.3 {}
T {dl1 follows en by about 0.33 ns (tt, schematic); ao, dl2 and dl2b follow dl1 by two, four and five inverter delays.} -60 50 0 0 0.18 0.18 {}
C {devices/ipin.sym} -80 150 0 0 {name=p5 lab=en}
N -80 150 -20 150 {lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=I1p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=I1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 130 20 150 {lab=enb}
N 20 150 20 170 {lab=enb}
N -20 100 -20 150 {lab=en}
N -20 150 -20 200 {lab=en}
C {devices/lab_pin.sym} 20 70 0 0 {name=l65 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 100 0 0 {name=l66 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 200 0 0 {name=l67 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 230 0 0 {name=l68 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 150 0 0 {name=l69 sig_type=std_logic lab=enb}
T {minimum inverters} -40 250 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 160 100 0 0 {name=I2p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 200 0 0 {name=I2n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 180 130 180 150 {lab=enp}
N 180 150 180 170 {lab=enp}
N 140 100 140 150 {lab=enb}
N 140 150 140 200 {lab=enb}
C {devices/lab_pin.sym} 140 150 0 1 {name=l70 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 180 150 0 0 {name=l71 sig_type=std_logic lab=enp}
C {devices/lab_pin.sym} 180 70 0 0 {name=l72 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 180 100 0 0 {name=l73 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 180 200 0 0 {name=l74 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 180 230 0 0 {name=l75 sig_type=std_logic lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 320 100 0 0 {name=D1p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=D1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 340 130 340 150 {lab=d1}
N 340 150 340 170 {lab=d1}
N 300 100 300 150 {lab=enb}
N 300 150 300 200 {lab=enb}
C {devices/lab_pin.sym} 300 150 0 1 {name=l76 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 340 70 0 0 {name=l77 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 340 100 0 0 {name=l78 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 340 200 0 0 {name=l79 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 340 230 0 0 {name=l80 sig_type=std_logic lab=vssa}
N 340 150 420 150 {lab=d1}
T {delay, minimum L: at L = 0.5 the later
hand-over cost missing codes in the model} 300 250 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 440 100 0 0 {name=D2p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 200 0 0 {name=D2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 460 130 460 150 {lab=d2}
N 460 150 460 170 {lab=d2}
N 420 100 420 150 {lab=d1}
N 420 150 420 200 {lab=d1}
C {devices/lab_pin.sym} 460 70 0 0 {name=l81 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 460 100 0 0 {name=l82 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 460 200 0 0 {name=l83 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 460 230 0 0 {name=l84 sig_type=std_logic lab=vssa}
N 460 150 540 150 {lab=d2}

C {sky130_fd_pr/pfet_01v8.sym} 560 100 0 0 {name=D3p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 200 0 0 {name=D3n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 580 130 580 150 {lab=dl1}
N 580 150 580 170 {lab=dl1}
N 540 100 540 150 {lab=d2}
N 540 150 540 200 {lab=d2}
C {devices/lab_pin.sym} 580 150 0 0 {name=l85 sig_type=std_logic lab=dl1}
C {devices/lab_pin.sym} 580 70 0 0 {name=l86 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 580 100 0 0 {name=l87 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 580 200 0 0 {name=l88 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 580 230 0 0 {name=l89 sig_type=std_logic lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 720 100 0 0 {name=E1p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=E1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 740 130 740 150 {lab=dl1b}
N 740 150 740 170 {lab=dl1b}
N 700 100 700 150 {lab=dl1}
N 700 150 700 200 {lab=dl1}
C {devices/lab_pin.sym} 700 150 0 1 {name=l90 sig_type=std_logic lab=dl1}
C {devices/lab_pin.sym} 740 150 0 0 {name=l91 sig_type=std_logic lab=dl1b}
C {devices/lab_pin.sym} 740 70 0 0 {name=l92 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 740 100 0 0 {name=l93 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 740 200 0 0 {name=l94 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 740 230 0 0 {name=l95 sig_type=std_logic lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 880 100 0 0 {name=E2p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 200 0 0 {name=E2n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 900 130 900 150 {lab=x2}
N 900 150 900 170 {lab=x2}
N 860 100 860 150 {lab=dl1b}
N 860 150 860 200 {lab=dl1b}
C {devices/lab_pin.sym} 860 150 0 1 {name=l96 sig_type=std_logic lab=dl1b}
C {devices/lab_pin.sym} 900 70 0 0 {name=l97 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 900 100 0 0 {name=l98 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 900 200 0 0 {name=l99 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 900 230 0 0 {name=l100 sig_type=std_logic lab=vssa}
N 900 150 980 150 {lab=x2}

C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=E3p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=E3n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 130 1020 150 {lab=x3}
N 1020 150 1020 170 {lab=x3}
N 980 100 980 150 {lab=x2}
N 980 150 980 200 {lab=x2}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l101 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l102 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l103 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l104 sig_type=std_logic lab=vssa}
N 1020 150 1100 150 {lab=x3}

C {sky130_fd_pr/pfet_01v8.sym} 1120 100 0 0 {name=E4p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 200 0 0 {name=E4n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1140 130 1140 150 {lab=dl2}
N 1140 150 1140 170 {lab=dl2}
N 1100 100 1100 150 {lab=x3}
N 1100 150 1100 200 {lab=x3}
C {devices/lab_pin.sym} 1140 150 0 0 {name=l105 sig_type=std_logic lab=dl2}
C {devices/lab_pin.sym} 1140 70 0 0 {name=l106 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l107 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l108 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1140 230 0 0 {name=l109 sig_type=std_logic lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 1280 100 0 0 {name=E5p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=E5n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1300 130 1300 150 {lab=dl2b}
N 1300 150 1300 170 {lab=dl2b}
N 1260 100 1260 150 {lab=dl2}
N 1260 150 1260 200 {lab=dl2}
C {devices/lab_pin.sym} 1260 150 0 1 {name=l110 sig_type=std_logic lab=dl2}
C {devices/lab_pin.sym} 1300 150 0 0 {name=l111 sig_type=std_logic lab=dl2b}
C {devices/lab_pin.sym} 1300 70 0 0 {name=l112 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1300 100 0 0 {name=l113 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l114 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l115 sig_type=std_logic lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 1440 100 0 0 {name=E6p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=E6n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1460 130 1460 150 {lab=aob}
N 1460 150 1460 170 {lab=aob}
N 1420 100 1420 150 {lab=dl1}
N 1420 150 1420 200 {lab=dl1}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l116 sig_type=std_logic lab=dl1}
C {devices/lab_pin.sym} 1460 150 0 0 {name=l117 sig_type=std_logic lab=aob}
C {devices/lab_pin.sym} 1460 70 0 0 {name=l118 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1460 100 0 0 {name=l119 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l120 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l121 sig_type=std_logic lab=vssa}
T {own pair for the M4 gate switch,
which the loop testbench overrides} 1420 250 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=E7p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=E7n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 130 1620 150 {lab=ao}
N 1620 150 1620 170 {lab=ao}
N 1580 100 1580 150 {lab=aob}
N 1580 150 1580 200 {lab=aob}
C {devices/lab_pin.sym} 1580 150 0 1 {name=l122 sig_type=std_logic lab=aob}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l123 sig_type=std_logic lab=ao}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l124 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l125 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l126 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l127 sig_type=std_logic lab=vssa}

T {CASCODE GATE SWITCHES} -60 320 0 0 0.3 0.3 {}
T {At each enable edge the incoming gate is precharged from rep while the outgoing one stays on amp,
so both cascodes conduct for about 1 ns. When dl1 follows, the incoming gate moves to amp and the
outgoing one is pulled to vssa. The two paths are mirror images, so the overlap costs no charge per pulse.} -60 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 450 0 0 {name=SAon L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 450 0 0 {name=SAop L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 20 420 20 400 {lab=go}
N 20 400 120 400 {lab=go}
N 120 400 120 420 {lab=go}
N 20 480 20 500 {lab=amp}
N 20 500 120 500 {lab=amp}
N 120 500 120 480 {lab=amp}
C {devices/lab_pin.sym} 20 400 0 1 {name=l128 sig_type=std_logic lab=go}
C {devices/lab_pin.sym} 20 500 0 1 {name=l129 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} -20 450 0 1 {name=l130 sig_type=std_logic lab=ao}
C {devices/lab_pin.sym} 20 450 0 0 {name=l131 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 80 450 0 1 {name=l132 sig_type=std_logic lab=aob}
C {devices/lab_pin.sym} 120 450 0 0 {name=l133 sig_type=std_logic lab=vdda}
T {go to amp. The gates sit near 0.75 V, where
only the low-Vt NMOS conducts at ss_cold} -40 530 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 450 0 0 {name=SRo2n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 350 450 0 0 {name=SRo2p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 270 420 270 400 {lab=go}
N 270 400 370 400 {lab=go}
N 370 400 370 420 {lab=go}
N 270 480 270 500 {lab=ro}
N 270 500 370 500 {lab=ro}
N 370 500 370 480 {lab=ro}
C {devices/lab_pin.sym} 270 400 0 1 {name=l134 sig_type=std_logic lab=go}
C {devices/lab_pin.sym} 230 450 0 1 {name=l135 sig_type=std_logic lab=dl2b}
C {devices/lab_pin.sym} 270 450 0 0 {name=l136 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 330 450 0 1 {name=l137 sig_type=std_logic lab=dl2}
C {devices/lab_pin.sym} 370 450 0 0 {name=l138 sig_type=std_logic lab=vdda}
T {go to rep until dl2: open
once go is on amp} 400 500 0 0 0.15 0.15 {}
N 270 500 270 600 {lab=ro}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 650 0 0 {name=SRo1n L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 350 650 0 0 {name=SRo1p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 270 620 270 600 {lab=ro}
N 270 600 370 600 {lab=ro}
N 370 600 370 620 {lab=ro}
N 270 680 270 700 {lab=rep}
N 270 700 370 700 {lab=rep}
N 370 700 370 680 {lab=rep}
C {devices/lab_pin.sym} 270 700 0 1 {name=l139 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 230 650 0 1 {name=l140 sig_type=std_logic lab=enp}
C {devices/lab_pin.sym} 270 650 0 0 {name=l141 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 330 650 0 1 {name=l142 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 370 650 0 0 {name=l143 sig_type=std_logic lab=vdda}
T {precharge from rep at the rising edge.
W = 4 brings go from vssa to rep in 0.5 ns} 400 660 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=U1b L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 0 {name=l145 sig_type=std_logic lab=go}
C {devices/lab_pin.sym} 580 450 0 1 {name=l144 sig_type=std_logic lab=dl2b}
C {devices/lab_pin.sym} 620 450 0 0 {name=l146 sig_type=std_logic lab=vssa}
N 620 480 620 520 {lab=u1}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=U1a L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 550 0 1 {name=l147 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 550 0 0 {name=l148 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 580 0 0 {name=l149 sig_type=std_logic lab=vssa}
T {go to vssa after dl2b. L = 2 against 0.15
in U2 delays the turn-off just enough to
balance the charge per pulse at tt} 640 530 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 450 0 0 {name=SAdn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 450 0 0 {name=SAdp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 920 420 920 400 {lab=gd}
N 920 400 1020 400 {lab=gd}
N 1020 400 1020 420 {lab=gd}
N 920 480 920 500 {lab=amp}
N 920 500 1020 500 {lab=amp}
N 1020 500 1020 480 {lab=amp}
C {devices/lab_pin.sym} 920 400 0 1 {name=l150 sig_type=std_logic lab=gd}
C {devices/lab_pin.sym} 920 500 0 1 {name=l151 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 880 450 0 1 {name=l152 sig_type=std_logic lab=dl1b}
C {devices/lab_pin.sym} 920 450 0 0 {name=l153 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 980 450 0 1 {name=l154 sig_type=std_logic lab=dl1}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l155 sig_type=std_logic lab=vdda}
T {gd to amp, equal to the go switch} 860 530 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 450 0 0 {name=SRd2n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1250 450 0 0 {name=SRd2p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 1170 420 1170 400 {lab=gd}
N 1170 400 1270 400 {lab=gd}
N 1270 400 1270 420 {lab=gd}
N 1170 480 1170 500 {lab=rd}
N 1170 500 1270 500 {lab=rd}
N 1270 500 1270 480 {lab=rd}
C {devices/lab_pin.sym} 1170 400 0 1 {name=l156 sig_type=std_logic lab=gd}
C {devices/lab_pin.sym} 1130 450 0 1 {name=l157 sig_type=std_logic lab=dl2}
C {devices/lab_pin.sym} 1170 450 0 0 {name=l158 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1230 450 0 1 {name=l159 sig_type=std_logic lab=dl2b}
C {devices/lab_pin.sym} 1270 450 0 0 {name=l160 sig_type=std_logic lab=vdda}
T {gd to rep until dl2 falls} 1300 500 0 0 0.15 0.15 {}
N 1170 500 1170 600 {lab=rd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 650 0 0 {name=SRd1n L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1250 650 0 0 {name=SRd1p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 1170 620 1170 600 {lab=rd}
N 1170 600 1270 600 {lab=rd}
N 1270 600 1270 620 {lab=rd}
N 1170 680 1170 700 {lab=rep}
N 1170 700 1270 700 {lab=rep}
N 1270 700 1270 680 {lab=rep}
C {devices/lab_pin.sym} 1170 700 0 1 {name=l161 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 1130 650 0 1 {name=l162 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1170 650 0 0 {name=l163 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1230 650 0 1 {name=l164 sig_type=std_logic lab=enp}
C {devices/lab_pin.sym} 1270 650 0 0 {name=l165 sig_type=std_logic lab=vdda}
T {precharge of gd at the falling edge} 1300 660 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=U2b L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 420 0 0 {name=l167 sig_type=std_logic lab=gd}
C {devices/lab_pin.sym} 1480 450 0 1 {name=l166 sig_type=std_logic lab=dl2}
C {devices/lab_pin.sym} 1520 450 0 0 {name=l168 sig_type=std_logic lab=vssa}
N 1520 480 1520 520 {lab=u2}
C {sky130_fd_pr/nfet_01v8.sym} 1500 550 0 0 {name=U2a L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 550 0 1 {name=l169 sig_type=std_logic lab=enp}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l170 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1520 580 0 0 {name=l171 sig_type=std_logic lab=vssa}
T {gd to vssa after dl2} 1540 530 0 0 0.15 0.15 {}
