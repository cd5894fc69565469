model_budget: noise of the amplifier on the core's model, and the available gains of its stages, at 4 GHz

.include spice/penrix_model.spice

* whole amplifier for the noise, its source and load silent as in noise
vsupply_a supply_a 0 dc {vdd}
rfeed_a supply_a feed_a 0.5
lfeed_a feed_a vdd_a 1n
vsource_a emf_a 0 dc 0 ac 1
rsource_a emf_a rfin_a 50 noisy=0
rload_a rfout_a 0 50 noisy=0
xamp rfin_a rfout_a vdd_a 0 penrix_model

* input network alone: open-circuit voltage at gn, and its source impedance
vsource_b emf_b 0 dc 0 ac 1
rsource_b emf_b rfin_b 50
xin_b rfin_b gn_b sn_b 0 input_match
rsource_c rfin_c 0 50
xin_c rfin_c gn_c sn_c 0 input_match
idrive_c 0 gn_c dc 0 ac 1
* 1 Gohm gives the open gates a dc path and nothing at 4 GHz
rdc_b gn_b 0 1e9
rdc_c gn_c 0 1e9

* amplifier without its output network: open-circuit voltage at out, and the
* drain's source impedance with the input at rest
vsupply_d supply_d 0 dc {vdd}
rfeed_d supply_d feed_d 0.5
lfeed_d feed_d vdd_d 1n
vsource_d emf_d 0 dc 0 ac 1
rsource_d emf_d rfin_d 50
xin_d rfin_d gn_d sn_d 0 input_match
xcore_d gn_d sn_d gp_d out_d vdd_d 0 penrix_model_core
vsupply_e supply_e 0 dc {vdd}
rfeed_e supply_e feed_e 0.5
lfeed_e feed_e vdd_e 1n
rsource_e rfin_e 0 50
xin_e rfin_e gn_e sn_e 0 input_match
xcore_e gn_e sn_e gp_e out_e vdd_e 0 penrix_model_core
idrive_e 0 out_e dc 0 ac 1
* the open drains are held at their operating point through 1 H
vhold_d hold_d 0 dc {vdd/2}
lhold_d hold_d out_d 1
vhold_e hold_e 0 dc {vdd/2}
lhold_e hold_e out_e 1

.control
set num_threads=1

op
let model_offset_mv = 1000*(v(xamp.out) - v(vdd_a)/2)
echo "model_offset_mv = $&model_offset_mv"
if abs(model_offset_mv) <= 30*v(vdd_a)
  ac lin 1 4e9 4e9
  let ga_input = 50*mag(v(gn_b))^2/real(v(gn_c))
  let ga_input_db = 10*log10(ga_input)
  let available_out = mag(v(out_d))^2/(4*real(v(out_e)))
  let ga_core_db = 10*log10(available_out/(1/(4*50))) - ga_input_db
  let x = mag(v(xamp.gn) - v(xamp.sn))
  let beta = (v(xamp.gp))/(v(xamp.gn) - v(xamp.sn))
  let beta_re = real(beta)
  let beta_im = imag(beta)
  echo "ga_input_db = $&ga_input_db"
  echo "ga_core_db = $&ga_core_db"
  echo "x_4ghz = $&x"
  echo "beta_re = $&beta_re"
  echo "beta_im = $&beta_im"

  noise v(rfout_a) vsource_a lin 1 4e9 4e9 1
  let gain_squared = (onoise_spectrum/inoise_spectrum)^2
  let n_source = 4*1.380649e-23*290*50*gain_squared
  let n_total = onoise_spectrum^2
  echo "n_source = $&n_source"
  echo "n_total = $&n_total"
  print all
else
  echo "operating point off: drain $&model_offset_mv mV from vdd/2"
end
.endc

.end
