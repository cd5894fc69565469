* drawn core: rf pair, bias, servo, decoupling and power-down
* gp is a test pin, so the pair can be swept and its gate admittance read from outside
.subckt lna_core gn sn gp out iref vdd vss core_en
xpair gn sn gp out vdd vss rf_pair
xbias iref gn pbias vdd vss bias_mirror
xservo out gp pbias vdd vss ota ref servo
xdecap vdd vss decap
xoff core_en iref pbias ota gn out vdd vss ref power_down
.ends
