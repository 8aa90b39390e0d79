* snap_pulse_core, hand-written
* vc is the DAC plate, vr the reference plate that holds the threshold. The digital
* inputs swing to vddd, which equals vdda, and their wiring is loaded to vssd.

.subckt snap_pulse_core vin vth iref track src_en snk_en strobe cmp
+ gain_code[4] gain_code[3] gain_code[2] gain_code[1] gain_code[0]
+ ratio_code[3] ratio_code[2] ratio_code[1] ratio_code[0]
+ vdda vssa vssd

* SAMPLING
xsample_in vin vc track vdda vssa sample_switch
xsample_th vth vr track vdda vssa sample_switch

* PLATES
* Four 1 pF units per plate, 22.21 um square, so that the layout can interleave
* the two plates. Top plate (c0) on the signal, bottom plate on vssa.
xdac0 vc vssa sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdac1 vc vssa sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdac2 vc vssa sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdac3 vc vssa sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xref0 vr vssa sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xref1 vr vssa sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xref2 vr vssa sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xref3 vr vssa sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* CURRENT MIRRORS
xtrim iref src_ref snk_ref gain_code[4] gain_code[3] gain_code[2] gain_code[1] gain_code[0]
+ ratio_code[3] ratio_code[2] ratio_code[1] ratio_code[0] vdda vssa trim_mirror
xsource vc dump src_en src_ref vdda vssa rccm_p
xsink vc dump snk_en snk_ref vdda vssa rccm_n

* PLATE FOLLOWER
* Holds the dump node at the plate. Its twin input sits on vr, so that both plates
* carry the same input capacitance and the strobe's kick stays common-mode.
xfollow vc vr dump iref vdda vssa plate_follower

* COMPARATOR
xcompare vc vr strobe cmp vdda vssa comparator

* WIRE LOADS
* Estimates for the blocks still simulated from their schematics. The trim
* mirror and both mirrors are drawn, and their extracted netlists carry the
* wiring on iref, src_ref and snk_ref. The reference plate's wiring follows the
* DAC plate's. The dump node runs between the two mirrors and the follower.
cwire_vc vc vssa 40f
cwire_vr vr vssa 40f
cwire_vin vin vssa 20f
cwire_dump dump vssa 15f
cwire_vth vth vssa 20f
cwire_cmp cmp vssa 10f
cwire_track track vssd 15f
cwire_src_en src_en vssd 10f
cwire_snk_en snk_en vssd 10f
cwire_strobe strobe vssd 10f

.ends snap_pulse_core
