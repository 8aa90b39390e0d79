rccm_p alone: output regulation of the source mirror with its reference from the bench
.param vdd=1.62

* SUPPLY
Vvdda vdda 0 {vdd}

* REFERENCE
* The ref pin's diode gives 1.7 uA to the bench source, which has 100 Mohm and 1 pF beside it.
Iref ref 0 1.7u
Rref ref 0 100meg
Cref ref 0 1p

* ENABLE
* Only the DC level acts in this testbench; the edges are those a transient would see.
Venable en_s 0 DC {vdd} PULSE(0 {vdd} 20n 100p 100p 1u 2u)
Renable en_s en 1k

* MIRROR INTO A HELD PLATE, DUMP AT THE PLATE LEVEL
Xsource out dump en ref vdda 0 rccm_p
Vsource out plate 0
Xplate plate 0 sky130_fd_pr__cap_mim_m3_1 W=44.72 L=44.72 MF=1
Vhold hold 0 0.85
Rhold hold plate 1
Rdump hold dump 1

.control
set num_threads=1
dc vhold 0.45 1.25 0.01
let iout = vsource#branch
let i_at = vsource#branch[40]
let source_reg_pct = (maximum(iout) - minimum(iout)) / i_at * 100
let source_ua = i_at * 1e6
echo "source_reg_pct = $&source_reg_pct"
echo "source_ua = $&source_ua"
.endc
.end
