* three rf fingers of an nmos, one drawn the other way round, two of a pmos,
* a plain decoupling device and two wiring capacitors
.subckt lna_core gn sn gp out iref vdd vss
X0 out gn sn vss sg13_lv_nmos w=6.58u l=0.13u ad=1.2p as=2.0p pd=7.2u ps=12.0u pre_layout=0
+ rfmode=1
X1 sn gn out vss sg13_lv_nmos w=6.58u l=0.13u ng=1 ad=1.0p as=1.5p pd=6.0u ps=9.0u pre_layout=0 rfmode=1
X2 out gn sn vss sg13_lv_nmos w=6.58u l=0.13u ng=1 ad=1.2p as=1.0p pd=7.2u ps=6.0u pre_layout=0 rfmode=1
X3 out gp vdd vdd sg13_lv_pmos w=8.04u l=0.13u ng=1 ad=1.4p as=2.4p pd=8.4u ps=14.0u pre_layout=0 rfmode=1
X4 out gp vdd vdd sg13_lv_pmos w=8.04u l=0.13u ng=1 ad=1.4p as=1.2p pd=8.4u ps=7.0u pre_layout=0 rfmode=1
X5 vss vdd vss vss sg13_lv_nmos w=10u l=1u ng=1 ad=0 as=3p pd=0 ps=16u pre_layout=0 rfmode=0
C0 gn vss 12.5f
C1 out vss 30.1f
.ends
