v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -460 -640 0 0 0.3 0.3 {}
C {devices/iopin.sym} -440 -580 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -440 -540 0 0 {name=p2 lab=vssa}

T {MIRROR} 120 -680 0 0 0.3 0.3 {}
T {Reference stack M1a/M1b with its self-cascode top M3, copy stack M2a/M2b. Each stack is one
38.4 um long channel drawn as two 19.2 um units of twelve 16 um fingers, because the kit's model
bin for these widths ends at L = 20.2 um. The lower unit of a stack runs in its linear region as
the source end of any long channel does; saturation is judged at the upper unit's drain.} 120 -650 0 0 0.18 0.18 {}
N 180 -560 420 -560 {lab=vdda}
N 180 -560 180 -530 {lab=vdda}
N 420 -560 420 -530 {lab=vdda}
C {devices/lab_pin.sym} 180 -560 0 1 {name=l1 sig_type=std_logic lab=vdda}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -500 0 1 {name=M1a L=19.2 W=192 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -500 0 1 {name=l2 sig_type=std_logic lab=vdda}
T {7373 um2 a stack for 0.22 % sigma
against the copy at gm/Id 12 (tt); the
amplifier adds 0.07 %, 0.23 % in all} -80 -520 0 0 0.15 0.15 {}
N 180 -470 180 -430 {lab=ma}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 1 {name=M1b L=19.2 W=192 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -400 0 1 {name=l3 sig_type=std_logic lab=vdda}
T {W/L of the stack 5, so the ref
pin stays 0.34 V below vdda at ff} -80 -420 0 0 0.15 0.15 {}
N 180 -370 180 -350 {lab=a}
N 180 -350 180 -330 {lab=a}
N 180 -350 120 -350 {lab=a}
C {devices/lab_pin.sym} 120 -350 0 1 {name=l4 sig_type=std_logic lab=a}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 1 {name=M3 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l5 sig_type=std_logic lab=vdda}
T {self-cascode top, sets 0.19 V across the
stack at 27 C (45 mV margin at ss_cold,
leaves M4 saturated at ff, 1.62 V)} -80 -320 0 0 0.15 0.15 {}
N 180 -270 180 -230 {lab=ref}
N 180 -230 300 -230 {lab=ref}
N 220 -500 300 -500 {lab=ref}
N 300 -500 380 -500 {lab=ref}
N 220 -400 300 -400 {lab=ref}
N 300 -400 380 -400 {lab=ref}
N 220 -300 300 -300 {lab=ref}
N 300 -500 300 -400 {lab=ref}
N 300 -400 300 -300 {lab=ref}
N 300 -300 300 -230 {lab=ref}
N 300 -230 300 -190 {lab=ref}
C {devices/iopin.sym} 300 -190 1 0 {name=p3 lab=ref}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -500 0 0 {name=M2a L=19.2 W=192 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l6 sig_type=std_logic lab=vdda}
T {copy stack, equal to M1a/M1b} 450 -520 0 0 0.15 0.15 {}
N 420 -470 420 -430 {lab=mb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M2b L=19.2 W=192 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l7 sig_type=std_logic lab=vdda}
N 420 -370 420 -320 {lab=b}
N 420 -320 420 -280 {lab=b}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l8 sig_type=std_logic lab=b}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -250 0 0 {name=M4 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l9 sig_type=std_logic lab=vdda}
T {output cascode, on at all times with its
gate on amp. W/L 5 as before keeps amp
where M10 stays saturated. At 1.25 V out
from 1.62 V it still regulates with 0.16 V
across it (ff, 125 C)} 440 -250 0 0 0.15 0.15 {}

T {REGULATION AMPLIFIER} 840 -680 0 0 0.3 0.3 {}
T {Holds b at a. No enable edge reaches this loop, because M4 never switches and its drain d is steered
between two nodes at the plate level. C1 sets the dominant pole alone.} 840 -650 0 0 0.18 0.18 {}
N 920 -430 920 -460 {lab=vdda}
N 920 -460 1120 -460 {lab=vdda}
N 1120 -460 1120 -430 {lab=vdda}
C {devices/lab_pin.sym} 920 -460 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -400 0 0 {name=M9 L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l16 sig_type=std_logic lab=vdda}
T {mirror load, 64 um2 for 0.04 % of copy
error; W/L 0.25 keeps M10 saturated
with amp at 1.55 V (ff)} 940 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -400 0 0 {name=M10 L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l17 sig_type=std_logic lab=vdda}
N 920 -370 920 -350 {lab=x}
N 920 -350 920 -330 {lab=x}
N 880 -400 880 -350 {lab=x}
N 880 -350 920 -350 {lab=x}
N 1080 -400 1000 -400 {lab=x}
N 1000 -400 1000 -350 {lab=x}
N 1000 -350 920 -350 {lab=x}
N 1120 -370 1120 -350 {lab=amp}
N 1120 -350 1120 -330 {lab=amp}
N 1120 -350 1200 -350 {lab=amp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -300 0 0 {name=M7 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 880 -300 0 1 {name=l18 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l19 sig_type=std_logic lab=vssa}
T {input pair, thick oxide: its high Vgs
lets amp sit 0.7 V below a. 64 um2 for
1.45 mV of offset sigma, 0.06 % of copy error
through the stack's 0.042 % per mV of drain} 700 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -300 0 0 {name=M8 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -300 0 1 {name=l20 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l21 sig_type=std_logic lab=vssa}
N 920 -270 920 -240 {lab=t}
N 920 -240 1000 -240 {lab=t}
N 1000 -240 1120 -240 {lab=t}
N 1120 -240 1120 -270 {lab=t}
N 1000 -240 1000 -210 {lab=t}
C {sky130_fd_pr/nfet_01v8.sym} 980 -180 0 0 {name=M11 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -180 0 1 {name=l22 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l23 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1000 -150 0 0 {name=l24 sig_type=std_logic lab=vssa}
T {tail, twice M12 (0.34 uA)} 1020 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -420 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -450 0 0 {name=l25 sig_type=std_logic lab=vdda}
N 1200 -390 1200 -350 {lab=amp}
C {devices/lab_pin.sym} 1200 -350 0 0 {name=l26 sig_type=std_logic lab=amp}
T {1.8 pF: phase margin 75 deg or
more at every corner, where 6.3 pF
gave 85 deg at a third of the speed} 1220 -440 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -280 0 0 {name=M13 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -280 0 1 {name=l27 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1320 -310 0 0 {name=l28 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1320 -280 0 0 {name=l29 sig_type=std_logic lab=vdda}
T {bias from the reference,
about 0.17 uA} 1340 -300 0 0 0.15 0.15 {}
N 1320 -250 1320 -230 {lab=nb}
N 1320 -230 1320 -210 {lab=nb}
N 1280 -180 1280 -230 {lab=nb}
N 1280 -230 1320 -230 {lab=nb}
C {devices/lab_pin.sym} 1320 -230 0 0 {name=l30 sig_type=std_logic lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -180 0 0 {name=M12 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -180 0 0 {name=l31 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1320 -150 0 0 {name=l32 sig_type=std_logic lab=vssa}
T {tail bias diode} 1340 -170 0 0 0.15 0.15 {}

C {devices/lab_pin.sym} 380 -250 0 1 {name=l301 sig_type=std_logic lab=amp}
N 420 -220 420 -180 {lab=d}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l302 sig_type=std_logic lab=d}
T {STEERING SWITCHES} 1560 -700 0 0 0.3 0.3 {}
T {The output cascode M4 conducts at all times. Two transmission gates at its drain d steer its current to out (the plate)
or to dump, which the plate follower holds at the plate level, so d sees no step and the regulation loop no edge.
The incoming gate always closes before the outgoing one opens, and the sequence on the falling edge mirrors the
rising one with out and dump exchanged, so the channel charge that an edge takes from the plate comes back on the other.} 1560 -670 0 0 0.18 0.18 {}
C {devices/iopin.sym} 1620 -540 2 0 {name=p4 lab=out}
C {devices/iopin.sym} 2020 -540 2 0 {name=p5 lab=dump}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1700 -450 0 0 {name=SOn L=0.9 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 -450 0 1 {name=l303 sig_type=std_logic lab=so}
C {devices/lab_pin.sym} 1720 -450 0 0 {name=l304 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1720 -480 0 0 {name=l305 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1720 -420 0 0 {name=l306 sig_type=std_logic lab=d}
T {native thick oxide, conducts at mid-span where a
1.8 V device is near off: the gate drops at most
9.8 mV at 2 uA (ss, -40 C, 1.62 V). At L = 0.5 it
leaked 3 nA into out at ff, 125 C, at 0.9 about 20 pA.
At W = 1.5, q with dump 2.5 mV off the plate reached
0.16 fC (ss, -40 C, 0.45 V), at 1.1 it is 0.13 fC} 1740 -520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -300 0 0 {name=SOp L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 -300 0 1 {name=l307 sig_type=std_logic lab=sob}
C {devices/lab_pin.sym} 1720 -300 0 0 {name=l308 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1720 -270 0 0 {name=l309 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1720 -330 0 0 {name=l310 sig_type=std_logic lab=d}
T {carries the top of the span, where the
native one is nearly off, at minimum L} 1740 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2100 -450 0 0 {name=SDn L=0.9 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 -450 0 1 {name=l311 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 2120 -450 0 0 {name=l312 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2120 -480 0 0 {name=l313 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2120 -420 0 0 {name=l314 sig_type=std_logic lab=d}
T {dump gate, equal to the out gate so that
the two edges of a pulse mirror each other} 2140 -500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -300 0 0 {name=SDp L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 -300 0 1 {name=l315 sig_type=std_logic lab=sdb}
C {devices/lab_pin.sym} 2120 -300 0 0 {name=l316 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2120 -270 0 0 {name=l317 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2120 -330 0 0 {name=l318 sig_type=std_logic lab=d}
T {equal to SOp} 2140 -290 0 0 0.15 0.15 {}
T {ENABLE TIMING} -60 20 0 0 0.3 0.3 {}
T {A takes en from the kit buffer at the digital supply's swing while its threshold follows vdda, so a higher vdda shortens
the pulse. R1's weak pull-up delays the rise of en more at a low vdda and gives part of that back. Every stage is regular Vt,
so the edges that close a switch, out on the rise of en and dump on its fall, slow alike over process and temperature.
SE gives the true phase (et) in one slow stage and SQ1, SQ2 the complement (ec) in two fast ones, so both phases switch
together. Each gate closes as soon as its phase rises and opens two stages after it falls, so the incoming gate closes first.} -60 50 0 0 0.18 0.18 {}
C {devices/ipin.sym} -80 200 0 0 {name=p6 lab=en}
N -80 200 -60 200 {lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=Ap L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=An L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 180 20 200 {lab=ena}
N 20 200 20 220 {lab=ena}
N -20 150 -20 200 {lab=en}
N -20 200 -20 250 {lab=en}
C {devices/lab_pin.sym} 20 120 0 0 {name=l319 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 150 0 0 {name=l320 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 250 0 0 {name=l321 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 280 0 0 {name=l322 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 200 0 1 {name=l323 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 200 0 0 {name=l324 sig_type=std_logic lab=ena}
T {input stage 2.5/1, strong both ways, so
the slow edges of the kit buffer and its
lower swing cost little} -40 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 150 0 0 {name=R1p L=0.15 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=R1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 180 220 200 {lab=enr}
N 220 200 220 220 {lab=enr}
N 180 150 180 200 {lab=ena}
N 180 200 180 250 {lab=ena}
C {devices/lab_pin.sym} 220 120 0 0 {name=l325 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 220 150 0 0 {name=l326 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 220 250 0 0 {name=l327 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 280 0 0 {name=l328 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 180 200 0 1 {name=l329 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 220 200 0 0 {name=l330 sig_type=std_logic lab=enr}
T {weak pull-up, so the rise of en
waits more at 1.62 V than at
1.98 V and offsets A. At 0.9 the
source charge is centred over
corners, supplies and both netlists} 160 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=R2pa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=R2na L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 180 420 200 {lab=enc0}
N 420 200 420 220 {lab=enc0}
N 380 150 380 200 {lab=enr}
N 380 200 380 250 {lab=enr}
C {devices/lab_pin.sym} 420 120 0 0 {name=l331 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 150 0 0 {name=l332 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 250 0 0 {name=l333 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 420 280 0 0 {name=l334 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 380 200 0 1 {name=l335 sig_type=std_logic lab=enr}
C {devices/lab_pin.sym} 420 200 0 0 {name=l336 sig_type=std_logic lab=enc}
C {sky130_fd_pr/pfet_01v8.sym} 520 150 0 0 {name=R2pb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 250 0 0 {name=R2nb L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 540 180 540 200 {lab=enc}
N 540 200 540 220 {lab=enc}
N 500 150 500 200 {lab=enr}
N 500 200 500 250 {lab=enr}
C {devices/lab_pin.sym} 540 120 0 0 {name=l337 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 540 150 0 0 {name=l338 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 540 250 0 0 {name=l339 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 540 280 0 0 {name=l340 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 500 200 0 1 {name=l341 sig_type=std_logic lab=enr}
C {devices/lab_pin.sym} 540 200 0 0 {name=l342 sig_type=std_logic lab=enc}
T {drives both phases, two
fingers, regular Vt as
the rest of the chain} 360 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 150 0 0 {name=SEp L=0.18 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 250 0 0 {name=SEn L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 780 180 780 200 {lab=et}
N 780 200 780 220 {lab=et}
N 740 150 740 200 {lab=enc}
N 740 200 740 250 {lab=enc}
C {devices/lab_pin.sym} 780 120 0 0 {name=l343 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 780 150 0 0 {name=l344 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 780 250 0 0 {name=l345 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 780 280 0 0 {name=l346 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 740 200 0 1 {name=l347 sig_type=std_logic lab=enc}
C {devices/lab_pin.sym} 780 200 0 0 {name=l348 sig_type=std_logic lab=et}
T {true phase in one stage,
as slow as SQ1 and SQ2
together: L = 0.18 keeps
the two overlaps within
13 ps of each other} 720 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 150 0 0 {name=SQ1p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 250 0 0 {name=SQ1n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 980 180 980 200 {lab=eq}
N 980 200 980 220 {lab=eq}
N 940 150 940 200 {lab=enc}
N 940 200 940 250 {lab=enc}
C {devices/lab_pin.sym} 980 120 0 0 {name=l349 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 980 150 0 0 {name=l350 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 980 250 0 0 {name=l351 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 980 280 0 0 {name=l352 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 940 200 0 1 {name=l353 sig_type=std_logic lab=enc}
C {devices/lab_pin.sym} 980 200 0 0 {name=l354 sig_type=std_logic lab=eq}
C {sky130_fd_pr/pfet_01v8.sym} 1120 150 0 0 {name=SQ2p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 250 0 0 {name=SQ2n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1140 180 1140 200 {lab=ec}
N 1140 200 1140 220 {lab=ec}
N 1100 150 1100 200 {lab=eq}
N 1100 200 1100 250 {lab=eq}
C {devices/lab_pin.sym} 1140 120 0 0 {name=l355 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1140 150 0 0 {name=l356 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1140 250 0 0 {name=l357 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1140 280 0 0 {name=l358 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l359 sig_type=std_logic lab=eq}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l360 sig_type=std_logic lab=ec}
T {complement phase in two
fast stages, P/N 2.4} 920 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=DT1p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=DT1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 480 20 500 {lab=et1}
N 20 500 20 520 {lab=et1}
N -20 450 -20 500 {lab=et}
N -20 500 -20 550 {lab=et}
C {devices/lab_pin.sym} 20 420 0 0 {name=l361 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 450 0 0 {name=l362 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 550 0 0 {name=l363 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 580 0 0 {name=l364 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 500 0 1 {name=l365 sig_type=std_logic lab=et}
C {devices/lab_pin.sym} 20 500 0 0 {name=l366 sig_type=std_logic lab=et1}
C {sky130_fd_pr/pfet_01v8.sym} 160 450 0 0 {name=DT2p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 550 0 0 {name=DT2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 180 480 180 500 {lab=etd}
N 180 500 180 520 {lab=etd}
N 140 450 140 500 {lab=et1}
N 140 500 140 550 {lab=et1}
C {devices/lab_pin.sym} 180 420 0 0 {name=l367 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 180 450 0 0 {name=l368 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 180 550 0 0 {name=l369 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 180 580 0 0 {name=l370 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 140 500 0 1 {name=l371 sig_type=std_logic lab=et1}
C {devices/lab_pin.sym} 180 500 0 0 {name=l372 sig_type=std_logic lab=etd}
T {overlap delay: each gate stays closed
about 90 ps (tt) and 135 ps (ss_cold)
after the other has closed} -40 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 450 0 0 {name=DC1p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 550 0 0 {name=DC1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 480 420 500 {lab=ec1}
N 420 500 420 520 {lab=ec1}
N 380 450 380 500 {lab=ec}
N 380 500 380 550 {lab=ec}
C {devices/lab_pin.sym} 420 420 0 0 {name=l373 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 450 0 0 {name=l374 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 550 0 0 {name=l375 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 420 580 0 0 {name=l376 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 380 500 0 1 {name=l377 sig_type=std_logic lab=ec}
C {devices/lab_pin.sym} 420 500 0 0 {name=l378 sig_type=std_logic lab=ec1}
C {sky130_fd_pr/pfet_01v8.sym} 560 450 0 0 {name=DC2p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 550 0 0 {name=DC2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 580 480 580 500 {lab=ecd}
N 580 500 580 520 {lab=ecd}
N 540 450 540 500 {lab=ec1}
N 540 500 540 550 {lab=ec1}
C {devices/lab_pin.sym} 580 420 0 0 {name=l379 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 580 450 0 0 {name=l380 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 580 550 0 0 {name=l381 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 580 580 0 0 {name=l382 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 540 500 0 1 {name=l383 sig_type=std_logic lab=ec1}
C {devices/lab_pin.sym} 580 500 0 0 {name=l384 sig_type=std_logic lab=ecd}
T {the same for the
complement phase} 360 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 420 0 0 {name=GOpb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 420 0 1 {name=l385 sig_type=std_logic lab=etd}
C {devices/lab_pin.sym} 840 420 0 0 {name=l386 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 840 450 0 0 {name=l387 sig_type=std_logic lab=xom}
C {devices/lab_pin.sym} 840 390 0 0 {name=l388 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 820 520 0 0 {name=GOpa L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 520 0 1 {name=l389 sig_type=std_logic lab=et}
C {devices/lab_pin.sym} 840 520 0 0 {name=l390 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 840 550 0 0 {name=l391 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 840 490 0 0 {name=l392 sig_type=std_logic lab=xom}
C {sky130_fd_pr/nfet_01v8.sym} 820 620 0 0 {name=GOna L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 620 0 1 {name=l393 sig_type=std_logic lab=et}
C {devices/lab_pin.sym} 840 620 0 0 {name=l394 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 840 590 0 0 {name=l395 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 840 650 0 0 {name=l396 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 960 620 0 0 {name=GOnb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 620 0 1 {name=l397 sig_type=std_logic lab=etd}
C {devices/lab_pin.sym} 980 620 0 0 {name=l398 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 980 590 0 0 {name=l399 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 980 650 0 0 {name=l400 sig_type=std_logic lab=vssa}
T {NOR of et, etd: series
pull-up 2 um so that its
rise stays within the
overlap delay} 800 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 420 0 0 {name=GDpb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 420 0 1 {name=l401 sig_type=std_logic lab=ecd}
C {devices/lab_pin.sym} 1140 420 0 0 {name=l402 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1140 450 0 0 {name=l403 sig_type=std_logic lab=xdm}
C {devices/lab_pin.sym} 1140 390 0 0 {name=l404 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1120 520 0 0 {name=GDpa L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 520 0 1 {name=l405 sig_type=std_logic lab=ec}
C {devices/lab_pin.sym} 1140 520 0 0 {name=l406 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1140 550 0 0 {name=l407 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1140 490 0 0 {name=l408 sig_type=std_logic lab=xdm}
C {sky130_fd_pr/nfet_01v8.sym} 1120 620 0 0 {name=GDna L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 620 0 1 {name=l409 sig_type=std_logic lab=ec}
C {devices/lab_pin.sym} 1140 620 0 0 {name=l410 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1140 590 0 0 {name=l411 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1140 650 0 0 {name=l412 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1260 620 0 0 {name=GDnb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 620 0 1 {name=l413 sig_type=std_logic lab=ecd}
C {devices/lab_pin.sym} 1280 620 0 0 {name=l414 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1280 590 0 0 {name=l415 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1280 650 0 0 {name=l416 sig_type=std_logic lab=vssa}
T {NOR of ec, ecd, equal
to GO} 1100 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 450 0 0 {name=BOp L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 550 0 0 {name=BOn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1460 480 1460 500 {lab=so}
N 1460 500 1460 520 {lab=so}
N 1420 450 1420 500 {lab=xo}
N 1420 500 1420 550 {lab=xo}
C {devices/lab_pin.sym} 1460 420 0 0 {name=l417 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1460 450 0 0 {name=l418 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1460 550 0 0 {name=l419 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1460 580 0 0 {name=l420 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l421 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 1460 500 0 0 {name=l422 sig_type=std_logic lab=so}
C {sky130_fd_pr/pfet_01v8.sym} 1600 450 0 0 {name=FOp L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 550 0 0 {name=FOn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 480 1620 500 {lab=sob}
N 1620 500 1620 520 {lab=sob}
N 1580 450 1580 500 {lab=so}
N 1580 500 1580 550 {lab=so}
C {devices/lab_pin.sym} 1620 420 0 0 {name=l423 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l424 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1620 550 0 0 {name=l425 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1620 580 0 0 {name=l426 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1580 500 0 1 {name=l427 sig_type=std_logic lab=so}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l428 sig_type=std_logic lab=sob}
T {switch drivers, P/N 2.5 for equal
rise and fall: the gate charge then
comes back whole on the other edge,
0.01 fC net per pulse at zero current
(tt and ss_cold, schematic)} 1400 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 450 0 0 {name=BDp L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 550 0 0 {name=BDn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1860 480 1860 500 {lab=sd}
N 1860 500 1860 520 {lab=sd}
N 1820 450 1820 500 {lab=xd}
N 1820 500 1820 550 {lab=xd}
C {devices/lab_pin.sym} 1860 420 0 0 {name=l429 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1860 450 0 0 {name=l430 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1860 550 0 0 {name=l431 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1860 580 0 0 {name=l432 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l433 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1860 500 0 0 {name=l434 sig_type=std_logic lab=sd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 450 0 0 {name=FDp L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 550 0 0 {name=FDn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2020 480 2020 500 {lab=sdb}
N 2020 500 2020 520 {lab=sdb}
N 1980 450 1980 500 {lab=sd}
N 1980 500 1980 550 {lab=sd}
C {devices/lab_pin.sym} 2020 420 0 0 {name=l435 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l436 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2020 550 0 0 {name=l437 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2020 580 0 0 {name=l438 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1980 500 0 1 {name=l439 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l440 sig_type=std_logic lab=sdb}
T {equal to BO, FO} 1800 600 0 0 0.15 0.15 {}
