penrix supply impedance with the decoupling
.include spice/penrix_lna.spice

* supply, and the reference returned to vdd as in every bench
vsup sup 0 {vdd}
rsup sup feed 0.5
lsup feed vdd 1n
iref vdd iref dc 100u
rref vdd iref 1meg

* ports
vsource source 0 0
rsource source rfin 50
rload rfout 0 50

* mode controls at the supply's logic levels, amplify
vcore_en core_en_drive 0 dc {vdd}
rcore_en core_en_drive core_en 1k
vbyp_on byp_on_drive 0 dc 0
rbyp_on byp_on_drive byp_on 1k

xdut rfin rfout iref vdd 0 byp_on core_en penrix_lna

* 1 A ac into the vdd pin, so v(vdd) reads the impedance of pin and feed together
iprobe 0 vdd dc 0 ac 0

.control
set num_threads=1

* operating point guard; gp carries no dc current, so it reads the ota output
op
let supply = v(sup)
set vnom = "$&supply"
let ota = v(xdut.gp)
let drain_offset = 1000*(v(xdut.out) - $vnom/2)
let headroom = 1000*(ota*(ota lt $vnom - ota) + ($vnom - ota)*(ota ge $vnom - ota))
echo "drain_offset_mv = $&drain_offset"
echo "ota_headroom_mv = $&headroom"

if abs(drain_offset) le 30*$vnom & headroom ge 50
  alter iprobe ac = 1
  ac dec 200 0.1g 20g
  let zvdd = mag(v(vdd))
  let band = (real(frequency) ge 3.1g) & (real(frequency) le 4.85g)
  let band_max = vecmax(zvdd*band)
  let peak = vecmax(zvdd)
  let peak_ghz = vecmax(real(frequency)*(zvdd ge peak))/1g
  echo "zvdd_band_max_ohm = $&band_max"
  echo "zvdd_peak_ohm = $&peak"
  echo "zvdd_peak_ghz = $&peak_ghz"
else
  echo "operating point off: drain $&drain_offset mV from vdd/2, ota $&headroom mV from a rail"
end
.endc
