bypass_split: the bypass loss split among the port networks, the switches and the match

.include spice/penrix_lna.spice

* supply and reference
vsupply supply 0 dc {vdd}
rfeed supply feed 0.5
lfeed feed vdd 1n
iref vdd iref dc 100u
rref vdd iref 1meg

* bypass mode at the supply's logic levels
vcore_en core_en_drive 0 dc 0
rcore_en core_en_drive core_en 1k
vbyp_on byp_on_drive 0 dc {vdd}
rbyp_on byp_on_drive byp_on 1k

* the amplifier in bypass between ports 1 and 2, the path alone between 3 and 4
vport1 rfin 0 dc 0 portnum 1 z0=50
vport2 rfout 0 dc 0 portnum 2 z0=50
xdut rfin rfout iref vdd 0 byp_on core_en penrix_lna
vport3 path_in 0 dc 0 portnum 3 z0=50
vport4 path_out 0 dc 0 portnum 4 z0=50
xpath path_in path_out byp_on vdd 0 bypass_switch

.control
set num_threads=1

* operating point guard: the drain switch and the clamp hold out and gn at vss,
* and the ota output holds gp at vdd
op
let off_drain_mv = 1000*v(xdut.out)
let off_gate_n_mv = 1000*v(xdut.gn)
let off_gate_p_mv = 1000*(v(vdd) - v(xdut.gp))
echo "off_drain_mv = $&off_drain_mv"
echo "off_gate_n_mv = $&off_gate_n_mv"
echo "off_gate_p_mv = $&off_gate_p_mv"

if abs(off_drain_mv) lt 50 & abs(off_gate_n_mv) lt 50 & abs(off_gate_p_mv) lt 50
  sp lin 36 3.1e9 4.85e9
  * the path's own loss is its mismatch between 50 ohm ports plus what it
  * dissipates; the rest of the bypass loss is the amplifier's networks
  let whole = db(s_2_1)
  let path = db(s_4_3)
  let mismatch = 10*log10(1 - mag(s_3_3)^2)
  let dissipation = path - mismatch
  let networks = whole - path
  * points 0, 18 and 35 are 3.1, 4 and 4.85 GHz
  let value = whole[0]
  echo "bypass_s21_3p1ghz_db = $&value"
  let value = path[0]
  echo "path_s21_3p1ghz_db = $&value"
  let value = mismatch[0]
  echo "path_mismatch_3p1ghz_db = $&value"
  let value = dissipation[0]
  echo "path_dissipation_3p1ghz_db = $&value"
  let value = networks[0]
  echo "networks_3p1ghz_db = $&value"
  let value = whole[18]
  echo "bypass_s21_4ghz_db = $&value"
  let value = path[18]
  echo "path_s21_4ghz_db = $&value"
  let value = mismatch[18]
  echo "path_mismatch_4ghz_db = $&value"
  let value = dissipation[18]
  echo "path_dissipation_4ghz_db = $&value"
  let value = networks[18]
  echo "networks_4ghz_db = $&value"
  let value = whole[35]
  echo "bypass_s21_4p85ghz_db = $&value"
  let value = path[35]
  echo "path_s21_4p85ghz_db = $&value"
  let value = mismatch[35]
  echo "path_mismatch_4p85ghz_db = $&value"
  let value = dissipation[35]
  echo "path_dissipation_4p85ghz_db = $&value"
  let value = networks[35]
  echo "networks_4p85ghz_db = $&value"
else
  echo "operating point off: out $&off_drain_mv mV, gn $&off_gate_n_mv mV, gp $&off_gate_p_mv mV under vdd"
end
.endc

.end
