.subckt pair ref out vssa
XM1 ref ref vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2
XM2 out ref vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XM3 out ref vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
.ends
