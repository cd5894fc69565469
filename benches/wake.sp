wake: leaving bypass for amplify with the supply up

.include spice/penrix_lna.spice

* supply and reference, held at their final values
vsupply supply 0 dc {vdd}
rfeed supply feed 0.5
lfeed feed vdd 1n
iref vdd iref dc 100u
rref vdd iref 1meg

* ports
vsource source 0 0
rsource source rfin 50
rload rfout 0 50

* the power-down point first, then byp_on falls and core_en rises 20 ns later
.param wake_at=30n
.csparam wake_at={wake_at}
vbyp_on byp_on_drive 0 dc {vdd} pwl(0 {vdd} 10n {vdd} 20n 0)
rbyp_on byp_on_drive byp_on 1k
vcore_en core_en_drive 0 dc 0 pwl(0 0 {wake_at} 0 {wake_at + 10n} {vdd})
rcore_en core_en_drive core_en 1k

xdut rfin rfout iref vdd 0 byp_on core_en penrix_lna

.control
set num_threads=1

* operating point guard on the power-down point
op
let supply_pin = v(vdd)
let off_drain_mv = 1000*v(xdut.out)
let off_gate_n_mv = 1000*v(xdut.gn)
let off_gate_p_mv = 1000*(supply_pin - v(xdut.gp))
echo "off_drain_mv = $&off_drain_mv"
echo "off_gate_n_mv = $&off_gate_n_mv"
echo "off_gate_p_mv = $&off_gate_p_mv"

if abs(off_drain_mv) lt 50 & abs(off_gate_n_mv) lt 50 & abs(off_gate_p_mv) lt 50
  * the time counts from the start of core_en's edge. the run ends 14 us
  * later, so a drain that never settles prints more than the row's 13 us
  let stop = wake_at + 14u
  save v(supply) v(xdut.out)
  tran 10n $&stop 0 10n
  let vnom = v(supply)[length(v(supply)) - 1]
  let outside = abs(v(xdut.out) - vnom/2) gt 0.02*vnom
  let last = vecmax(time*outside)
  let tend = time[length(time) - 1]
  let settle = 1e6*(last - wake_at)
  let settle = settle*(settle gt 0)
  if last ge tend - 20n
    let settle = 1e6*(tend - wake_at)
    echo "no settling: the drain never stays within 2% of vdd around vdd/2"
  end
  echo "settle_us = $&settle"
else
  echo "operating point off: drain $&off_drain_mv mV, gn $&off_gate_n_mv mV above vss, gp $&off_gate_p_mv mV below vdd"
end
.endc

.end
