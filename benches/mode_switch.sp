mode_switch: amplify, bypass and amplify again with the sequencer acting

.include spice/penrix_lna.spice

* the sequencer's clock, its period in whole cycles per microsecond
.param fclk=20e6
.param period={1/fclk}
.param per_us={floor(fclk/1e6 + 0.5)}

* the run starts as the supply comes up, before the logic's first evaluation,
* with every control low. rst_n low then raises core_en, the core wakes, and
* ready rises a full settle after rst_n is released at 0.2 us. Request edges
* sit 0.37 and 0.61 of a period after a clock edge, the sequencer moves three
* edges later and its counts are fixed, so the tone windows can be placed from
* cycle counts: 8 + per_us cycles to ready after entry, 8 + 16 per_us cycles
* after the return
.param release={floor(0.2u/period + 0.5)*period + 0.6*period}
.param cycles_on={floor(17u/period + 0.5)}
.param req_on={(cycles_on + 0.37)*period}
.param ready_on={(cycles_on + 8 + per_us)*period}
.param cycles_off={cycles_on + 8 + 2*per_us + 3}
.param req_off={(cycles_off + 0.61)*period}
.param ready_off={(cycles_off + 8 + 16*per_us)*period}

* 4 GHz windows of 20 ns, 5 ns after the expected ready: a 1 ns ramp, 8 ns to
* settle, 40 whole periods measured and a 1 ns ramp down
.param tone_dbm=-30
.param carrier=0
.param tone_emf={sqrt(8*50*1e-3*pwr(10, tone_dbm/10))}
.param window_entry={ready_on + 5n}
.param window_later={ready_on + 1u + 5n}
.param window_return={ready_off + 5n}
.param stop={window_return + 21n}
.csparam release={release}
.csparam req_on={req_on}
.csparam req_off={req_off}
.csparam window_entry={window_entry}
.csparam window_later={window_later}
.csparam window_return={window_return}
.csparam tone_emf={tone_emf}
.csparam stop={stop}
.csparam carrier={carrier}

* supply and reference, held at their final values
vsupply supply 0 dc {vdd}
rfeed supply feed 0.5
lfeed feed vdd 1n
iref vdd iref dc 100u
rref vdd iref 1meg

* clock, reset and request with 0.5 ns edges through 50 ohm
vclk clk_drive 0 dc 0 pulse(0 {vdd} 0 0.5n 0.5n {period/2 - 0.5n} {period})
rclk clk_drive clk 50
vrst rst_drive 0 dc 0 pwl(0 0 {release} 0 {release + 0.5n} {vdd})
rrst rst_drive rst_n 50
vreq req_drive 0 dc 0 pwl(0 0 {req_on} 0 {req_on + 0.5n} {vdd} {req_off} {vdd} {req_off + 0.5n} 0)
rreq req_drive byp_req 50

* clock frequency setting in MHz, tied at the supply's levels
vmhz5 mhz5 0 dc {vdd*(floor(per_us/32) - 2*floor(per_us/64))}
vmhz4 mhz4 0 dc {vdd*(floor(per_us/16) - 2*floor(per_us/32))}
vmhz3 mhz3 0 dc {vdd*(floor(per_us/8) - 2*floor(per_us/16))}
vmhz2 mhz2 0 dc {vdd*(floor(per_us/4) - 2*floor(per_us/8))}
vmhz1 mhz1 0 dc {vdd*(floor(per_us/2) - 2*floor(per_us/4))}
vmhz0 mhz0 0 dc {vdd*(per_us - 2*floor(per_us/2))}

* the sequencer: the flow's routed netlist in icarus. One threshold at half
* the supply, because a ramp through an unknown state leaves the kit's
* flip-flop models at x
ato_digital [clk rst_n byp_req mhz5 mhz4 mhz3 mhz2 mhz1 mhz0]
+ [d_clk d_rst_n d_req d_mhz5 d_mhz4 d_mhz3 d_mhz2 d_mhz1 d_mhz0] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
asequencer [d_clk d_rst_n d_req d_mhz5 d_mhz4 d_mhz3 d_mhz2 d_mhz1 d_mhz0]
+ [d_byp_on d_core_en d_ready] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/penrix_seq"]
ato_analog [d_byp_on d_core_en d_ready] [byp_on_drive core_en_drive ready] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n

* output resistance of the driving cells
rbyp_on byp_on_drive byp_on 1k
rcore_en core_en_drive core_en 1k
cready ready 0 10f

* 4 GHz tone in the windows only, from the 50 ohm port. Outside ci, carrier
* keeps it on as well: 1 throughout, 2 from the start to the entry request,
* 3 from there to the return request, 4 from there to the end, each with
* 1 ns ramps. At about 34 time points a period, the whole run takes some six
* hours of one core, and phases 2 and 4 about three each
vwindow window 0 dc 0 pwl(
+ {window_entry} 0 {window_entry + 1n} 1 {window_entry + 19n} 1 {window_entry + 20n} 0
+ {window_later} 0 {window_later + 1n} 1 {window_later + 19n} 1 {window_later + 20n} 0
+ {window_return} 0 {window_return + 1n} 1 {window_return + 19n} 1 {window_return + 20n} 0)
.if (carrier == 0)
btone tone 0 v = {tone_emf}*v(window)*sin(2*pi*4e9*time)
.else
.param carrier_from={carrier == 3 ? req_on : (carrier == 4 ? req_off : 0)}
.param carrier_to={carrier == 2 ? req_on : (carrier == 3 ? req_off : stop)}
vcarrier carrier_on 0 dc 0 pwl({carrier_from} 0 {carrier_from + 1n} 1 {carrier_to - 1n} 1 {carrier_to} 0)
btone tone 0 v = {tone_emf}*max(v(window), v(carrier_on))*sin(2*pi*4e9*time)
* the drain through 2 ns, so that the carrier's swing on it (tens of mV)
* stays out of the 2% band that the settle figures read
bdrain drain_copy 0 v = v(xdut.out)
rdrain drain_copy drain_slow 2k
cdrain drain_slow 0 1p
.endif
rsource tone rfin 50
rload rfout 0 50

xdut rfin rfout iref vdd 0 byp_on core_en penrix_lna

* rfout against the tone's phase, integrated over each measured window
bin_phase rfout_sin 0 v = v(rfout)*sin(2*pi*4e9*time)
bquadrature rfout_cos 0 v = v(rfout)*cos(2*pi*4e9*time)

.control
set num_threads=1

save v(clk) v(byp_req) v(byp_on) v(core_en) v(ready) v(rfout) v(vdd) v(xdut.out) v(rfout_sin) v(rfout_cos)
set drain = "v(xdut.out)"
if carrier > 0
  save v(drain_slow)
  set drain = "v(drain_slow)"
end
tran 1n $&stop 0 50n
* the record, left out under the carrier, where it would be hundreds of MB
if carrier = 0
  set wr_singlescale
  wrdata mode_switch_record.txt v(byp_req) v(core_en) v(byp_on) v(ready) v(xdut.out) v(rfout)
end

* ready after reset, and the drain then
let half = v(vdd)[0]/2
meas tran ready_reset when v(ready)=$&half rise=1 from=$&release
meas tran drain_at_reset find $drain at=$&ready_reset
meas tran supply_at_reset find v(vdd) at=$&ready_reset
let reset_us = 1e6*(ready_reset - release)
let reset_drain_error_pct = 100*abs(drain_at_reset - supply_at_reset/2)/(supply_at_reset/2)
echo "reset_us = $&reset_us"
echo "reset_drain_error_pct = $&reset_drain_error_pct"

* times from the request's edges to ready's
meas tran ready_entry when v(ready)=$&half rise=1 from=$&req_on
meas tran ready_return when v(ready)=$&half rise=1 from=$&req_off
let entry_us = 1e6*(ready_entry - req_on)
let return_us = 1e6*(ready_return - req_off)
echo "entry_us = $&entry_us"
echo "return_us = $&return_us"

* break before make: time with both controls above a tenth of the supply
let tenth = 0.1*v(vdd)
let both = (v(byp_on) gt tenth)*(v(core_en) gt tenth)
let steps = length(time)
let dt = time[1, steps - 1] - time[0, steps - 2]
let overlap_ns = 1e9*mean(dt*both[0, steps - 2])*(steps - 1)
echo "overlap_ns = $&overlap_ns"

* drain against vdd/2 when ready rises after the return
meas tran drain_at_ready find $drain at=$&ready_return
meas tran supply_at_ready find v(vdd) at=$&ready_return
let drain_error_pct = 100*abs(drain_at_ready - supply_at_ready/2)/(supply_at_ready/2)
echo "drain_error_pct = $&drain_error_pct"

* wake from core_en's rise, the drain within 2% of vdd around vdd/2 as in the
* wake bench, against the settle that the sequencer counts
meas tran core_on when v(core_en)=$&half rise=1 from=$&req_off
let waking = (time ge core_on)*(time le window_return)
let outside = waking*(abs($drain - v(vdd)/2) gt 0.02*v(vdd))
let settled_at = vecmax(time*outside)
let wake_us = 1e6*(settled_at - core_on)
let settle_over_wake = (ready_return - core_on)/(settled_at - core_on)
echo "wake_us = $&wake_us"
echo "settle_over_wake = $&settle_over_wake"

* peak at rfout through each transition, before any tone
meas tran entry_high max v(rfout) from=$&req_on to=$&ready_entry
meas tran entry_low min v(rfout) from=$&req_on to=$&ready_entry
meas tran return_high max v(rfout) from=$&req_off to=$&ready_return
meas tran return_low min v(rfout) from=$&req_off to=$&ready_return
let entry_peak_mv = 1000*max(abs(entry_high), abs(entry_low))
let return_peak_mv = 1000*max(abs(return_high), abs(return_low))
echo "entry_peak_mv = $&entry_peak_mv"
echo "return_peak_mv = $&return_peak_mv"

* transducer gain from the tone's quadratures, 2 |v(rfout)| over the emf
let gate_lag = window_entry - ready_entry
let gate_lag_return = window_return - ready_return
if gate_lag lt 0 | gate_lag gt 20n | gate_lag_return lt 0 | gate_lag_return gt 20n
  echo "tone windows misplaced: $&gate_lag s and $&gate_lag_return s after ready"
else
  let from_entry = window_entry + 9n
  let to_entry = window_entry + 19n
  meas tran entry_sin integ v(rfout_sin) from=$&from_entry to=$&to_entry
  meas tran entry_cos integ v(rfout_cos) from=$&from_entry to=$&to_entry
  let from_later = window_later + 9n
  let to_later = window_later + 19n
  meas tran later_sin integ v(rfout_sin) from=$&from_later to=$&to_later
  meas tran later_cos integ v(rfout_cos) from=$&from_later to=$&to_later
  let from_return = window_return + 9n
  let to_return = window_return + 19n
  meas tran return_sin integ v(rfout_sin) from=$&from_return to=$&to_return
  meas tran return_cos integ v(rfout_cos) from=$&from_return to=$&to_return
  let scale = 2*(2/10n)/tone_emf
  let bypass_gain_db = 20*log10(scale*sqrt(entry_sin^2 + entry_cos^2))
  let bypass_later_db = 20*log10(scale*sqrt(later_sin^2 + later_cos^2))
  let amplify_gain_db = 20*log10(scale*sqrt(return_sin^2 + return_cos^2))
  let bypass_drift_db = abs(bypass_gain_db - bypass_later_db)
  echo "bypass_gain_db = $&bypass_gain_db"
  echo "bypass_later_db = $&bypass_later_db"
  echo "bypass_drift_db = $&bypass_drift_db"
  echo "amplify_gain_db = $&amplify_gain_db"
end
.endc

.end
