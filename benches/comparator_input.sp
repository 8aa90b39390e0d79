comparator input capacitance between strobes
.param vin=0.85

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* STROBE HELD LOW
vstrobe strobe_src 0 0
xstrobe_buf strobe_src 0 0 vddd vddd strobe sky130_fd_sc_hd__buf_2

* INPUTS
* The small-signal source on inp sees only the comparator. The reference input
* sits at the threshold.
vinp inp 0 dc {vin} ac 1
vinn inn 0 0.85

* COMPARATOR AND ITS LOAD
xdut inp inn strobe cmp vdda 0 comparator
xload cmp 0 0 vddd vddd cmp_buf sky130_fd_sc_hd__buf_2

.control
set num_threads=1

* CAPACITANCE ACROSS THE PLATE SPAN
foreach level 0.45 0.85 1.25
  alterparam vin=$level
  reset
  ac lin 1 1meg 1meg
  let cin = abs(imag(i(vinp)))/(2*pi*1e6)*1e15
  if $level lt 0.5
    echo "cin_low_ff = $&cin"
  end
  if $level gt 0.8 and $level lt 0.9
    echo "cin_mid_ff = $&cin"
  end
  if $level gt 1.2
    echo "cin_high_ff = $&cin"
  end
end
.endc
.end
