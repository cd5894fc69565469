twotone: intermodulation of the whole amplifier, tones at 3.9 and 4.1 GHz

.include spice/penrix_lna.spice

.options reltol=1e-5

* input levels per tone: 2 runs -30 and -36 dBm for the slope, 1 runs -30 dBm alone
.param twotone_levels=2
.csparam twotone_levels={twotone_levels}

* supply and reference, held at their final values because the transient
* starts from the operating point
vsupply supply 0 dc {vdd}
rfeed supply feed 0.5
lfeed feed vdd 1n
iref vdd iref dc 100u
rref vdd iref 1meg

* two tones in series behind the 50 ohm port, amplitudes set in the control block
vtone_low tone_low 0 dc 0 sin(0 0 3.9g)
vtone_high tone_high tone_low dc 0 sin(0 0 4.1g)
rsource tone_high rfin 50
rload rfout 0 50

* mode controls at the supply's logic levels, amplify
vcore_en core_en_drive 0 dc {vdd}
rcore_en core_en_drive core_en 1k
vbyp_on byp_on_drive 0 dc 0
rbyp_on byp_on_drive byp_on 1k

xdut rfin rfout iref vdd 0 byp_on core_en penrix_lna

* copies of mn and mp, biased from the amplifier's operating point in the control
* block, give the saturation voltages that the extracted core cannot be probed for
xcopy_mn copy_mn_d copy_mn_g 0 0 sg13_lv_nmos w=65.8u l=0.13u ng=5 m=1 rfmode=1
vcopy_mn_d copy_mn_d 0 dc 0
vcopy_mn_g copy_mn_g 0 dc 0
xcopy_mp copy_mp_d copy_mp_g 0 0 sg13_lv_pmos w=160.8u l=0.13u ng=12 m=1 rfmode=1
vcopy_mp_d copy_mp_d 0 dc 0
vcopy_mp_g copy_mp_g 0 dc 0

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
  * drain margin above saturation of both devices
  let drain_dc = v(xdut.out)
  set drain_dc = $&drain_dc
  let mn_vds = v(xdut.out) - v(xdut.sn)
  let mn_vgs = v(xdut.gn) - v(xdut.sn)
  let mp_vds = v(xdut.out) - v(vdd)
  let mp_vgs = v(xdut.gp) - v(vdd)
  alter vcopy_mn_d dc = $&mn_vds
  alter vcopy_mn_g dc = $&mn_vgs
  alter vcopy_mp_d dc = $&mp_vds
  alter vcopy_mp_g dc = $&mp_vgs
  op
  let mn_margin = @n.xcopy_mn.nsg13_lv_nmos[vsat]
  let mp_margin = @n.xcopy_mp.nsg13_lv_pmos[vsat]
  let margin = mn_margin*(mn_margin lt mp_margin) + mp_margin*(mn_margin ge mp_margin)
  let margin_mv = 1000*margin
  set margin_mv = $&margin_mv
  echo "drain_margin_mv = $margin_mv"

  * tones and record window
  * the first 5 ns are dropped for the ringing of both matching networks, and
  * the next two common periods of 10 ns are recorded. Against a 10 ns drop,
  * iip3_dbm moved by at most 0.008 dB, im3_slope by 0.001 and drain_room by
  * under 0.01 mV at every corner. One recorded period agreed as closely, but
  * it leaves the settling check of penrix/iip3.py nothing to compare
  set f_low = 3.9e9
  set f_high = 4.1e9
  set settle = 5n
  set stop = 25n
  echo "tones $f_low $f_high" > twotone_levels.txt
  echo "periods 2" >> twotone_levels.txt
  echo "levels $&twotone_levels" >> twotone_levels.txt
  if twotone_levels = 1
    set levels = ( 30 )
  else
    set levels = ( 30 36 )
  end

  save v(rfout) v(xdut.out)
  foreach level $levels
    let pin_dbm = -$level
    let emf = sqrt(8*50*1e-3*10^(pin_dbm/10))
    alter @vtone_low[sin] = [ 0 $&emf $f_low ]
    alter @vtone_high[sin] = [ 0 $&emf $f_high ]

    * linearize interpolates linearly, so the step stays short. At 2 ps the
    * -36 dBm IIP3 read 0.65 dB off, and 1.25 ps agrees with 1 ps within 0.02 dB
    tran 1.25p $stop $settle 1.25p
    let drain_peak = vecmax(abs(v(xdut.out) - $drain_dc))
    let drain_peak_mv = 1000*drain_peak
    let drain_room_mv = $margin_mv - drain_peak_mv
    echo "drain_peak_m{$level}_mv = $&drain_peak_mv"
    echo "drain_room_m{$level}_mv = $&drain_room_mv"

    * fixed 1.25 ps grid, so every 10 ns period holds exactly 8000 samples
    linearize v(rfout)
    wrdata twotone_m{$level}.txt v(rfout)
    echo "record -$level twotone_m{$level}.txt" >> twotone_levels.txt
  end
else
  echo "operating point off: drain $&drain_offset_mv mV from vdd/2, ota $&ota_headroom_mv mV from a rail"
end
.endc

.end
