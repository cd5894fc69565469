bypass: the gain-step bypass at large signal, with the core powered down

.include spice/penrix_lna.spice

.options reltol=1e-5

* available power per tone of the two-tone pair, then of the 4 GHz tone that
* follows it on the same amplifier
.param upper_dbm=-10
.param lower_dbm=-16
.param large_dbm=3
.param small_dbm=-20
.param switch_time=25n
.csparam upper_dbm={upper_dbm}
.csparam lower_dbm={lower_dbm}
.csparam switch_time={switch_time}
.csparam supply_value={vdd}

* one amplifier in bypass with its own supply feed, reference, controls and
* 50 ohm ports; the source emf enters at tone
.subckt bypass_fixture tone rfout supply
rfeed supply feed 0.5
lfeed feed vdd 1n
iref vdd iref dc 100u
rref vdd iref 1meg
rsource tone rfin 50
rload rfout 0 50
vcore_en core_en_drive 0 dc 0
rcore_en core_en_drive core_en 1k
vbyp_on byp_on_drive 0 dc {vdd}
rbyp_on byp_on_drive byp_on 1k
xdut rfin rfout iref vdd 0 byp_on core_en penrix_lna
.ends

* tones at 3.9 and 4.1 GHz until switch_time, where both cross zero, then one
* at 4 GHz; the upper amplifier takes the large tone and the lower the small one
bupper upper 0 v = time < {switch_time} ? {sqrt(8*50*1e-3*pwr(10, upper_dbm/10))}*(sin(2*pi*3.9e9*time) + sin(2*pi*4.1e9*time)) : {sqrt(8*50*1e-3*pwr(10, large_dbm/10))}*sin(2*pi*4e9*(time - {switch_time}))
vsupply_upper supply_upper 0 dc {vdd}
xupper upper rfout_upper supply_upper bypass_fixture

blower lower 0 v = time < {switch_time} ? {sqrt(8*50*1e-3*pwr(10, lower_dbm/10))}*(sin(2*pi*3.9e9*time) + sin(2*pi*4.1e9*time)) : {sqrt(8*50*1e-3*pwr(10, small_dbm/10))}*sin(2*pi*4e9*(time - {switch_time}))
vsupply_lower supply_lower 0 dc {vdd}
xlower lower rfout_lower supply_lower bypass_fixture

* linear stand-in at the upper level: the networks as they are, each switch a
* resistor or a capacitor set from the copies below in the control block. the
* dc blocks are left out, so the stand-in repeats no size of the path
vlinear_low linear_mid 0 dc 0 sin(0 {sqrt(8*50*1e-3*pwr(10, upper_dbm/10))} 3.9g)
vlinear_high linear linear_mid dc 0 sin(0 {sqrt(8*50*1e-3*pwr(10, upper_dbm/10))} 4.1g)
rlinear_source linear linear_in 50
rlinear_load linear_out 0 50
xlinear_input linear_in linear_gn linear_sn 0 input_match
xlinear_output linear_drain linear_out 0 output_match
rlinear_clamp linear_gn 0 1
rlinear_drain linear_drain 0 1
rlinear_ser1 linear_in linear_path 1
rlinear_ser2 linear_path linear_out 1
clinear_shunt linear_path 0 1f

* switch copies with their gates on one source and their drains 1 mV up
vcopy_gate copy_gate 0 dc {vdd}
xcopy_mser1 copy_mser1_d copy_gate 0 0 sg13_lv_nmos w=193.5u l=0.13u ng=18 m=1
vcopy_mser1_d copy_mser1_d 0 dc 1m ac 1
xcopy_mser2 copy_mser2_d copy_gate 0 0 sg13_lv_nmos w=193.5u l=0.13u ng=18 m=1
vcopy_mser2_d copy_mser2_d 0 dc 1m ac 1
xcopy_mshunt copy_mshunt_d copy_gate 0 0 sg13_lv_nmos w=104u l=0.13u ng=10 m=1
vcopy_mshunt_d copy_mshunt_d 0 dc 1m ac 1
xcopy_mclamp copy_mclamp_d copy_gate 0 0 sg13_lv_nmos w=32.2u l=0.13u ng=7 m=1
vcopy_mclamp_d copy_mclamp_d 0 dc 1m ac 1
xcopy_mdrain copy_mdrain_d copy_gate 0 0 sg13_lv_nmos w=42u l=0.13u ng=8 m=1
vcopy_mdrain_d copy_mdrain_d 0 dc 1m ac 1

* copies of the off pair at zero bias, for their thresholds
xcopy_mn 0 0 0 0 sg13_lv_nmos w=65.8u l=0.13u ng=5 m=1 rfmode=1
xcopy_mp 0 0 0 0 sg13_lv_pmos w=160.8u l=0.13u ng=12 m=1 rfmode=1

.control
set num_threads=1

* operating point guard on both amplifiers: the drain switch and the clamp
* hold out and gn at vss, and the ota output holds gp at vdd
op
let off_drain_mv = 1000*max(abs(v(xupper.xdut.out)), abs(v(xlower.xdut.out)))
let off_gate_n_mv = 1000*max(abs(v(xupper.xdut.gn)), abs(v(xlower.xdut.gn)))
let off_gate_p_mv = 1000*max(abs(v(xupper.vdd) - v(xupper.xdut.gp)), abs(v(xlower.vdd) - v(xlower.xdut.gp)))
echo "off_drain_mv = $&off_drain_mv"
echo "off_gate_n_mv = $&off_gate_n_mv"
echo "off_gate_p_mv = $&off_gate_p_mv"

if off_drain_mv lt 50 & off_gate_n_mv lt 50 & off_gate_p_mv lt 50
  * on-resistance with the gates at vdd, and the pair's thresholds. the pmos
  * threshold is reported as a magnitude
  let series_in_ohm = 1m/abs(i(vcopy_mser1_d))
  let series_out_ohm = 1m/abs(i(vcopy_mser2_d))
  let clamp_ohm = 1m/abs(i(vcopy_mclamp_d))
  let drain_ohm = 1m/abs(i(vcopy_mdrain_d))
  let mn_vth = @n.xcopy_mn.nsg13_lv_nmos[vth]
  let mp_vth = @n.xcopy_mp.nsg13_lv_pmos[vth]
  echo "series_in_ron_ohm = $&series_in_ohm"
  echo "series_out_ron_ohm = $&series_out_ohm"
  echo "clamp_ron_ohm = $&clamp_ohm"
  echo "drain_switch_ron_ohm = $&drain_ohm"
  echo "mn_vth = $&mn_vth" > bypass_setup.txt
  echo "mp_vth = $&mp_vth" >> bypass_setup.txt
  echo "linear_dbm = $&upper_dbm" >> bypass_setup.txt
  alter rlinear_ser1 = $&series_in_ohm
  alter rlinear_ser2 = $&series_out_ohm
  alter rlinear_clamp = $&clamp_ohm
  alter rlinear_drain = $&drain_ohm

  * off capacitance at 4 GHz with the gates at vss. the gates go back to vdd
  * before the transient, because an off copy with 1 mV across it stopped its
  * first step on "timestep too small"
  alter vcopy_gate dc = 0
  ac lin 1 4e9 4e9
  let shunt_f = abs(imag(i(vcopy_mshunt_d)))/(2*pi*4e9)
  let shunt_ff = 1e15*shunt_f
  let clamp_coff_ff = 1e15*abs(imag(i(vcopy_mclamp_d)))/(2*pi*4e9)
  let drain_coff_ff = 1e15*abs(imag(i(vcopy_mdrain_d)))/(2*pi*4e9)
  echo "shunt_coff_ff = $&shunt_ff"
  echo "clamp_coff_ff = $&clamp_coff_ff"
  echo "drain_switch_coff_ff = $&drain_coff_ff"
  alter clinear_shunt = $&shunt_f
  alter vcopy_gate dc = $&supply_value

  * the two-tone record runs from 5 ns, when the networks have rung down, to
  * the last sample before switch_time: two common periods of 10 ns, as few as
  * the extractor takes. 25 ns of settling instead of 5 ns moved IIP3 by
  * 0.002 dB at tt and at ss. the 4 GHz tone settles within 1 ns and keeps
  * 4 periods after that
  set settle = 5e-9
  let stop = switch_time + 2n
  save v(upper) v(rfout_upper) v(lower) v(rfout_lower) v(linear_out) i(vsupply_lower)
  save v(xupper.xdut.gn) v(xupper.xdut.sn) v(xupper.xdut.gp) v(xupper.xdut.out) v(xupper.vdd)
  tran 1.25p $&stop $settle 1.25p
  linearize
  set whole = $curplot
  let last = floor((switch_time - $settle)/1.25p + 0.5) - 1

  * supply power over the lower amplifier's two-tone record
  let pdc_mw = -1000*supply_value*mean(i(vsupply_lower)[0,$&last])
  echo "pdc_mw = $&pdc_mw"

  * 4 GHz records, whole
  set wr_singlescale
  shell mkdir -p tone_large tone_small
  wrdata tone_large/function_rfout.txt v(rfout_upper)
  wrdata tone_large/function_emf.txt v(upper)
  wrdata tone_small/function_rfout.txt v(rfout_lower)
  wrdata tone_small/function_emf.txt v(lower)
  echo "tone 4e9" > tone_large/function_setup.txt
  echo "periods 4" >> tone_large/function_setup.txt
  echo "tone 4e9" > tone_small/function_setup.txt
  echo "periods 4" >> tone_small/function_setup.txt
  wrdata bypass_swing.txt v(xupper.xdut.gn) v(xupper.xdut.sn) v(xupper.xdut.gp) v(xupper.xdut.out) v(xupper.vdd)

  * two-tone records, cut before switch_time in a plot of their own
  setplot new
  let time = {$whole}.time[0,{$whole}.last]
  let upper_rfout = {$whole}.v(rfout_upper)[0,{$whole}.last]
  let lower_rfout = {$whole}.v(rfout_lower)[0,{$whole}.last]
  let linear_rfout = {$whole}.v(linear_out)[0,{$whole}.last]
  setscale time
  wrdata bypass_upper.txt upper_rfout
  wrdata bypass_lower.txt lower_rfout
  wrdata bypass_linear.txt linear_rfout
  echo "tones 3.9e9 4.1e9" > twotone_levels.txt
  echo "periods 2" >> twotone_levels.txt
  echo "levels 2" >> twotone_levels.txt
  echo "record $&upper_dbm bypass_upper.txt" >> twotone_levels.txt
  echo "record $&lower_dbm bypass_lower.txt" >> twotone_levels.txt
else
  echo "operating point off: drain $&off_drain_mv mV above vss, gn $&off_gate_n_mv mV above vss, gp $&off_gate_p_mv mV below vdd"
end
.endc

.end
