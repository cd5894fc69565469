sparam: s-parameters and rollett stability of the whole amplifier

.include spice/penrix_lna.spice

* supply and reference
vsupply supply 0 dc {vdd}
rfeed supply feed 0.5
lfeed feed vdd 1n
iref vdd iref dc 100u
rref vdd iref 1meg

* 50 ohm ports, both at 0 V dc
vport1 rfin 0 dc 0 portnum 1 z0=50
vport2 rfout 0 dc 0 portnum 2 z0=50

* mode controls at the supply's logic levels; bypass=1 selects the gain-step bypass
.param bypass=0
.csparam bypass_mode={bypass}
vcore_en core_en_drive 0 dc {vdd*(1 - bypass)}
rcore_en core_en_drive core_en 1k
vbyp_on byp_on_drive 0 dc {vdd*bypass}
rbyp_on byp_on_drive byp_on 1k

xdut rfin rfout iref vdd 0 byp_on core_en penrix_lna

* the pair's in-cell capacitance share, moved by the bound rows
.param pair_pre_layout=1
.csparam pre_layout_used={pair_pre_layout}

* copies of mn and mp at the amplifier's operating point, for the pair's
* capacitance at this share; the extracted core cannot be probed inside
xcopy_mn copy_mn_d copy_mn_g 0 0 sg13_lv_nmos w=65.8u l=0.13u ng=5 m=1 rfmode=1 pre_layout={pair_pre_layout}
vcopy_mn_d copy_mn_d 0 dc 0 ac 0
vcopy_mn_g copy_mn_g 0 dc 0 ac 0
xcopy_mp copy_mp_d copy_mp_g 0 0 sg13_lv_pmos w=160.8u l=0.13u ng=12 m=1 rfmode=1 pre_layout={pair_pre_layout}
vcopy_mp_d copy_mp_d 0 dc 0 ac 0
vcopy_mp_g copy_mp_g 0 dc 0 ac 0

.control
set num_threads=1

* operating point guard; gp carries no dc current, so it reads the ota output.
* in bypass the drain switch and the clamp hold out and gn at vss and the ota
* output holds gp at vdd
op
let supply_pin = v(vdd)
let drain_offset_mv = 1000*(v(xdut.out) - supply_pin/2)
let ota_headroom_mv = 1000*min(v(xdut.gp), supply_pin - v(xdut.gp))
echo "pair_pre_layout = $&pre_layout_used"
echo "bypass = $&bypass_mode"
if bypass_mode = 0
  echo "drain_offset_mv = $&drain_offset_mv"
  echo "ota_headroom_mv = $&ota_headroom_mv"
  let mode_held = abs(drain_offset_mv) <= 30*supply_pin & ota_headroom_mv >= 50
else
  let off_drain_mv = 1000*v(xdut.out)
  let off_gate_n_mv = 1000*v(xdut.gn)
  let off_gate_p_mv = 1000*(supply_pin - v(xdut.gp))
  echo "off_drain_mv = $&off_drain_mv"
  echo "off_gate_n_mv = $&off_gate_n_mv"
  echo "off_gate_p_mv = $&off_gate_p_mv"
  let mode_held = abs(off_drain_mv) lt 50 & abs(off_gate_n_mv) lt 50 & abs(off_gate_p_mv) lt 50
end
let mn_vds = v(xdut.out) - v(xdut.sn)
let mn_vgs = v(xdut.gn) - v(xdut.sn)
let mp_vds = v(xdut.out) - supply_pin
let mp_vgs = v(xdut.gp) - supply_pin
set mn_vds = $&mn_vds
set mn_vgs = $&mn_vgs
set mp_vds = $&mp_vds
set mp_vgs = $&mp_vgs

if mode_held
  * band, 25 MHz steps
  sp lin 71 3.1e9 4.85e9
  let s21_min_db = vecmin(db(s_2_1))
  let s21_max_db = vecmax(db(s_2_1))
  let s11_max_db = vecmax(db(s_1_1))
  let s22_max_db = vecmax(db(s_2_2))
  let s21_ripple_db = s21_max_db - s21_min_db

  * stability, 100 MHz steps to 20 GHz and 10 MHz steps below the band
  sp lin 200 0.1e9 20e9
  let delta = s_1_1*s_2_2 - s_1_2*s_2_1
  let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
  let k_wide = vecmin(rollett)
  let k_wide_ghz = vecmax((rollett eq k_wide)*real(frequency))/1e9
  let k_wide_product = vecmax((rollett eq k_wide)*rollett*mag(s_2_1))
  let delta_wide = vecmax(mag(delta))
  let s21_db = db(s_2_1)
  let s11_db = db(s_1_1)
  let s22_db = db(s_2_2)
  set wr_singlescale
  wrdata sparam_wide.txt s21_db s11_db s22_db rollett

  sp lin 251 0.5e9 3e9
  let delta = s_1_1*s_2_2 - s_1_2*s_2_1
  let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
  let k_min = vecmin(rollett)
  let k_min_ghz = vecmax((rollett eq k_min)*real(frequency))/1e9
  let k_s21_product = vecmax((rollett eq k_min)*rollett*mag(s_2_1))
  let delta_max = vecmax(mag(delta))
  if sp2.k_wide < k_min
    let k_min = sp2.k_wide
    let k_min_ghz = sp2.k_wide_ghz
    let k_s21_product = sp2.k_wide_product
  end
  if sp2.delta_wide > delta_max
    let delta_max = sp2.delta_wide
  end

  echo "s21_min_db = $&sp1.s21_min_db"
  echo "s21_max_db = $&sp1.s21_max_db"
  echo "s11_max_db = $&sp1.s11_max_db"
  echo "s22_max_db = $&sp1.s22_max_db"
  echo "s21_ripple_db = $&sp1.s21_ripple_db"
  echo "k_min = $&k_min"
  echo "k_min_ghz = $&k_min_ghz"
  echo "delta_max = $&delta_max"
  echo "k_s21_product = $&k_s21_product"

  * pair's capacitance at 1 GHz: gates driven for cgg, drains driven for cgd
  if bypass_mode = 0
  alter vcopy_mn_d dc = $mn_vds
  alter vcopy_mn_g dc = $mn_vgs
  alter vcopy_mp_d dc = $mp_vds
  alter vcopy_mp_g dc = $mp_vgs
  alter @vcopy_mn_g[acmag] = 1
  alter @vcopy_mp_g[acmag] = 1
  ac lin 1 1e9 1e9
  let mn_cgg_ff = 1e15*abs(imag(i(vcopy_mn_g)))/(2*pi*1e9)
  let mp_cgg_ff = 1e15*abs(imag(i(vcopy_mp_g)))/(2*pi*1e9)
  set mn_cgg_ff = $&mn_cgg_ff
  set mp_cgg_ff = $&mp_cgg_ff
  alter @vcopy_mn_g[acmag] = 0
  alter @vcopy_mp_g[acmag] = 0
  alter @vcopy_mn_d[acmag] = 1
  alter @vcopy_mp_d[acmag] = 1
  ac lin 1 1e9 1e9
  let mn_cgd_ff = 1e15*abs(imag(i(vcopy_mn_g)))/(2*pi*1e9)
  let mp_cgd_ff = 1e15*abs(imag(i(vcopy_mp_g)))/(2*pi*1e9)
  echo "mn_cgg_ff = $mn_cgg_ff"
  echo "mn_cgd_ff = $&mn_cgd_ff"
  echo "mp_cgg_ff = $mp_cgg_ff"
  echo "mp_cgd_ff = $&mp_cgd_ff"
  end
else
  echo "operating point off: drain $&drain_offset_mv mV from vdd/2, ota $&ota_headroom_mv mV from a rail, bypass $&bypass_mode"
end
.endc

.end
