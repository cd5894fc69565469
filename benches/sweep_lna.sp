sweep_lna: one point of a long sweep, two tones through the whole amplifier

.include spice/penrix_lna.spice

.options reltol=1e-5

* supply and reference, held at their final values because the transient
* starts from the operating point
vsupply supply 0 dc {vdd}
rfeed supply feed 0.5
lfeed feed vdd 1n
iref vdd iref dc 100u
rref vdd iref 1meg

* two sources in series behind the 50 ohm port, set in the control block
vtone_a tone_a 0 dc 0 sin(0 0 4g)
vtone_b tone_b tone_a dc 0 sin(0 0 4.1g)
rsource tone_b rfin 50
rload rfout 0 50

* mode controls at the supply's logic levels, amplify
vcore_en core_en_drive 0 dc {vdd}
rcore_en core_en_drive core_en 1k
vbyp_on byp_on_drive 0 dc 0
rbyp_on byp_on_drive byp_on 1k

xdut rfin rfout iref vdd 0 byp_on core_en penrix_lna

.control
set num_threads=1

* point settings, replaced by penrix/sweeps.py; an emf of 20 mV is -30 dBm available
set tone_a = 4e9
set emf_a = 0.02
set tone_b = 4.1e9
set emf_b = 0
set step = 1p
set settle = 20n
set stop = 22n

* operating point guard; gp carries no dc current, so it reads the ota output
op
let supply_pin = v(vdd)
let drain_offset_mv = 1000*(v(xdut.out) - supply_pin/2)
let ota_headroom_mv = 1000*min(v(xdut.gp), supply_pin - v(xdut.gp))
echo "drain_offset_mv = $&drain_offset_mv"
echo "ota_headroom_mv = $&ota_headroom_mv"

if abs(drain_offset_mv) <= 30*supply_pin & ota_headroom_mv >= 50
  alter @vtone_a[sin] = [ 0 $emf_a $tone_a ]
  alter @vtone_b[sin] = [ 0 $emf_b $tone_b ]
  save v(rfout)
  tran $step $stop $settle $step
  linearize v(rfout)
  wrdata sweep_rfout.txt v(rfout)
else
  echo "operating point off: drain $&drain_offset_mv mV from vdd/2, ota $&ota_headroom_mv mV from a rail"
end
.endc

.end
