switch_loss: insertion loss of the bypass path alone between 50 ohm ports, switch on

* supply and control; byp_on at vdd turns both series switches on and the shunt off
vsupply vdd 0 dc {vdd}
vbyp_on byp_on 0 dc {vdd}

* 50 ohm ports, both at 0 V dc; the dc blocks keep the channels on their own bias
vport1 rfin 0 dc 0 portnum 1 z0=50
vport2 rfout 0 dc 0 portnum 2 z0=50

xdut rfin rfout byp_on vdd 0 bypass_switch

.control
set num_threads=1

* operating point guard: the channels sit at vss through their 20k feeds, the
* series gates at vdd and the shunt gate at vss
op
let channel_mv = 1000*max(abs(v(xdut.sw_in)), abs(v(xdut.sw_out)))
let gate_low_mv = 1000*(v(vdd) - min(v(xdut.gate_in), v(xdut.gate_out)))
let shunt_gate_mv = 1000*v(xdut.gate_shunt)
echo "channel_mv = $&channel_mv"
echo "gate_low_mv = $&gate_low_mv"
echo "shunt_gate_mv = $&shunt_gate_mv"
if channel_mv gt 10 | gate_low_mv gt 10 | shunt_gate_mv gt 10
  echo "the switch's operating point is not held; no figure printed"
  quit 1
end

* one sweep of the band on a 50 MHz grid, which holds 4 GHz as its 19th point;
* the band's worst loss and match are printed for the record
sp lin 36 3.1e9 4.85e9 0
let at_4ghz = 18
let grid_ghz = real(frequency[at_4ghz])/1e9
if abs(grid_ghz - 4) gt 1e-6
  echo "the sweep holds no 4 GHz point; no figure printed"
  quit 1
end
let il_db = -db(s_2_1[at_4ghz])
let s11_db = db(s_1_1[at_4ghz])
let il_band_max_db = -vecmin(db(s_2_1))
let s11_band_max_db = vecmax(db(s_1_1))
echo "il_db = $&il_db"
echo "s11_db = $&s11_db"
echo "il_band_max_db = $&il_band_max_db"
echo "s11_band_max_db = $&s11_band_max_db"
quit 0
.endc
.end
