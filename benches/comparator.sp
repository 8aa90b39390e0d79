comparator between two held 4 pF plates
.param vth=0.85 diff=1m qstart=0
.param timing=1
.csparam timing={timing}
.csparam vsupply={vdd}

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* TRACK AND STROBE
* Both switches open at 40 ns and the strobe rises two clock periods later.
vtrack track_src 0 pulse(0 {vddd} 1n 100p 100p 38.9n 1u)
xtrack_buf track_src 0 0 vddd vddd track sky130_fd_sc_hd__buf_2
vstrobe strobe_src 0 pulse(0 {vddd} 55.625n 100p 100p 7.7125n 1u)
xstrobe_buf strobe_src 0 0 vddd vddd strobe sky130_fd_sc_hd__buf_2

* SOURCES AND SAMPLE SWITCHES
vsig sig 0 {vth+diff}
rsig sig sig_in 1k
vthr thr 0 {vth}
rthr thr thr_in 1k
xsw_dac sig_in plate_dac track vdda 0 sample_switch
xsw_ref thr_in plate_ref track vdda 0 sample_switch

* HELD PLATES
* Four 1 pF units and the core's wire estimate on each plate.
xcap_dac0 plate_dac 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcap_dac1 plate_dac 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcap_dac2 plate_dac 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcap_dac3 plate_dac 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcap_ref0 plate_ref 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcap_ref1 plate_ref 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcap_ref2 plate_ref 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcap_ref3 plate_ref 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
cwire_dac plate_dac 0 40f
cwire_ref plate_ref 0 40f

* PLATE FOLLOWER AS A LOAD
* Its input on the DAC plate and its twin on the reference plate, biased from an
* iref diode built like the trim mirror's.
iref 0 iref 1.6u
xiref_top iref iref iref_mid 0 sky130_fd_pr__nfet_01v8_lvt W=1944 L=1 nf=243
xiref_bottom iref_mid iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1944 L=4 nf=243
xfollow plate_dac plate_ref dump iref vdda 0 plate_follower
cdump dump 0 30f
.ic v(plate_dac)={vth+diff} v(plate_ref)={vth} v(xdut.q)={qstart} v(xdut.q_n)={vdd-qstart}

* COMPARATOR AND ITS LOAD
xdut plate_dac plate_ref strobe cmp vdda 0 comparator
xload cmp 0 0 vddd vddd cmp_buf sky130_fd_sc_hd__buf_2
cwire_cmp cmp 0 10f

* At the default reltol of 1e-3 the plate kept a numerical step of about
* 0.007 LSB after a 0.4 V decision, larger than the figure it measures.
.option reltol=1e-4

.control
set num_threads=1
save v(plate_dac) v(plate_ref) v(strobe) v(cmp) i(vdda)
let high = vsupply*0.9
let low = vsupply*0.1
let mid = vsupply/2

* Intermediate measures go to /dev/null, so that only the figures below are printed.

* OFFSET SEARCH
* Bisection of the held difference over +-10 mV in nine fresh transients,
* each keeping the run's mismatch sample. The held difference departs from the
* source difference by the pedestal mismatch of the two switches, which is added
* back so that the figure is the comparator's own.
set search_low = -10e-3
set search_high = 10e-3
alterparam qstart=0
set trials = 0
repeat 9
  let trial = ($search_low + $search_high)/2
  set trial_diff = $&trial
  alterparam diff=$trial_diff
  reset
  tran 20p 72n
  let trial = $trial_diff
  let held = v(plate_dac) - v(plate_ref)
  meas tran t_strobe when v(strobe)=$&mid rise=1 > /dev/null
  meas tran before find held at=55.5n > /dev/null
  let t_read = t_strobe + 15.625e-9
  meas tran out_read find v(cmp) at=$&t_read > /dev/null
  let hold_error = before - trial
  set hold_error_last = $&hold_error
  let swing = abs(out_read - mid)/mid*100
  if $trials eq 0
    set swing_list = $&swing
  else
    set swing_list = ( $swing_list $&swing )
  end
  let count = $trials + 1
  set trials = $&count
  if out_read gt mid
    set search_high = $&trial
  else
    set search_low = $&trial
  end
end
let railed = ($search_high ge 9.9e-3) + ($search_low le -9.9e-3)
if railed
  echo "offset search ran off its range"
else
  let offset = (($search_low + $search_high)/2 + $hold_error_last)*1e3
  echo "offset_mv = $&offset"
end
let centre = ($search_low + $search_high)/2
if railed
  let centre = 0
end
set centre = $&centre

* The offset row over mismatch samples leaves the timing cases out, to save CI time.
set cases = 0
if timing > 0

* RESOLVE TIME, KICK, CHARGE LEFT AND ENERGY
* The output latch starts at the opposite decision. The held differences are
* taken about the threshold found above, so that a sample whose offset is
* larger than 1 mV is timed at 1 mV of overdrive like the others. A late or
* wrong decision prints no figure, so the bench fails rather than report a
* short time.
* Resolve time, kick and energy come from the 1 mV cases, the charge left from
* all four.
foreach size 1e-3 0.4
  foreach sign 1 -1
    let case_diff = $centre + $size*$sign
    set case_diff = $&case_diff
    alterparam diff=$case_diff
    if $sign gt 0
      alterparam qstart=0
    else
      alterparam qstart=$&vsupply
    end
    reset
    tran 20p 75n

    let held = v(plate_dac) - v(plate_ref)
    meas tran t_strobe when v(strobe)=$&mid rise=1 > /dev/null
    meas tran before find held at=55.5n > /dev/null
    let t_read = t_strobe + 15.625e-9
    meas tran out_read find v(cmp) at=$&t_read > /dev/null
    meas tran left_at find held at=$&t_read > /dev/null
    meas tran supply_charge integ i(vdda) from=55.5n to=$&t_read > /dev/null
    if $sign gt 0
      let decided = out_read gt high
    else
      let decided = out_read lt low
    end
    let swing = abs(out_read - mid)/mid*100

    if decided
      let left = abs(left_at - before)*1e3/3.125
      if $cases eq 0
        set left_list = $&left
      else
        set left_list = ( $left_list $&left )
      end
      set swing_list = ( $swing_list $&swing )
      let count = $cases + 1
      set cases = $&count
      if $size lt 0.01
        if $sign gt 0
          meas tran t_out when v(cmp)=$&mid rise=1 > /dev/null
        else
          meas tran t_out when v(cmp)=$&mid fall=1 > /dev/null
        end
        meas tran kick_at find held at=$&t_out > /dev/null
        let resolve = (t_out - t_strobe)*1e9
        let kick = abs(kick_at - before)*1e3
        let energy = -supply_charge*vsupply*1e12
        if $sign gt 0
          set resolve_pos = $&resolve
          set kick_pos = $&kick
          set energy_pos = $&energy
        else
          set resolve_neg = $&resolve
          set kick_neg = $&kick
          set energy_neg = $&energy
        end
      end
    else
      echo "no decision for a held difference of $case_diff V"
    end
  end
end

if $cases eq 4
  compose resolve_both values $resolve_pos $resolve_neg
  compose kick_both values $kick_pos $kick_neg
  compose energy_both values $energy_pos $energy_neg
  compose left_all values $left_list
  let resolve_worst = vecmax(resolve_both)
  let kick_worst = vecmax(kick_both)
  let energy_worst = vecmax(energy_both)
  let left_worst = vecmax(left_all)
  echo "resolve_pos_ns = $resolve_pos"
  echo "resolve_neg_ns = $resolve_neg"
  echo "resolve_ns = $&resolve_worst"
  echo "kick_mv = $&kick_worst"
  echo "left_lsb = $&left_worst"
  echo "energy_pj = $&energy_worst"
end

end

* READ LEVEL
* The smallest distance of the output from mid-rail at any read, in percent of
* half the supply. The last trials of the search sit within 40 uV of the
* switching point.
if $cases eq 4
  compose swing_all values $swing_list
  let swing_worst = vecmin(swing_all)
  echo "read_swing_pct = $&swing_worst"
end
.endc
.end
