rccm_n alone: output regulation of the sink mirror with its reference from the bench
.param vdd=1.62

* SUPPLY
Vvdda vdda 0 {vdd}

* REFERENCE
* The bench source feeds 1.7 uA into the ref pin's diode, with 100 Mohm and 1 pF beside it.
Iref vdda ref 1.7u
Rref vdda ref 100meg
Cref vdda ref 1p

* ENABLE
* Only the DC level acts in this testbench; the edges are those a transient would see.
Venable en_s 0 DC {vdd} PULSE(0 {vdd} 20n 100p 100p 1u 2u)
Renable en_s en 1k

* MIRROR INTO A HELD PLATE, DUMP AT THE PLATE LEVEL
Xsink out dump en ref vdda 0 rccm_n
Vsink out plate 0
Xplate plate 0 sky130_fd_pr__cap_mim_m3_1 W=44.72 L=44.72 MF=1
Vhold hold 0 0.85
Rhold hold plate 1
Rdump hold dump 1

.control
set num_threads=1
dc vhold 0.45 1.25 0.01
let iout = -vsink#branch
let i_at = -vsink#branch[40]
let sink_reg_pct = (maximum(iout) - minimum(iout)) / i_at * 100
let sink_ua = i_at * 1e6
echo "sink_reg_pct = $&sink_reg_pct"
echo "sink_ua = $&sink_ua"
.endc
.end
