noise: noise figure of the whole amplifier at 4 GHz

.include spice/penrix_lna.spice

* supply and reference
vsupply supply 0 dc {vdd}
rfeed supply feed 0.5
lfeed feed vdd 1n
iref vdd iref dc 100u
rref vdd iref 1meg

* source and load are silent; the source's 290 K noise is added in the formula,
* because the circuit itself runs at the corner's temperature
vsource emf 0 dc 0 ac 1
rsource emf rfin 50 noisy=0
rload rfout 0 50 noisy=0

* mode controls at the supply's logic levels, amplify
vcore_en core_en_drive 0 dc {vdd}
rcore_en core_en_drive core_en 1k
vbyp_on byp_on_drive 0 dc 0
rbyp_on byp_on_drive byp_on 1k

xdut rfin rfout iref vdd 0 byp_on core_en penrix_lna

* the pair's in-cell capacitance share, moved by the bound rows
.param pair_pre_layout=1
.csparam pre_layout_used={pair_pre_layout}

.control
set num_threads=1

* operating point guard; gp carries no dc current, so it reads the ota output
op
let supply_pin = v(vdd)
let drain_offset_mv = 1000*(v(xdut.out) - supply_pin/2)
let ota_headroom_mv = 1000*min(v(xdut.gp), supply_pin - v(xdut.gp))
echo "drain_offset_mv = $&drain_offset_mv"
echo "ota_headroom_mv = $&ota_headroom_mv"
echo "pair_pre_layout = $&pre_layout_used"

if abs(drain_offset_mv) <= 30*supply_pin & ota_headroom_mv >= 50
  noise v(rfout) vsource lin 1 4e9 4e9 1
  setplot noise1

  * each source's contribution at 4 GHz, read by penrix/noise_shares.py. the sweep
  * below is not written this way, since every source at 101 points is about 45 MB
  set filetype=ascii
  write noise_4ghz.raw all

  let gain_squared = (onoise_spectrum/inoise_spectrum)^2
  let source_noise = 4*1.380649e-23*290*50*gain_squared
  let nf_db = 10*log10(1 + onoise_spectrum^2/source_noise)

  * the damping resistor across ld must show up as a noise source
  let rppd_share_pct = 100*onoise_n.xdut.xout.xrd.nr1^2/onoise_spectrum^2
  echo "rppd_share_pct = $&rppd_share_pct"
  if rppd_share_pct > 0
    echo "nf_db = $&nf_db"
  else
    echo "rppd silent: rd makes no noise, so nf_db is not printed"
  end

  * nf record for the datasheet, 2 to 7 GHz in 50 MHz steps, same formula as above.
  * noise leaves its integrated plot current, so step back to the spectrum
  noise v(rfout) vsource lin 101 2e9 7e9
  setplot previous
  let sweep_gain_squared = (onoise_spectrum/inoise_spectrum)^2
  let sweep_source_noise = 4*1.380649e-23*290*50*sweep_gain_squared
  let nf_sweep_db = 10*log10(1 + onoise_spectrum^2/sweep_source_noise)
  wrdata nf_sweep.txt nf_sweep_db
else
  echo "operating point off: drain $&drain_offset_mv mV from vdd/2, ota $&ota_headroom_mv mV from a rail"
end
.endc

.end
