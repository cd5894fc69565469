zin: gate impedance of the core and gate voltage gain of the whole amplifier

.include spice/penrix_lna.spice

* whole amplifier from a 50 ohm source, for the gate voltage gain
vsupply supply 0 dc {vdd}
rfeed supply feed 0.5
lfeed feed vdd 1n
iref vdd iref dc 100u
rref vdd iref 1meg
vsource emf 0 dc 0 ac 1
rsource emf rfin 50
rload rfout 0 50
* mode controls at the supply's logic levels, amplify
vcore_en core_en_drive 0 dc {vdd}
rcore_en core_en_drive core_en 1k
vbyp_on byp_on_drive 0 dc 0
rbyp_on byp_on_drive byp_on 1k

xdut rfin rfout iref vdd 0 byp_on core_en penrix_lna

* second copy with its own supply: gn is driven by a test current, and the input
* network hangs on spare nodes so that only ls stays on sn
vsupply2 supply2 0 dc {vdd}
rfeed2 supply2 feed2 0.5
lfeed2 feed2 vdd2 1n
iref2 vdd2 iref2 dc 100u
rref2 vdd2 iref2 1meg
itest 0 gate ac 1
xin2 spare_in spare_gate sn2 0 input_match
rspare spare_gate 0 1meg
xcore2 gate sn2 gp2 out2 iref2 vdd2 0 core_en lna_core
xout2 out2 rfout2 0 output_match
rload2 rfout2 0 50

* output network alone with 50 ohm on rfout, driven by a test current at its input
iload 0 load_in ac 1
xout3 load_in rfout3 0 output_match
rload3 rfout3 0 50

.control
set num_threads=1

* operating point guard, on both copies; gp carries no dc current, so it reads the ota output
op
let supply_pin = v(vdd)
let drain_offset_mv = 1000*(v(xdut.out) - supply_pin/2)
let ota_headroom_mv = 1000*min(v(xdut.gp), supply_pin - v(xdut.gp))
let drain2_offset_mv = 1000*(v(out2) - v(vdd2)/2)
let ota2_headroom_mv = 1000*min(v(xcore2.ota), v(vdd2) - v(xcore2.ota))
echo "drain_offset_mv = $&drain_offset_mv"
echo "ota_headroom_mv = $&ota_headroom_mv"
let copy_ok = abs(drain2_offset_mv) <= 30*supply_pin & ota2_headroom_mv >= 50

if abs(drain_offset_mv) <= 30*supply_pin & ota_headroom_mv >= 50 & copy_ok
  * 10 MHz steps, so 4 GHz is point 300
  ac lin 501 1e9 6e9
  let zre = real(v(gate))
  let zim = imag(v(gate))
  let gate_gain = mag(v(xdut.gn) - v(xdut.sn))
  let zgn_re_1ghz = zre[0]
  let zgn_im_1ghz = zim[0]
  let zgn_re_2ghz = zre[100]
  let zgn_im_2ghz = zim[100]
  let zgn_re_3p1ghz = zre[210]
  let zgn_im_3p1ghz = zim[210]
  let zgn_re_4ghz = zre[300]
  let zgn_im_4ghz = zim[300]
  let zgn_re_4p85ghz = zre[385]
  let zgn_im_4p85ghz = zim[385]
  let zgn_re_6ghz = zre[500]
  let zgn_im_6ghz = zim[500]
  let x_4ghz = gate_gain[300]
  let zload = mag(v(load_in))
  let zload_4ghz_ohm = zload[300]
  echo "zload_4ghz_ohm = $&zload_4ghz_ohm"
  let zgn_re_min_ohm = vecmin(zre)
  let zgn_re_min_ghz = vecmax((zre eq zgn_re_min_ohm)*real(frequency))/1e9
  echo "zgn_re_1ghz = $&zgn_re_1ghz"
  echo "zgn_im_1ghz = $&zgn_im_1ghz"
  echo "zgn_re_2ghz = $&zgn_re_2ghz"
  echo "zgn_im_2ghz = $&zgn_im_2ghz"
  echo "zgn_re_3p1ghz = $&zgn_re_3p1ghz"
  echo "zgn_im_3p1ghz = $&zgn_im_3p1ghz"
  echo "zgn_re_4ghz = $&zgn_re_4ghz"
  echo "zgn_im_4ghz = $&zgn_im_4ghz"
  echo "zgn_re_4p85ghz = $&zgn_re_4p85ghz"
  echo "zgn_im_4p85ghz = $&zgn_im_4p85ghz"
  echo "zgn_re_6ghz = $&zgn_re_6ghz"
  echo "zgn_im_6ghz = $&zgn_im_6ghz"
  echo "x_4ghz = $&x_4ghz"
  echo "zgn_re_min_ohm = $&zgn_re_min_ohm"
  echo "zgn_re_min_ghz = $&zgn_re_min_ghz"
else
  echo "operating point off: drain $&drain_offset_mv mV from vdd/2, ota $&ota_headroom_mv mV from a rail, copy ok $&copy_ok"
end
.endc

.end
