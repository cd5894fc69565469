v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ld 4.09 nH with cbyp 1.05 pF is a series resonator at 2.4 GHz, inductive in band, and no dc path for the drain} 0 -190 0 0 0.25 0.25 {}
T {rd 4.8 kohm across ld flattens the output resonance, which sits below the input one; noise checks that it makes noise} 0 -160 0 0 0.25 0.25 {}
T {cout 1.19 pF and l2 1.72 nH match the drain to 50 ohm, tuned on the extracted core's drain capacitance; in bypass the drain switch grounds cout, and the two form a tank at rfout} 0 -130 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=out}
C {devices/iopin.sym} 0 -80 0 0 {name=p2 lab=rfout}
C {devices/iopin.sym} 0 -60 0 0 {name=p3 lab=vss}
C {coil.sym} 200 0 0 0 {name=Ld
l=4.085n
spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=out}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=bypass}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Cbyp model=cap_cmim w=26.52e-6 l=26.52e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=bypass}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=Rd
w=2e-6
l=36.86e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=bypass}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=Cout model=cap_cmim w=28.13e-6 l=28.13e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l7 lab=out}
C {devices/lab_pin.sym} 500 30 0 0 {name=l8 lab=rfout}
C {coil.sym} 600 0 0 0 {name=L2
l=1.716n
spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=rfout}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=vss}
