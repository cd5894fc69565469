isolation: reverse transfer through the off bypass path against the amplifier's own

.include spice/penrix_lna.spice

* the amplifier without the bypass path
.subckt amplifier_alone rfin rfout iref vdd vss core_en
xin rfin gn sn vss input_match
xcore gn sn gp out iref vdd vss core_en lna_core
xout out rfout vss output_match
.ends

* the amplifier as used, path attached and off: ports 1 and 2
vsupply supply 0 dc {vdd}
rfeed supply feed 0.5
lfeed feed vdd 1n
iref vdd iref dc 100u
rref vdd iref 1meg
vport1 rfin 0 dc 0 portnum 1 z0=50
vport2 rfout 0 dc 0 portnum 2 z0=50
vcore_en core_en_drive 0 dc {vdd}
rcore_en core_en_drive core_en 1k
vbyp_on byp_on_drive 0 dc 0
rbyp_on byp_on_drive byp_on 1k
xdut rfin rfout iref vdd 0 byp_on core_en penrix_lna

* the same with the path's midpoint held at vss by the bench, so that the path
* loads both ports as before and passes nothing: ports 3 and 4
vsupply_held supply_held 0 dc {vdd}
rfeed_held supply_held feed_held 0.5
lfeed_held feed_held vdd_held 1n
iref_held vdd_held iref_held dc 100u
rref_held vdd_held iref_held 1meg
vport3 rfin_held 0 dc 0 portnum 3 z0=50
vport4 rfout_held 0 dc 0 portnum 4 z0=50
vcore_en_held core_en_held_drive 0 dc {vdd}
rcore_en_held core_en_held_drive core_en_held 1k
vbyp_on_held byp_on_held_drive 0 dc 0
rbyp_on_held byp_on_held_drive byp_on_held 1k
xheld rfin_held rfout_held iref_held vdd_held 0 byp_on_held core_en_held penrix_lna
vmid_held xheld.xbyp.mid 0 dc 0

* without the path: ports 5 and 6, for the change that its loading makes
vsupply_alone supply_alone 0 dc {vdd}
rfeed_alone supply_alone feed_alone 0.5
lfeed_alone feed_alone vdd_alone 1n
iref_alone vdd_alone iref_alone dc 100u
rref_alone vdd_alone iref_alone 1meg
vport5 rfin_alone 0 dc 0 portnum 5 z0=50
vport6 rfout_alone 0 dc 0 portnum 6 z0=50
vcore_en_alone core_en_alone_drive 0 dc {vdd}
rcore_en_alone core_en_alone_drive core_en_alone 1k
xalone rfin_alone rfout_alone iref_alone vdd_alone 0 core_en_alone amplifier_alone

.control
set num_threads=1

* operating point guard on every amplifier; gp carries no dc current, so it
* reads the ota output
op
let supply_pin = v(vdd)
let drain_offset_mv = 1000*(v(xdut.out) - supply_pin/2)
let ota_headroom_mv = 1000*min(v(xdut.gp), supply_pin - v(xdut.gp))
let held_offset_mv = 1000*(v(xheld.out) - v(vdd_held)/2)
let held_headroom_mv = 1000*min(v(xheld.gp), v(vdd_held) - v(xheld.gp))
let alone_offset_mv = 1000*(v(xalone.out) - v(vdd_alone)/2)
let alone_headroom_mv = 1000*min(v(xalone.gp), v(vdd_alone) - v(xalone.gp))
echo "drain_offset_mv = $&drain_offset_mv"
echo "ota_headroom_mv = $&ota_headroom_mv"
echo "held_drain_offset_mv = $&held_offset_mv"
echo "alone_drain_offset_mv = $&alone_offset_mv"
let held = abs(drain_offset_mv) <= 30*supply_pin & ota_headroom_mv >= 50
let held = held & abs(held_offset_mv) <= 30*supply_pin & held_headroom_mv >= 50
let held = held & abs(alone_offset_mv) <= 30*supply_pin & alone_headroom_mv >= 50

if held
  * 50 MHz steps
  sp lin 181 1e9 10e9
  * what passes through the path is the difference between the amplifier as
  * used and the one whose path passes nothing, against the latter's own s12
  let path_db = db(s_1_2 - s_3_4)
  let margin = db(s_3_4) - path_db
  let isolation_margin_db = vecmin(margin)
  let lowest_ghz = vecmax((margin eq isolation_margin_db)*real(frequency))/1e9
  echo "isolation_margin_db = $&isolation_margin_db"
  echo "isolation_margin_ghz = $&lowest_ghz"
  * the path's loading moves the amplifier's own s12 too; a record, not a row
  let loading = db(s_3_4 - s_5_6) - db(s_5_6)
  let loading_db = vecmax(loading)
  echo "s12_loading_db = $&loading_db"
else
  echo "operating point off: a drain or an ota output of the three amplifiers is off its range"
end
.endc

.end
