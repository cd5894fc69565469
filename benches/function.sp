function: transducer gain of a 4 GHz tone through the whole amplifier

.include spice/penrix_lna.spice

.options reltol=1e-5

* supply and reference, held at their final values because the transient
* starts from the operating point
vsupply supply 0 dc {vdd}
rfeed supply feed 0.5
lfeed feed vdd 1n
iref vdd iref dc 100u
rref vdd iref 1meg

* -30 dBm available from the 50 ohm port
.param pin_dbm=-30
vtone tone 0 dc 0 sin(0 {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))} 4g)
rsource tone rfin 50
rload rfout 0 50

* mode controls at the supply's logic levels, amplify
vcore_en core_en_drive 0 dc {vdd}
rcore_en core_en_drive core_en 1k
vbyp_on byp_on_drive 0 dc 0
rbyp_on byp_on_drive byp_on 1k

xdut rfin rfout iref vdd 0 byp_on core_en penrix_lna

.control
set num_threads=1

* operating point guard; gp carries no dc current, so it reads the ota output
op
let supply_pin = v(vdd)
let drain_offset_mv = 1000*(v(xdut.out) - supply_pin/2)
let ota_headroom_mv = 1000*min(v(xdut.gp), supply_pin - v(xdut.gp))
echo "drain_offset_mv = $&drain_offset_mv"
echo "ota_headroom_mv = $&ota_headroom_mv"

if abs(drain_offset_mv) <= 30*supply_pin & ota_headroom_mv >= 50
  * 8 ns of settling, then 40 whole periods of the tone. Against 20 ns of
  * settling, gain_db agreed within 0.001 dB at every corner
  save v(rfout) v(tone)
  tran 1p 18n 8n 2p
  linearize v(rfout) v(tone)

  wrdata function_rfout.txt v(rfout)
  wrdata function_emf.txt v(tone)
  echo "tone 4e9" > function_setup.txt
  echo "periods 40" >> function_setup.txt
else
  echo "operating point off: drain $&drain_offset_mv mV from vdd/2, ota $&ota_headroom_mv mV from a rail"
end
.endc

.end
