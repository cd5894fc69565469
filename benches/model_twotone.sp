model_twotone: intermodulation of the amplifier on the core's model, tones at 3.9 and 4.1 GHz

.include spice/penrix_model.spice

.options reltol=1e-5

* supply and reference as in twotone; the model holds no iref pin
vsupply supply 0 dc {vdd}
rfeed supply feed 0.5
lfeed feed vdd 1n

* two tones in series behind the 50 ohm port, amplitudes set in the control block
vtone_low tone_low 0 dc 0 sin(0 0 3.9g)
vtone_high tone_high tone_low dc 0 sin(0 0 4.1g) ac 1
rsource tone_high rfin 50
rload rfout 0 50

xdut rfin rfout vdd 0 penrix_model

.control
set num_threads=1

* operating point guard
op
let supply_pin = v(vdd)
let drain_offset_mv = 1000*(v(xdut.out) - supply_pin/2)
echo "drain_offset_mv = $&drain_offset_mv"

if abs(drain_offset_mv) <= 30*supply_pin
  let drain_dc = v(xdut.out)
  set drain_dc = $&drain_dc

  * gate voltage gain at 4 GHz, vgs of mn over the source emf
  ac lin 1 4e9 4e9
  let x = mag(v(xdut.gn) - v(xdut.sn))
  echo "x_4ghz = $&x"
  let transducer_db = db(v(rfout)) + 6.0206
  echo "gain_4ghz_db = $&transducer_db"

  set f_low = 3.9e9
  set f_high = 4.1e9
  set settle = 20n
  set stop = 60n
  echo "tones $f_low $f_high" > twotone_levels.txt
  echo "periods 4" >> twotone_levels.txt

  save v(rfout) v(xdut.out)
  foreach level 30 36
    let pin_dbm = -$level
    let emf = sqrt(8*50*1e-3*10^(pin_dbm/10))
    alter @vtone_low[sin] = [ 0 $&emf $f_low ]
    alter @vtone_high[sin] = [ 0 $&emf $f_high ]
    tran 1p $stop $settle 1p
    let drain_peak_mv = 1000*vecmax(abs(v(xdut.out) - $drain_dc))
    echo "drain_peak_m{$level}_mv = $&drain_peak_mv"
    linearize v(rfout)
    wrdata twotone_m{$level}.txt v(rfout)
    echo "record -$level twotone_m{$level}.txt" >> twotone_levels.txt
  end
else
  echo "operating point off: drain $&drain_offset_mv mV from vdd/2"
end
.endc

.end
