penrix start-up from a supply ramp
.include spice/penrix_lna.spice

* the reference may arrive after the supply; iref_delay moves its ramp
.param iref_delay=0

* supply ramp, and the reference returned to vdd as in every bench
vsup sup 0 dc {vdd} pwl(0 0 1u {vdd})
rsup sup feed 0.5
lsup feed vdd 1n
iref vdd iref dc 100u pwl(0 0 {iref_delay + 1n} 0 {iref_delay + 1u} 100u)
rref vdd iref 1meg

* ports
vsource source 0 0
rsource source rfin 50
rload rfout 0 50

* core_en rises with the supply, byp_on stays low
vcore_en core_en_drive 0 dc {vdd} pwl(0 0 1u {vdd})
rcore_en core_en_drive core_en 1k
vbyp_on byp_on_drive 0 dc 0
rbyp_on byp_on_drive byp_on 1k

xdut rfin rfout iref vdd 0 byp_on core_en penrix_lna

* a second core for the ota output range, its drain held and swept across the
* linear region; gp draws no dc current, so it reads the ota output. the range
* ends where the ota gain has halved
vreplica rvdd 0 {vdd}
ireplica rvdd riref 100u
vrout rout 0 {vdd/2}
xreplica rgn 0 rgp rout riref rvdd 0 rvdd lna_core

.control
set num_threads=1

* start-up, printed as the run's length less the 1 us ramp when the drain never
* settles. The run must last more than 21 us to keep that above the 20 us rows
tran 10n 24u 0 10n
let supply = v(sup)
let vnom = supply[length(supply) - 1]
set vnom = "$&vnom"
let outside = abs(v(xdut.out) - $vnom/2) gt 0.02*$vnom
let last = vecmax(time*outside)
let tend = time[length(time) - 1]
let settle = 1e6*(last - 1u)
let settle = settle*(settle gt 0)
if last ge tend - 20n
  let settle = 1e6*(tend - 1u)
  echo "no settling: the drain never stays within 2% of vdd around vdd/2"
end
echo "settle_us = $&settle"

* averages at the end of the run
linearize i(vsup) v(xdut.out) v(xdut.gp)
let points = length(time)
let idd = -mean(i(vsup)[points - 501, points - 1])
let drain = mean(v(xdut.out)[points - 201, points - 1])
let gate = mean(v(xdut.gp)[points - 201, points - 1])
let pdc = 1000*$vnom*idd
let drain_error = 1000*(drain - $vnom/2)
set gate_level = "$&gate"
set power = "$&pdc"
set error = "$&drain_error"

* operating point guard on the settled state
let drain_offset = drain_error
let headroom = 1000*(gate*(gate lt $vnom - gate) + ($vnom - gate)*(gate ge $vnom - gate))
echo "drain_offset_mv = $&drain_offset"
echo "ota_headroom_mv = $&headroom"

if abs(drain_offset) le 30*$vnom & headroom ge 50
  * replica, coarse sweep to find the linear region and a fine one across it
  let low = $vnom/2 - 0.1
  let high = $vnom/2 + 0.1
  dc vrout $&low $&high 1m
  let swing = v(rgp)
  let middle = (vecmin(swing) + vecmax(swing))/2
  let center = vecmin(v(rout) + 10*(swing le middle))
  let low = center - 12m
  let high = center + 12m
  dc vrout $&low $&high 10u
  let swing = v(rgp)
  let gain = deriv(swing)/0.8
  let peak = vecmax(gain)
  let linear = gain gt peak/2
  let floor = vecmin(swing + 10*(1 - linear))
  let ceiling = vecmax(swing*linear)
  let gain_db = db(peak)
  let margin_low = 1000*($gate_level - floor)
  let margin_high = 1000*(ceiling - $gate_level)

  echo "pdc_mw = $power"
  echo "drain_error_mv = $error"
  echo "ota_gain_db = $&gain_db"
  echo "gp_margin_low_mv = $&margin_low"
  echo "gp_margin_high_mv = $&margin_high"
else
  echo "operating point off: drain $&drain_offset mV from vdd/2, ota $&headroom mV from a rail"
end

* start-up record for the datasheet, on an even time grid. it is written last,
* because linearize leaves its own plot current
setplot tran1
linearize v(sup) v(xdut.out) v(xdut.gp)
set wr_singlescale
wrdata startup.txt v(sup) v(xdut.out) v(xdut.gp)
.endc
