* model bench test case: a bench deck whose circuit the model bench takes
.param tw = 0.7n
.include ip/column.spice
.include ip/decap.spice
Vvdd   vdd 0 {vdd}
.end
