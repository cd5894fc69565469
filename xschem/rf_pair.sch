v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {mn 65.8/0.13 in 5 fingers of 13.2 um: the rf model's gate resistance grows with finger width and damps the gain peak, so k holds with less of the in-cell capacitance} 0 -260 0 0 0.25 0.25 {}
T {mp 160.8/0.13 in 12 fingers of 13.4 um: less cgd than 193 um for a flatter band, and wide fingers damp gp the same way} 0 -230 0 0 0.25 0.25 {}
T {cc 1.0 pF: passes rf to mp, with the gn feed it sets the servo's second path} 0 -200 0 0 0.25 0.25 {}
T {cp 33 fF across mn: the gn clamp's off capacitance stands in for the rest, and a larger cp lowers the real part of the input} 0 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 100 0 0 {name=Mn l=0.13u w=65.8u ng=5 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=out}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=gn}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=sn}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 200 -50 0 0 {name=Mp l=0.13u w=160.8u ng=12 m=1 rfmode=1 model=sg13_lv_pmos lvs_model=rfpmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l6 lab=gp}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l7 lab=out}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Cc model=cap_cmim w=26.6e-6 l=26.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l9 lab=gn}
C {devices/lab_pin.sym} 400 30 0 0 {name=l10 lab=gp}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=Cp model=cap_cmim w=4.7e-6 l=4.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l11 lab=gn}
C {devices/lab_pin.sym} 500 30 0 0 {name=l12 lab=sn}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=gn}
C {devices/iopin.sym} 0 -80 0 0 {name=p2 lab=sn}
C {devices/iopin.sym} 0 -60 0 0 {name=p3 lab=gp}
C {devices/iopin.sym} 0 -40 0 0 {name=p4 lab=out}
C {devices/iopin.sym} 0 -20 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 0 0 0 {name=p6 lab=vss}
