v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=out}
C {devices/iopin.sym} 0 -80 0 0 {name=p2 lab=gp}
C {devices/iopin.sym} 0 -60 0 0 {name=p3 lab=pbias}
C {devices/iopin.sym} 0 -40 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 -20 0 0 {name=p5 lab=vss}
C {devices/iopin.sym} 0 0 0 0 {name=p6 lab=ota}
C {devices/iopin.sym} 0 20 0 0 {name=p7 lab=ref}
T {both dividers use one 25k rppd unit, so the set point tracks vdd and the sheet resistance.} 0 -480 0 0 0.25 0.25 {}
T {sense = 0.8 out and ref = 0.4 vdd hold the drain at vdd/2 with the ota inputs at 0.4 vdd.} 0 -450 0 0 0.25 0.25 {}
T {csense and cref 0.43 pF put the filter pole near 18 MHz with the 20k divider source.} 0 -420 0 0 0.25 0.25 {}
T {sense drives min1 on the diode side, so a rising drain raises ota and gp.} 0 -390 0 0 0.25 0.25 {}
T {min1 and min2 (15/3, two fingers for the common centroid) set vsg high enough for the output to reach gp at fast hot corners,} 0 -360 0 0 0.25 0.25 {}
T {and low enough to leave the tail saturated at slow, cold, 1.08 V.} 0 -340 0 0 0.25 0.25 {}
T {mload 7.4/12: long for output resistance, wide and in weak inversion for a low bottom limit at ss.} 0 -310 0 0 0.25 0.25 {}
T {mtail 4/2 takes 1 uA from pbias.} 0 -280 0 0 0.25 0.25 {}
T {ccomp is 9.1 pF split 6:4 between vss and vdd, so the supply ramp leaves ota near 0.4 vdd, close to gp.} 0 -250 0 0 0.25 0.25 {}
T {rfeed 5k keeps ccomp off the pmos gate at rf. Its pole with the gate stays above 6 times the crossover.} 0 -220 0 0 0.25 0.25 {}
T {rppd bodies are tied to vss, because sub! would be a floating local net of the subcircuit.} 0 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=Rs1
w=0.5e-6
l=48.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"
}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=out}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=sense}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=Rs2
w=0.5e-6
l=48.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 lab=sense}
C {devices/lab_pin.sym} 320 30 0 0 {name=l4 lab=s2}
C {sg13g2_pr/rppd.sym} 440 0 0 0 {name=Rs3
w=0.5e-6
l=48.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"
}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 lab=s2}
C {devices/lab_pin.sym} 440 30 0 0 {name=l6 lab=s3}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=Rs4
w=0.5e-6
l=48.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"
}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l7 lab=s3}
C {devices/lab_pin.sym} 560 30 0 0 {name=l8 lab=s4}
C {sg13g2_pr/rppd.sym} 680 0 0 0 {name=Rs5
w=0.5e-6
l=48.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"
}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l9 lab=s4}
C {devices/lab_pin.sym} 680 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=Rr1
w=0.5e-6
l=48.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"
}
C {devices/lab_pin.sym} 200 170 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 200 230 0 0 {name=l12 lab=r1}
C {sg13g2_pr/rppd.sym} 320 200 0 0 {name=Rr2
w=0.5e-6
l=48.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"
}
C {devices/lab_pin.sym} 320 170 0 0 {name=l13 lab=r1}
C {devices/lab_pin.sym} 320 230 0 0 {name=l14 lab=r2}
C {sg13g2_pr/rppd.sym} 440 200 0 0 {name=Rr3
w=0.5e-6
l=48.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"
}
C {devices/lab_pin.sym} 440 170 0 0 {name=l15 lab=r2}
C {devices/lab_pin.sym} 440 230 0 0 {name=l16 lab=ref}
C {sg13g2_pr/rppd.sym} 560 200 0 0 {name=Rr4
w=0.5e-6
l=48.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"
}
C {devices/lab_pin.sym} 560 170 0 0 {name=l17 lab=ref}
C {devices/lab_pin.sym} 560 230 0 0 {name=l18 lab=r4}
C {sg13g2_pr/rppd.sym} 680 200 0 0 {name=Rr5
w=0.5e-6
l=48.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"
}
C {devices/lab_pin.sym} 680 170 0 0 {name=l19 lab=r4}
C {devices/lab_pin.sym} 680 230 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=Csense model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l21 lab=sense}
C {devices/lab_pin.sym} 900 30 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=Cref model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 170 0 0 {name=l23 lab=ref}
C {devices/lab_pin.sym} 900 230 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=Mtail l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l26 lab=pbias}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=Min1 l=3u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l30 lab=sense}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l31 lab=mir}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l32 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=Min2 l=3u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l33 lab=tail}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l34 lab=ref}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l35 lab=ota}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l36 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=Mload1 l=12u w=7.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l37 lab=mir}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l38 lab=mir}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=Mload2 l=12u w=7.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l41 lab=ota}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l42 lab=mir}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=Ccomp1 model=cap_cmim w=60.3e-6 l=60.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l45 lab=ota}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 100 0 0 {name=Ccomp2 model=cap_cmim w=49.2e-6 l=49.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 70 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1500 130 0 0 {name=l48 lab=ota}
C {sg13g2_pr/rppd.sym} 1700 200 0 0 {name=Rfeed
w=0.5e-6
l=9.46e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"
}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l49 lab=ota}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l50 lab=gp}
