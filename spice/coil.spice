* lumped coil, q of 10 at 4 ghz, outside the drawn core
.subckt coil p n l=1n
l1 p mid {l}
r1 mid n {2*3.14159265*4e9*l/10}
.ends
