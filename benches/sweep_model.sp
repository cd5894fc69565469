sweep_model: one point of a long sweep, two tones through the amplifier on the core's model

.include spice/penrix_model.spice

.options reltol=1e-5

* supply as in model_twotone; the model holds no iref pin
vsupply supply 0 dc {vdd}
rfeed supply feed 0.5
lfeed feed vdd 1n

* two sources in series behind the 50 ohm port, set in the control block
vtone_a tone_a 0 dc 0 sin(0 0 3.9g)
vtone_b tone_b tone_a dc 0 sin(0 0 4.1g)
rsource tone_b rfin 50
rload rfout 0 50

xdut rfin rfout vdd 0 penrix_model

.control
set num_threads=1

* point settings, replaced by penrix/sweeps.py; an emf of 20 mV is -30 dBm available
set tone_a = 3.9e9
set emf_a = 0.02
set tone_b = 4.1e9
set emf_b = 0.02
set step = 1p
set settle = 20n
set stop = 60n

* operating point guard
op
let supply_pin = v(vdd)
let drain_offset_mv = 1000*(v(xdut.out) - supply_pin/2)
echo "drain_offset_mv = $&drain_offset_mv"

if abs(drain_offset_mv) <= 30*supply_pin
  let vgs_n = v(xdut.gn) - v(xdut.sn)
  let vsg_p = v(vdd) - v(xdut.gp)
  set vgs_n = $&vgs_n
  set vsg_p = $&vsg_p

  alter @vtone_a[sin] = [ 0 $emf_a $tone_a ]
  alter @vtone_b[sin] = [ 0 $emf_b $tone_b ]
  save v(rfout) v(xdut.gn) v(xdut.sn) v(xdut.gp) v(vdd)
  tran $step $stop $settle $step

  * the model's polynomial holds within 350 mV (vknee) of its gate bias
  let swing_n_mv = 1000*vecmax(abs(v(xdut.gn) - v(xdut.sn) - $vgs_n))
  let swing_p_mv = 1000*vecmax(abs(v(vdd) - v(xdut.gp) - $vsg_p))
  echo "swing_n_mv = $&swing_n_mv"
  echo "swing_p_mv = $&swing_p_mv"

  linearize v(rfout)
  wrdata sweep_rfout.txt v(rfout)
else
  echo "operating point off: drain $&drain_offset_mv mV from vdd/2"
end
.endc

.end
