model_sparam: s-parameters of the amplifier on transistors and on the core's model

.include spice/penrix_lna.spice
.include spice/penrix_model.spice

* each amplifier has its own supply, so that the two stay apart
vsupply_1 supply_1 0 dc {vdd}
rfeed_1 supply_1 feed_1 0.5
lfeed_1 feed_1 vdd_1 1n
iref vdd_1 iref dc 100u
rref vdd_1 iref 1meg
vsupply_2 supply_2 0 dc {vdd}
rfeed_2 supply_2 feed_2 0.5
lfeed_2 feed_2 vdd_2 1n

* transistor amplifier on ports 1 and 2, the model's on ports 3 and 4
vport1 rfin_1 0 dc 0 portnum 1 z0=50
vport2 rfout_1 0 dc 0 portnum 2 z0=50
vport3 rfin_2 0 dc 0 portnum 3 z0=50
vport4 rfout_2 0 dc 0 portnum 4 z0=50

* mode controls at the supply's logic levels, amplify
vcore_en core_en_drive 0 dc {vdd}
rcore_en core_en_drive core_en 1k
vbyp_on byp_on_drive 0 dc 0
rbyp_on byp_on_drive byp_on 1k

xamp rfin_1 rfout_1 iref vdd_1 0 byp_on core_en penrix_lna
xmodel rfin_2 rfout_2 vdd_2 0 penrix_model

.control
set num_threads=1

* operating point guard on both drains; gp reads the ota output
op
let drain_offset_mv = 1000*(v(xamp.out) - v(vdd_1)/2)
let model_offset_mv = 1000*(v(xmodel.out) - v(vdd_2)/2)
let ota_headroom_mv = 1000*min(v(xamp.gp), v(vdd_1) - v(xamp.gp))
echo "drain_offset_mv = $&drain_offset_mv"
echo "model_offset_mv = $&model_offset_mv"
echo "ota_headroom_mv = $&ota_headroom_mv"

if abs(drain_offset_mv) <= 30*v(vdd_1) & abs(model_offset_mv) <= 30*v(vdd_2) & ota_headroom_mv >= 50
  * 50 MHz steps, so that 3.1, 4 and 4.85 GHz are points 0, 18 and 35
  sp lin 36 3.1e9 4.85e9
  let s21_error = abs(db(s_4_3) - db(s_2_1))
  let s11_error = abs(db(s_3_3) - db(s_1_1))
  let s21_at = vector(3)
  let s11_at = vector(3)
  let s21_at[0] = s21_error[0]
  let s21_at[1] = s21_error[18]
  let s21_at[2] = s21_error[35]
  let s11_at[0] = s11_error[0]
  let s11_at[1] = s11_error[18]
  let s11_at[2] = s11_error[35]
  let s21_error_db = vecmax(s21_at)
  let s11_error_db = vecmax(s11_at)
  let s21_band_error_db = vecmax(s21_error)
  let s11_band_error_db = vecmax(s11_error)
  echo "s21_error_db = $&s21_error_db"
  echo "s11_error_db = $&s11_error_db"
  echo "s21_band_error_db = $&s21_band_error_db"
  echo "s11_band_error_db = $&s11_band_error_db"
  let s21_transistor = db(s_2_1)
  let s21_model = db(s_4_3)
  let s11_transistor = db(s_1_1)
  let s11_model = db(s_3_3)
  set wr_singlescale
  wrdata model_sparam.txt s21_transistor s21_model s11_transistor s11_model
else
  echo "operating point off: drains $&drain_offset_mv and $&model_offset_mv mV from vdd/2, ota $&ota_headroom_mv mV from a rail"
end
.endc

.end
