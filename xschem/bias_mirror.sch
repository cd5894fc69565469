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
T {mref takes iref in 4 fingers of 2/1. mleg (6 fingers) and mtap (1 finger) copy it at 150 and 25 uA.} 0 -420 0 0 0.25 0.25 {}
T {mrep is one 2/0.13 finger of mn, so mn carries 40 times its current at the same gate voltage.} 0 -390 0 0 0.25 0.25 {}
T {mrep gets 150 uA, not 125, because mn sits at vds = vdd/2 while mrep sits at its own vgs.} 0 -360 0 0 0.25 0.25 {}
T {mp1 and mp2 are wide, so mp2 stays saturated above mrep at 1.08 V and -40 C.} 0 -330 0 0 0.25 0.25 {}
T {cbias 2 pF shunts the noise of mrep and the pmos mirror.} 0 -300 0 0 0.25 0.25 {}
T {rfeed (220k) puts the corners of the cc path a decade under the servo crossover.} 0 -270 0 0 0.25 0.25 {}
T {rfeed is split so that only the short piece hangs its substrate capacitance on gn.} 0 -240 0 0 0.25 0.25 {}
T {mpb (25 fingers of 4/2) makes pbias, and the ota tail takes 1/25 of its 25 uA.} 0 -210 0 0 0.25 0.25 {}
T {rppd bodies are tied to vss, because sub! would be a floating local net of the subcircuit.} 0 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=Mref l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=Mleg l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l5 lab=pmir}
C {devices/lab_pin.sym} 380 100 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 420 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=Mtap l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l9 lab=pbias}
C {devices/lab_pin.sym} 580 100 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 620 130 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 100 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=Mp1 l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l14 lab=pmir}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l15 lab=pmir}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=Mp2 l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l18 lab=pmir}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l19 lab=bias}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=Mrep l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l21 lab=bias}
C {devices/lab_pin.sym} 780 100 0 0 {name=l22 lab=bias}
C {devices/lab_pin.sym} 820 130 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 820 100 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=Mpb l=2u w=100u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l26 lab=pbias}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l27 lab=pbias}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=Cbias model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l29 lab=bias}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=Rfeed1
w=0.5e-6
l=369.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"
}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l31 lab=bias}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l32 lab=feed}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=Rfeed2
w=0.5e-6
l=58.1e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"
}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l33 lab=feed}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l34 lab=gn}
