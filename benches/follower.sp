plate follower alone: tracking, drive, supply current and the strobe's release
.csparam vsupply={vdd}

* SUPPLY AND BIAS
* The bias pin sits on an iref diode built like the trim mirror's.
vdda vdda 0 {vdd}
iref 0 iref 1.6u
xiref_top iref iref iref_mid 0 sky130_fd_pr__nfet_01v8_lvt W=1944 L=1 nf=243
xiref_bottom iref_mid iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1944 L=4 nf=243

* FOLLOWER AND ITS LOAD
* Two steered drains and the dump wire, about 60 fF, and a load current source.
vin in_base 0 0.85
vkick in in_base pwl(0 0 100n 0 100.2n -0.095 107.8125n -0.095 108.0125n 0 200n 0)
xfollow in in dump iref vdda 0 plate_follower
cdump dump 0 60f
iload 0 dump 0

.control
set num_threads=1
save v(in) v(dump) i(vdda)

* Results live in the const plot, because every analysis opens a plot of its own.

* SUPPLY CURRENT
op
let supply = -i(vdda)
setplot const
let quiescent_ua = op1.supply * 1e6

* TRACKING OVER THE SPAN
* With no load and with 2.1 uA sourced and sunk.
let track_worst = 0
foreach load -2.1u 0 2.1u
  alter iload dc = $load
  dc vin 0.45 1.25 0.01
  let error = abs(v(dump) - v(in))
  let worst = vecmax(error)
  set sweep = $curplot
  setplot const
  let worst = {$sweep}.worst
  if worst gt track_worst
    let track_worst = worst
  end
end
let track_error_mv = track_worst * 1e3

* DRIVE
* The load current at which the output leaves the plate by 2.5 mV, sunk and sourced,
* at the two ends of the span. A sweep that never gets there reads its last step, 6 uA.
let drive_worst = 1
foreach level 0.45 1.25
  alter vin dc = $level
  foreach sweep_end 6u -6u
    if $sweep_end gt 0
      dc iload 0 6u 20n
    else
      dc iload 0 -6u -20n
    end
    let away = abs(v(dump) - $level)
    let last = length(away) - 1
    let at = last * 20n
    let k = last
    while k ge 0
      if away[k] ge 2.5m
        let at = k * 20n
      end
      let k = k - 1
    end
    set sweep = $curplot
    setplot const
    let at = {$sweep}.at
    if at lt drive_worst
      let drive_worst = at
    end
  end
end
let drive_ua = drive_worst * 1e6

* STROBE RELEASE
* The plate drops 95 mV for one 7.8125 ns clock, as the comparator's strobe pulls it,
* and the error is read two clocks after the release, where the next pulse turns on.
alter iload dc = 0
alter vin dc = 0.85
tran 0.05n 140n
let gap = v(dump) - v(in)
meas tran settle_at find gap at=123.6375n
set release = $curplot
setplot const
let settle_mv = abs({$release}.settle_at) * 1e3

echo "quiescent_ua = $&quiescent_ua"
echo "track_error_mv = $&track_error_mv"
echo "drive_ua = $&drive_ua"
echo "settle_mv = $&settle_mv"
.endc
.end
