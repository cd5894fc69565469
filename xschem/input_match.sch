v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lin 1.79 nH resonates near 4 GHz with cin 0.79 pF and the off bypass path's capacitance at rfin, and holds rfin at 0 V dc} 0 -220 0 0 0.25 0.25 {}
T {cdc 3.55 pF blocks dc and takes part in the series resonance with l1 and the gate} 0 -190 0 0 0.25 0.25 {}
T {l1 3.02 nH tunes out the gate reactance, which is mostly miller capacitance of both cgd} 0 -160 0 0 0.25 0.25 {}
T {ls 0.46 nH degenerates mn and sets the ratio of its vgs to that of mp, which the g2 balance needs} 0 -130 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=rfin}
C {devices/iopin.sym} 0 -80 0 0 {name=p2 lab=gn}
C {devices/iopin.sym} 0 -60 0 0 {name=p3 lab=sn}
C {devices/iopin.sym} 0 -40 0 0 {name=p4 lab=vss}
C {coil.sym} 200 0 0 0 {name=Lin
l=1.793n
spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=rfin}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Cin model=cap_cmim w=22.98e-6 l=22.98e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=rfin}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Cdc model=cap_cmim w=48.63e-6 l=48.63e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=rfin}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=block}
C {coil.sym} 500 0 0 0 {name=L1
l=3.024n
spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l7 lab=block}
C {devices/lab_pin.sym} 500 30 0 0 {name=l8 lab=gn}
C {coil.sym} 600 0 0 0 {name=Ls
l=0.462n
spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=sn}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=vss}
