core_startup: the drawn core alone from a supply ramp, its source returned through ls

* supply ramp, and the reference returned to vdd as in every bench
vsup sup 0 dc {vdd} pwl(0 0 1u {vdd})
rsup sup feed 0.5
lsup feed vdd 1n
iref vdd iref dc 100u pwl(0 0 1n 0 1u 100u)
rref vdd iref 1meg

xls sn 0 coil l=0.58n
* core_en rises with the supply
vcore_en core_en_drive 0 dc {vdd} pwl(0 0 1u {vdd})
rcore_en core_en_drive core_en 1k

xdut gn sn gp out iref vdd 0 core_en lna_core

.control
set num_threads=1

* start-up, printed as the run's length when the drain never settles
tran 10n 31u 0 10n
let supply = v(sup)
let vnom = supply[length(supply) - 1]
set vnom = "$&vnom"
let outside = abs(v(out) - $vnom/2) gt 0.02*$vnom
let last = vecmax(time*outside)
let tend = time[length(time) - 1]
let settle = 1e6*(last - 1u)
let settle = settle*(settle gt 0)
if last ge tend - 20n
  let settle = 1e6*(tend - 1u)
  echo "no settling: the drain never stays within 2% of vdd around vdd/2"
end
echo "settle_us = $&settle"

linearize v(out) v(gp)
let points = length(time)
let drain = mean(v(out)[points - 201, points - 1])
let gate = mean(v(gp)[points - 201, points - 1])
let drain_error_mv = 1000*(drain - $vnom/2)
echo "drain_error_mv = $&drain_error_mv"
echo "gp_v = $&gate"
.endc
.end
