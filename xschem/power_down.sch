v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=core_en}
C {devices/iopin.sym} 0 -80 0 0 {name=p2 lab=iref}
C {devices/iopin.sym} 0 -60 0 0 {name=p3 lab=pbias}
C {devices/iopin.sym} 0 -40 0 0 {name=p4 lab=ota}
C {devices/iopin.sym} 0 -20 0 0 {name=p5 lab=gn}
C {devices/iopin.sym} 0 0 0 0 {name=p6 lab=out}
C {devices/iopin.sym} 0 20 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 40 0 0 {name=p8 lab=vss}
C {devices/iopin.sym} 0 60 0 0 {name=p9 lab=ref}
T {core_en high is amplify. core_off drives the three nmos switches, which are on in power-down.} 0 -400 0 0 0.25 0.25 {}
T {mdump takes iref to vss, so the replica's gate and with it gn fall to vss.} 0 -370 0 0 0.25 0.25 {}
T {mtailoff ties pbias to vdd, so the ota tail and mtap's branch carry nothing.} 0 -340 0 0 0.25 0.25 {}
T {mpull 8 um holds the ota output at vdd. mrefoff lifts the ota's reference input to vdd, because with ref at 0.4 vdd min2 conducted backwards from the pulled-up output through min1 into the mirror, 68 uA at tt.} 0 -310 0 0 0.25 0.25 {}
T {mclamp 32 um holds gn near vss against the bypass swing; its off capacitance replaces part of cp.} 0 -280 0 0 0.25 0.25 {}
T {mdrain 42 um holds the shared drain at vss, so cout and l2 form a tank at rfout and out cannot float. wider costs k at the gain peak in amplify.} 0 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=Minvp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l2 lab=core_en}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l3 lab=core_off}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=Minvn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l5 lab=core_off}
C {devices/lab_pin.sym} 180 100 0 0 {name=l6 lab=core_en}
C {devices/lab_pin.sym} 220 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=Mdump l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l9 lab=iref}
C {devices/lab_pin.sym} 380 100 0 0 {name=l10 lab=core_off}
C {devices/lab_pin.sym} 420 130 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 100 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=Mtailoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l14 lab=core_en}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l15 lab=pbias}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=Mpull l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l18 lab=core_en}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l19 lab=ota}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=Mclamp l=0.13u w=32.2u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l21 lab=gn}
C {devices/lab_pin.sym} 580 100 0 0 {name=l22 lab=core_off}
C {devices/lab_pin.sym} 620 130 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 100 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=Mdrain l=0.13u w=42u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} 780 100 0 0 {name=l26 lab=core_off}
C {devices/lab_pin.sym} 820 130 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 820 100 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=Mrefoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l30 lab=core_en}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l31 lab=ref}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l32 lab=vdd}
