penrix drain servo loop gain

* supply, and the reference returned to vdd as in every bench
vsup sup 0 {vdd}
rsup sup feed 0.5
lsup feed vdd 1n
iref vdd iref dc 100u
rref vdd iref 1meg

* ports
vsource source 0 0
rsource source rfin 50
rload rfout 0 50

* mode controls at the supply's logic levels, amplify
vcore_en core_en_drive 0 dc {vdd}
rcore_en core_en_drive core_en 1k
vbyp_on byp_on_drive 0 dc 0
rbyp_on byp_on_drive byp_on 1k

* the amplifier flattened one level, so that nets inside the core can be reached
xin rfin gn sn 0 input_match
xcore gn sn gp out iref vdd 0 core_en lna_core
xout out rfout 0 output_match
xbyp rfin rfout byp_on vdd 0 bypass_switch

* ac current probes on the ota output and the pmos gate carry no dc current, so the
* operating point stays closed-loop. the servo has no series element to cut, so the loop
* is opened in the algebra below. rfeed is the only branch between the two probed nodes,
* and the two runs separate it from the ota's transadmittance yf, whose return ratio is
* the loop gain.
iota 0 xcore.ota dc 0 ac 0
igate 0 gp dc 0 ac 0

.control
set num_threads=1

* operating point guard
op
let supply = v(sup)
set vnom = "$&supply"
let ota = v(xcore.ota)
let drain_offset = 1000*(v(out) - $vnom/2)
let headroom = 1000*(ota*(ota lt $vnom - ota) + ($vnom - ota)*(ota ge $vnom - ota))
echo "drain_offset_mv = $&drain_offset"
echo "ota_headroom_mv = $&headroom"

if abs(drain_offset) le 30*$vnom & headroom ge 50
  alter iota ac = 1
  ac dec 50 1k 1g
  let z11 = v(xcore.ota)
  let z21 = v(gp)
  let feed = v(gp)/v(xcore.ota)
  let sense = v(xcore.xservo.sense)/v(out)
  let lift = v(gn)/v(gp)

  alter iota ac = 0
  alter igate ac = 1
  ac dec 50 1k 1g
  let z12 = v(xcore.ota)
  let z22 = v(gp)
  let z11 = ac1.z11
  let z21 = ac1.z21

  * loop gain
  let det = z11*z22 - z12*z21
  let yr = z21/det
  let yd = z22/det - yr
  let yg = z11/det - yr
  let yf = yr - z12/det
  let det0 = yd*yg + yd*yr + yr*yg
  let loop = yr*yf/det0
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossover_hz when loop_db=0
  meas ac crossover_phase_deg find loop_phase at=crossover_hz
  meas ac phase180_hz when loop_phase=-180
  meas ac phase180_loop_db find loop_db at=phase180_hz
  meas ac phase135_hz when loop_phase=-135

  * single poles and the corner of the cc path
  let feed_db = db(ac1.feed)
  let sense_db = db(ac1.sense/0.8)
  let lift_db = db(ac1.lift)
  meas ac feed_pole_hz when feed_db=-3
  meas ac sense_pole_hz when sense_db=-3
  meas ac lift_top_db find lift_db at=crossover_hz
  let lift_edge = lift_top_db - 3
  meas ac lift_corner_hz when lift_db=lift_edge

  let phase_margin = 180 + crossover_phase_deg
  let gain_margin = -phase180_loop_db
  let crossover_mhz = crossover_hz/1e6
  let first = feed_pole_hz*(feed_pole_hz lt sense_pole_hz) + sense_pole_hz*(feed_pole_hz ge sense_pole_hz)
  let ratio = first/crossover_hz
  let dc_gain = loop_db[0]
  echo "phase_margin_deg = $&phase_margin"
  echo "gain_margin_db = $&gain_margin"
  echo "crossover_mhz = $&crossover_mhz"
  echo "pole_ratio_min = $&ratio"
  echo "loop_dc_gain_db = $&dc_gain"
else
  echo "operating point off: drain $&drain_offset mV from vdd/2, ota $&headroom mV from a rail"
end
.endc
