* drawn core: rf pair, bias, servo and decoupling
* gp is a test pin, so the pair can be swept and its gate admittance read from outside
.subckt lna_core gn sn gp out iref vdd vss
xpair gn sn gp out vdd vss rf_pair
xbias iref gn pbias vdd vss bias_mirror
xservo out gp pbias vdd vss servo
xdecap vdd vss decap
.ends
