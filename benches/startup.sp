penrix start-up from a supply ramp
.include spice/wire_loads.spice
.include spice/lna_core.spice
.include spice/penrix_lna.spice

* supply and reference, ramped together
vsup sup 0 dc {vdd} pwl(0 0 1u {vdd})
rsup sup feed 0.5
lsup feed vdd 1n
iref 0 iref dc 100u pwl(0 0 1u 100u)
rref iref 0 1meg

* ports
vsource source 0 0
rsource source rfin 50
rload rfout 0 50

xdut rfin rfout iref vdd 0 penrix_lna

* replica of the bias and servo for the ota output range. its drain input is swept
* across the linear region, and the range ends where the ota gain has halved.
vreplica rvdd 0 {vdd}
ireplica 0 riref 100u
xrbias riref rgn rpbias rvdd 0 bias_mirror
xrservo rout rgp rpbias rvdd 0 servo
vrout rout 0 {vdd/2}

.control
set num_threads=1

* operating point guard
op
let supply = v(sup)
set vnom = "$&supply"
let ota = v(xdut.xcore.xservo.ota)
let drain_offset = 1000*(v(xdut.out) - $vnom/2)
let headroom = 1000*(ota*(ota lt $vnom - ota) + ($vnom - ota)*(ota ge $vnom - ota))
echo "drain_offset_mv = $&drain_offset"
echo "ota_headroom_mv = $&headroom"

if abs(drain_offset) le 30*$vnom & headroom ge 50
  tran 10n 31u 0 10n

  * settling, from the last time outside the 2% window
  let outside = abs(v(xdut.out) - $vnom/2) gt 0.02*$vnom
  let last = vecmax(time*outside)
  let tend = time[length(time) - 1]
  let settle = 1e6*(last - 1u)
  let settle = settle*(settle gt 0)
  set settled = "$&settle"
  let finish = last lt tend
  set settled_ok = "$&finish"

  * averages at the end of the run
  linearize i(vsup) v(xdut.out) v(xdut.xcore.xservo.ota)
  let points = length(time)
  let idd = -mean(i(vsup)[points - 501, points - 1])
  let drain = mean(v(xdut.out)[points - 201, points - 1])
  let gate = mean(v(xdut.xcore.xservo.ota)[points - 201, points - 1])
  let pdc = 1000*$vnom*(idd + 100u)
  let drain_error = 1000*(drain - $vnom/2)
  set gate_level = "$&gate"
  set power = "$&pdc"
  set error = "$&drain_error"

  * replica, coarse sweep to find the linear region and a fine one across it
  let low = $vnom/2 - 0.1
  let high = $vnom/2 + 0.1
  dc vrout $&low $&high 1m
  let swing = v(xrservo.ota)
  let middle = (vecmin(swing) + vecmax(swing))/2
  let center = vecmin(v(rout) + 10*(swing le middle))
  let low = center - 12m
  let high = center + 12m
  dc vrout $&low $&high 10u
  let swing = v(xrservo.ota)
  let gain = deriv(swing)/0.8
  let peak = vecmax(gain)
  let linear = gain gt peak/2
  let floor = vecmin(swing + 10*(1 - linear))
  let ceiling = vecmax(swing*linear)
  let gain_db = db(peak)
  let margin_low = 1000*($gate_level - floor)
  let margin_high = 1000*(ceiling - $gate_level)

  if $settled_ok
    echo "settle_us = $settled"
  else
    echo "no settling: the drain never stays within 2% of vdd around vdd/2"
  end
  echo "pdc_mw = $power"
  echo "drain_error_mv = $error"
  echo "ota_gain_db = $&gain_db"
  echo "gp_margin_low_mv = $&margin_low"
  echo "gp_margin_high_mv = $&margin_high"
else
  echo "operating point off: drain $&drain_offset mV from vdd/2, ota $&headroom mV from a rail"
end
.endc
