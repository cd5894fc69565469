* estimated wiring of the core until it is drawn; the extracted core drops this subcircuit
* plain capacitors on purpose: they stand for metal, not for kit devices
.subckt wire_loads gn sn gp out vdd vss
cgn gn vss 25f
csn sn vss 20f
cgp gp vss 15f
cout out vss 35f
cvdd vdd vss 30f
.ends
