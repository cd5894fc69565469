* share of the kit's in-cell overlap and fringe capacitance on the merged pair;
* 1 is the calibrated cell, and the bound rows move it with signoff's at key
.param pair_pre_layout=1
