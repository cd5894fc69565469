v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=rfin}
C {devices/iopin.sym} 0 -80 0 0 {name=p2 lab=rfout}
C {devices/iopin.sym} 0 -60 0 0 {name=p3 lab=byp_on}
C {devices/iopin.sym} 0 -40 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 -20 0 0 {name=p5 lab=vss}
T {byp_on high is bypass: both series switches on and the midpoint shunt off. In amplify the shunt grounds the midpoint,} 0 -500 0 0 0.25 0.25 {}
T {so the two off series switches in turn keep the path from coupling rfin to rfout around the amplifier.} 0 -470 0 0 0.25 0.25 {}
T {mser1 and mser2 193.5 um: their junctions load the path, so wider loses more match than it saves in on-resistance; at 273 um the path alone had -6.9 dB of s11 at 4.85 GHz (ss).} 0 -440 0 0 0.25 0.25 {}
T {mshunt 104 um: the isolation row holds at 10 GHz, and its junctions sit on the midpoint in bypass.} 0 -410 0 0 0.25 0.25 {}
T {each switch gate has its own 20k feed, so the gate follows its channel at rf; a shared gate node coupled rfin to rfout.} 0 -380 0 0 0.25 0.25 {}
T {the 20k channel feeds from byp_off hold the switches' sources and drains at vdd in amplify, which reverse-biases the off junctions so that a swing cannot turn an off switch on, and at vss in bypass.} 0 -350 0 0 0.25 0.25 {}
T {cblk_in 5.7 pF and cblk_out 3.6 pF block dc and, with the switches, match the path in bypass.} 0 -320 0 0 0.25 0.25 {}
T {drawn by layout/bypass_switch.py; the amplifier simulates its extraction, with the switches keeping the kit's in-cell capacitance.} 0 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=Cblk_in model=cap_cmim w=61.6e-6 l=61.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=rfin}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=sw_in}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mser1 l=0.13u w=193.5u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l3 lab=sw_in}
C {devices/lab_pin.sym} 380 0 0 0 {name=l4 lab=gate_in}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mser2 l=0.13u w=193.5u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l7 lab=sw_out}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 lab=gate_out}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mshunt l=0.13u w=104u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} 780 0 0 0 {name=l12 lab=gate_shunt}
C {devices/lab_pin.sym} 820 30 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=Cblk_out model=cap_cmim w=49.3e-6 l=49.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l15 lab=rfout}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l16 lab=sw_out}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=Rgate_in
w=0.5e-6
l=38.7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"
}
C {devices/lab_pin.sym} 200 270 0 0 {name=l17 lab=byp_on}
C {devices/lab_pin.sym} 200 330 0 0 {name=l18 lab=gate_in}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=Rgate_out
w=0.5e-6
l=38.7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"
}
C {devices/lab_pin.sym} 400 270 0 0 {name=l19 lab=byp_on}
C {devices/lab_pin.sym} 400 330 0 0 {name=l20 lab=gate_out}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=Rgate_shunt
w=0.5e-6
l=38.7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"
}
C {devices/lab_pin.sym} 600 270 0 0 {name=l21 lab=byp_off}
C {devices/lab_pin.sym} 600 330 0 0 {name=l22 lab=gate_shunt}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=Rbias_in
w=0.5e-6
l=38.7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"
}
C {devices/lab_pin.sym} 800 270 0 0 {name=l23 lab=sw_in}
C {devices/lab_pin.sym} 800 330 0 0 {name=l24 lab=byp_off}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=Rbias_out
w=0.5e-6
l=38.7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"
}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l25 lab=sw_out}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l26 lab=byp_off}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=Minvp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 180 600 0 0 {name=l28 lab=byp_on}
C {devices/lab_pin.sym} 220 630 0 0 {name=l29 lab=byp_off}
C {devices/lab_pin.sym} 220 600 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Minvn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l31 lab=byp_off}
C {devices/lab_pin.sym} 380 600 0 0 {name=l32 lab=byp_on}
C {devices/lab_pin.sym} 420 630 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l34 lab=vss}
