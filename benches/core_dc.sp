core_dc: per-device derivatives of the rf pair at its closed-loop operating point

* the supply sits straight on vdd so that mp's source stays put in its sweep
vsupply vdd 0 dc {vdd}
iref vdd iref dc 100u
rref vdd iref 1meg

* mode controls at the supply's logic levels, amplify
vcore_en core_en_drive 0 dc {vdd}
rcore_en core_en_drive core_en 1k

* whole amplifier, flattened one level so that gp and sn are reachable
vsource emf 0 dc 0 ac 1
rsource emf rfin 50
xin rfin gn coil_sn 0 input_match
vmeter sn coil_sn dc 0
xcore gn sn gp out iref vdd 0 core_en lna_core
xout out rfout 0 output_match
rload rfout 0 50

* holds on the same instance, open for the closed loop and shut for the sweeps,
* so that the sweeps see the devices and the mismatch of the operating point
vgn_hold gn_set 0 dc 0
rgn_hold gn_set gn 1e12
vgp_hold gp_set 0 dc 0
rgp_hold gp_set gp 1e12
vout_hold out_set 0 dc 0
rout_hold out_set out 1e12
vsn_hold sn_set 0 dc 0
rsn_hold sn_set sn 1e12

.control
set num_threads=1
set wr_singlescale

* operating point guard; gp carries no dc current, so it reads the ota output
op
let vsup = v(vdd)
let drain_offset_mv = 1000*(v(out) - vsup/2)
let ota_headroom_mv = 1000*min(v(gp), vsup - v(gp))
echo "drain_offset_mv = $&drain_offset_mv"
echo "ota_headroom_mv = $&ota_headroom_mv"

if abs(drain_offset_mv) < 30*vsup & ota_headroom_mv > 50
  * mn's current leaves through ls, and mp's is the supply current less the
  * other branches; the drain divider's few uA stay in mp's figure
  let mn_closed = i(vmeter)
  let supply_closed = -i(vsupply)
  let other = supply_closed - mn_closed
  let core_ma = 1000*mn_closed
  echo "op_gn_v = $&v(gn)"
  echo "op_gp_v = $&v(gp)"
  echo "op_out_v = $&v(out)"
  echo "op_supply_ma = $&supply_closed"
  echo "core_ma = $&core_ma"

  * the replica takes iref itself and is sized for a core current of 62 iref;
  * the ratio is not the width ratio, because mrep's single narrow finger
  * carries less current per um than mn's 6.6 um fingers
  let ratio_error_pct = 100*(mn_closed/(62*100e-6) - 1)
  let replica_pct = 100*100e-6/mn_closed
  echo "core_ratio_error_pct = $&ratio_error_pct"
  echo "replica_share_pct = $&replica_pct"

  * held values as variables, because every analysis opens a new plot
  set gn0 = $&v(gn)
  set gp0 = $&v(gp)
  set out0 = $&v(out)
  set sn0 = $&v(sn)
  set other0 = $&other
  set mp0 = $&mn_closed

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

  * shut the holds at the operating point
  alter vgn_hold dc = $gn0
  alter vgp_hold dc = $gp0
  alter vout_hold dc = $out0
  alter vsn_hold dc = $sn0
  alter rgn_hold = 1e-3
  alter rgp_hold = 1e-3
  alter rout_hold = 1e-3
  alter rsn_hold = 1e-3
  op
  let mp_held = -i(vsupply) - $other0
  echo "mp $mp0 $&mp_held" > currents.txt

  let gate_lo = $gn0 - 0.1
  let gate_hi = $gn0 + 0.1
  let drain_lo = $out0 - 0.1
  let drain_hi = $out0 + 0.1
  set drain_lo = $&drain_lo
  set drain_hi = $&drain_hi
  dc vgn_hold $&gate_lo $&gate_hi 0.005 vout_hold $drain_lo $drain_hi 0.05
  let vg = v(gn)
  let vd = v(out)
  let id = i(vmeter) + i(vsn_hold)
  wrdata mn_sweep.txt vg vd id
  echo "mn $gn0 $out0" > centres.txt

  alter vgn_hold dc = $gn0
  let gate_lo = $gp0 - 0.1
  let gate_hi = $gp0 + 0.1
  dc vgp_hold $&gate_lo $&gate_hi 0.005 vout_hold $drain_lo $drain_hi 0.05
  let vg = v(gp)
  let vd = v(out)
  let id = -i(vsupply) - $other0
  wrdata mp_sweep.txt vg vd id
  echo "mp $gp0 $out0" >> centres.txt
else
  echo "operating point off: drain $&drain_offset_mv mV from vdd/2, ota $&ota_headroom_mv mV from a rail"
end
.endc
.end
