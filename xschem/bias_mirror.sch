v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} 0 -80 0 0 {name=p2 lab=gn}
C {devices/iopin.sym} 0 -60 0 0 {name=p3 lab=pbias}
C {devices/iopin.sym} 0 -40 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 -20 0 0 {name=p5 lab=vss}
T {mrep takes iref itself, so no mirror stands between the reference and the replica.} 0 -360 0 0 0.25 0.25 {}
T {mrep is narrower than one mn finger and carries less current per um, so its width is set for a ratio of 62.} 0 -330 0 0 0.25 0.25 {}
T {mtap copies mrep at a quarter of its width and feeds mpb, which makes pbias for the ota tail.} 0 -300 0 0 0.25 0.25 {}
T {cbias 2 pF shunts the noise of mrep and of the reference.} 0 -270 0 0 0.25 0.25 {}
T {rfeed (220k) puts the corners of the cc path a decade under the servo crossover.} 0 -240 0 0 0.25 0.25 {}
T {rfeed is split so that only the short piece hangs its substrate capacitance on gn. rfeed1 is bent five times.} 0 -210 0 0 0.25 0.25 {}
T {rppd bodies are tied to vss, because sub! would be a floating local net of the subcircuit.} 0 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=Mrep l=0.13u w=1.37u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=Mtap l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 380 100 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 420 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=Mpb l=2u w=100u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l11 lab=pbias}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=Cbias model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 70 0 0 {name=l13 lab=iref}
C {devices/lab_pin.sym} 800 130 0 0 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rfeed1
w=0.5e-6
l=61.0e-6
model=rppd
body=vss
spiceprefix=X
b=5
m=1
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"
}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l15 lab=iref}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l16 lab=feed}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=Rfeed2
w=0.5e-6
l=58.1e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"
}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l17 lab=feed}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l18 lab=gn}
