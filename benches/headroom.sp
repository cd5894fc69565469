headroom: vds - vdsat of every bias and servo device at the amplifier's operating point


* supply and reference
vsupply supply 0 dc {vdd}
rfeed supply feed 0.5
lfeed feed vdd 1n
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

* the amplifier flattened one level, so that nets inside the core can be reached
xin rfin gn sn 0 input_match
xcore gn sn gp out iref vdd 0 core_en lna_core
xout out rfout 0 output_match
xbyp rfin rfout byp_on vdd 0 bypass_switch

* a copy of each device, source at ground and biased from the amplifier's node
* voltages in the control block, reads vdsat where the extracted core's own
* devices cannot be probed. diodes are printed too, but the lowest figure leaves
* them out, because a diode's vds is its own vgs and keeps it saturated
xc_mrep cd_mrep cg_mrep 0 cb_mrep sg13_lv_nmos w=1.37u l=0.13u ng=1 m=1
xc_mtap cd_mtap cg_mtap 0 cb_mtap sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xc_mpb cd_mpb cg_mpb 0 cb_mpb sg13_lv_pmos w=100u l=2u ng=25 m=1
xc_mtail cd_mtail cg_mtail 0 cb_mtail sg13_lv_pmos w=4u l=2u ng=1 m=1
xc_min1 cd_min1 cg_min1 0 cb_min1 sg13_lv_pmos w=15u l=3u ng=2 m=1
xc_min2 cd_min2 cg_min2 0 cb_min2 sg13_lv_pmos w=15u l=3u ng=2 m=1
xc_mload1 cd_mload1 cg_mload1 0 cb_mload1 sg13_lv_nmos w=7.4u l=12u ng=2 m=1
xc_mload2 cd_mload2 cg_mload2 0 cb_mload2 sg13_lv_nmos w=7.4u l=12u ng=2 m=1
vd_mtap cd_mtap 0 dc 0
vg_mtap cg_mtap 0 dc 0
vb_mtap cb_mtap 0 dc 0
vd_mrep cd_mrep 0 dc 0
vg_mrep cg_mrep 0 dc 0
vb_mrep cb_mrep 0 dc 0
vd_mpb cd_mpb 0 dc 0
vg_mpb cg_mpb 0 dc 0
vb_mpb cb_mpb 0 dc 0
vd_mtail cd_mtail 0 dc 0
vg_mtail cg_mtail 0 dc 0
vb_mtail cb_mtail 0 dc 0
vd_min1 cd_min1 0 dc 0
vg_min1 cg_min1 0 dc 0
vb_min1 cb_min1 0 dc 0
vd_min2 cd_min2 0 dc 0
vg_min2 cg_min2 0 dc 0
vb_min2 cb_min2 0 dc 0
vd_mload1 cd_mload1 0 dc 0
vg_mload1 cg_mload1 0 dc 0
vb_mload1 cb_mload1 0 dc 0
vd_mload2 cd_mload2 0 dc 0
vg_mload2 cg_mload2 0 dc 0
vb_mload2 cb_mload2 0 dc 0

.control
set num_threads=1

* operating point guard
op
let supply_pin = v(vdd)
let ota = v(xcore.ota)
let drain_offset_mv = 1000*(v(out) - supply_pin/2)
let ota_headroom_mv = 1000*min(ota, supply_pin - ota)
echo "drain_offset_mv = $&drain_offset_mv"
echo "ota_headroom_mv = $&ota_headroom_mv"

if abs(drain_offset_mv) <= 30*supply_pin & ota_headroom_mv >= 50
  * node voltages: d g s b of each device
  let top = v(vdd)
  let iref_node = v(iref)
  let pbias = v(xcore.pbias)
  let tail = v(xcore.xservo.tail)
  let sense = v(xcore.xservo.sense)
  let ref = v(xcore.ref)
  let mir = v(xcore.xservo.mir)

  alter vd_mtap dc = $&pbias
  alter vg_mtap dc = $&iref_node
  alter vd_mrep dc = $&iref_node
  alter vg_mrep dc = $&iref_node
  let vds = pbias - top
  alter vd_mpb dc = $&vds
  alter vg_mpb dc = $&vds
  let vds = tail - top
  alter vd_mtail dc = $&vds
  let vgs = pbias - top
  alter vg_mtail dc = $&vgs
  let vds = mir - tail
  alter vd_min1 dc = $&vds
  let vgs = sense - tail
  alter vg_min1 dc = $&vgs
  let vds = ota - tail
  alter vd_min2 dc = $&vds
  let vgs = ref - tail
  alter vg_min2 dc = $&vgs
  alter vd_mload1 dc = $&mir
  alter vg_mload1 dc = $&mir
  alter vd_mload2 dc = $&ota
  alter vg_mload2 dc = $&mir
  op

  let m_mtap = 1000*@n.xc_mtap.nsg13_lv_nmos[vsat]
  let m_mrep = 1000*@n.xc_mrep.nsg13_lv_nmos[vsat]
  let m_mpb = 1000*@n.xc_mpb.nsg13_lv_pmos[vsat]
  let m_mtail = 1000*@n.xc_mtail.nsg13_lv_pmos[vsat]
  let m_min1 = 1000*@n.xc_min1.nsg13_lv_pmos[vsat]
  let m_min2 = 1000*@n.xc_min2.nsg13_lv_pmos[vsat]
  let m_mload1 = 1000*@n.xc_mload1.nsg13_lv_nmos[vsat]
  let m_mload2 = 1000*@n.xc_mload2.nsg13_lv_nmos[vsat]
  echo "mtap_mv = $&m_mtap"
  echo "mrep_mv = $&m_mrep"
  echo "mpb_mv = $&m_mpb"
  echo "mtail_mv = $&m_mtail"
  echo "min1_mv = $&m_min1"
  echo "min2_mv = $&m_min2"
  echo "mload1_mv = $&m_mload1"
  echo "mload2_mv = $&m_mload2"
  let worst = min(min(m_mtap, m_mtail), min(min(m_min1, m_min2), m_mload2))
  echo "headroom_min_mv = $&worst"
else
  echo "operating point off: drain $&drain_offset_mv mV from vdd/2, ota $&ota_headroom_mv mV from a rail"
end
.endc

.end
