* model bench test case: the cells a signoff netlist brings
.subckt decap vdrv vdd vrst vss
.ends decap
.subckt load8 vdd vrst vss g1 g2 col
.ends load8
