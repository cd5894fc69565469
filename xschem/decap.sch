v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -80 0 0 {name=p2 lab=vss}
T {cfast: 30 pF of nmos gate with 1 um channels, low resistance in band.} 0 -300 0 0 0.25 0.25 {}
T {cdamp: 100 pF behind rdamp (2 ohm) damps the resonance of cfast with the 1 nH supply feed.} 0 -270 0 0 0.25 0.25 {}
T {the mos model has no channel resistance, so the damping is drawn as rppd.} 0 -240 0 0 0.25 0.25 {}
T {rppd bodies are tied to vss, because sub! would be a floating local net of the subcircuit.} 0 -210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=Cfast l=1u w=2360u ng=236 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=Rdamp
w=165e-6
l=1e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"
}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=damp}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=Cdamp l=5u w=1580u ng=158 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 580 100 0 0 {name=l8 lab=damp}
C {devices/lab_pin.sym} 620 130 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 620 100 0 0 {name=l10 lab=vss}
