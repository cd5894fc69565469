core_dc: per-device derivatives of the rf pair at its closed-loop operating point
* the amplifier (a) finds the operating point and the gate phasing at 200 mhz;
* the core copy (b) has both gates, the drain and sn held by sources, so each
* device is swept alone: mn read at sn, mp read at its own vdd feed

.include spice/wire_loads.spice
.include spice/lna_core.spice

* (a) whole amplifier, flattened one level so gp is reachable
vsupa supa 0 dc {vdd}
rfeeda supa feeda 0.5
lfeeda feeda vdda 1n
irefa vdda irefa dc 100u
rirefa vdda irefa 1meg
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
xin rfin gn sn 0 input_match
xcore gn sn gp out irefa vdda 0 lna_core
xout out rfout 0 output_match
rload rfout 0 50

* (b) core alone, nodes held
vsupb vddb 0 dc {vdd}
irefb vddb irefb dc 100u
rirefb vddb irefb 1meg
vgn gnb 0 dc 0.7
vgp gpb 0 dc 0.5
vout outb 0 dc 0.6
vsn snb 0 dc 0
xcoreb gnb snb gpb outb irefb vddb 0 lna_core

.control
set num_threads=1
set wr_singlescale
op
let vsup = v(vdda)
let drain_offset_mv = 1000*(v(out) - vsup/2)
let ota_headroom_mv = 1000*min(v(xcore.xservo.ota), vsup - v(xcore.xservo.ota))
echo "drain_offset_mv = $&drain_offset_mv"
echo "ota_headroom_mv = $&ota_headroom_mv"
if abs(drain_offset_mv) < 30*vsup & ota_headroom_mv > 50
  let supply_ma = -1000*@vsupa[i]
  echo "op_gn_v = $&v(gn)"
  echo "op_gp_v = $&v(gp)"
  echo "op_out_v = $&v(out)"
  echo "op_current_ma = $&supply_ma"

  * held values as variables, because every analysis opens a new plot
  set gn0 = $&v(gn)
  set gp0 = $&v(gp)
  set out0 = $&v(out)
  set sn0 = $&v(sn)
  set vdd0 = $&v(vdda)
  alter vsupb dc = $vdd0
  alter vsn dc = $sn0
  alter vgn dc = $gn0
  alter vgp dc = $gp0
  alter vout dc = $out0

  * difference-frequency products weight each g2 by |alpha|^2 at the tones
  ac lin 1 4g 4g
  let alpha_n = (v(gn) - v(sn))/v(gn)
  let alpha_p = v(gp)/v(gn)
  let alpha_n_mag = mag(alpha_n)
  let alpha_p_mag = mag(alpha_p)
  let gate_phase_deg = 180/pi*(cph(alpha_p) - cph(alpha_n))
  echo "alpha_n = $&alpha_n_mag"
  echo "alpha_p = $&alpha_p_mag"
  echo "gate_phase_4ghz_deg = $&gate_phase_deg"
  echo "alpha_n $&alpha_n_mag" > alphas.txt
  echo "alpha_p $&alpha_p_mag" >> alphas.txt

  let gate_lo = $gn0 - 0.1
  let gate_hi = $gn0 + 0.1
  let drain_lo = $out0 - 0.1
  let drain_hi = $out0 + 0.1
  set gate_lo = $&gate_lo
  set gate_hi = $&gate_hi
  set drain_lo = $&drain_lo
  set drain_hi = $&drain_hi
  dc vgn $gate_lo $gate_hi 0.005 vout $drain_lo $drain_hi 0.05
  let vg = v(gnb)
  let vd = v(outb)
  let id = i(vsn)
  wrdata mn_sweep.txt vg vd id
  echo "mn $gn0 $out0" > centres.txt

  alter vgn dc = $gn0
  let gate_lo = $gp0 - 0.1
  let gate_hi = $gp0 + 0.1
  let drain_lo = $out0 - 0.1
  let drain_hi = $out0 + 0.1
  set gate_lo = $&gate_lo
  set gate_hi = $&gate_hi
  set drain_lo = $&drain_lo
  set drain_hi = $&drain_hi
  dc vgp $gate_lo $gate_hi 0.005 vout $drain_lo $drain_hi 0.05
  let vg = v(gpb)
  let vd = v(outb)
  let id = -i(vsupb)
  wrdata mp_sweep.txt vg vd id
  echo "mp $gp0 $out0" >> centres.txt
else
  echo "operating point off: drain $&drain_offset_mv mV from vdd/2, ota $&ota_headroom_mv mV from a rail"
end
.endc
.end
