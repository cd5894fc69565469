core_ac: admittance and noise of the core at its closed-loop operating point

* the supply sits straight on vdd, and its ac drive makes vdd a port
vsupply vdd 0 dc {vdd} ac 0
iref vdd iref dc 100u
rref vdd iref 1meg

* mode controls at the supply's logic levels, amplify
vcore_en core_en_drive 0 dc {vdd}
rcore_en core_en_drive core_en 1k

* whole amplifier for the closed loop; the links open once the core is held
vsource emf 0 dc 0
rsource emf rfin 50
xin rfin gn_ext sn_ext 0 input_match
rgn_link gn_ext gn 1e-3
rsn_link sn_ext sn 1e-3
xcore gn sn gp out iref vdd 0 core_en lna_core
rout_link out out_ext 1e-3
xout out_ext rfout 0 output_match
rload rfout 0 50

* holds on the same instance, open for the closed loop and shut for the ports
vgn_hold gn_set 0 dc 0 ac 0
rgn_hold gn_set gn 1e12
vsn_hold sn_set 0 dc 0 ac 0
rsn_hold sn_set sn 1e12
vgp_hold gp_set 0 dc 0 ac 0
rgp_hold gp_set gp 1e12
vout_hold out_set 0 dc 0 ac 0
rout_hold out_set out 1e12

* dc holds through 1 H, which keep the operating point while a port is left
* open for its short-circuit noise
lgn_dc gn_set gn_choke 1
rgn_dc gn_choke gn 1e12
lgp_dc gp_set gp_choke 1
rgp_dc gp_choke gp 1e12
lout_dc out_set out_choke 1
rout_dc out_choke out 1e12

* cp and cc alone, as drawn in rf_pair, so that their admittance can be taken out
vcc_probe cc_top 0 dc 0 ac 1
xcc_probe cc_top 0 cap_cmim w=26.6e-6 l=26.6e-6 m=1
vcp_probe cp_top 0 dc 0 ac 1
xcp_probe cp_top 0 cap_cmim w=4.7e-6 l=4.7e-6 m=1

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
  let core_closed = -i(vsupply)
  set core_closed = $&core_closed
  set gn0 = $&v(gn)
  set sn0 = $&v(sn)
  set gp0 = $&v(gp)
  set out0 = $&v(out)
  echo "centre $gn0 $sn0 $gp0 $out0" > core_ac_centre.txt

  * hold every port at the operating point and cut the outside networks off
  alter vgn_hold dc = $gn0
  alter vsn_hold dc = $sn0
  alter vgp_hold dc = $gp0
  alter vout_hold dc = $out0
  alter rgn_hold = 1e-3
  alter rsn_hold = 1e-3
  alter rgp_hold = 1e-3
  alter rout_hold = 1e-3
  alter rgn_dc = 1e-3
  alter rgp_dc = 1e-3
  alter rout_dc = 1e-3
  alter rgn_link = 1e12
  alter rsn_link = 1e12
  alter rout_link = 1e12
  op
  let core_held = -i(vsupply)
  echo "supply $core_closed $&core_held" >> core_ac_centre.txt

  * one column of the admittance matrix for each driven port
  foreach port vgn_hold vsn_hold vgp_hold vout_hold vsupply
    alter $port ac = 1
    ac lin 9 2e9 6e9
    let y_gn = -i(vgn_hold)
    let y_sn = -i(vsn_hold)
    let y_gp = -i(vgp_hold)
    let y_out = -i(vout_hold)
    let y_vdd = -i(vsupply)
    wrdata y_{$port}.txt y_gn y_sn y_gp y_out y_vdd
    alter $port ac = 0
  end
  let y_cc = -i(vcc_probe)
  let y_cp = -i(vcp_probe)
  wrdata y_caps.txt y_cc y_cp

  * short-circuit noise at the drain and at each gate, the other ports held
  alter vcc_probe ac = 0
  alter vcp_probe ac = 0
  alter vsupply ac = 1
  alter rout_hold = 1e12
  noise v(out) vsupply lin 1 4e9 4e9 1
  print all > noise_out.txt
  alter rout_hold = 1e-3
  alter rgn_hold = 1e12
  noise v(gn) vsupply lin 1 4e9 4e9 1
  print all > noise_gn.txt
  alter rgn_hold = 1e-3
  alter rgp_hold = 1e12
  noise v(gp) vsupply lin 1 4e9 4e9 1
  print all > noise_gp.txt
else
  echo "operating point off: drain $&drain_offset_mv mV from vdd/2, ota $&ota_headroom_mv mV from a rail"
end
.endc
.end
