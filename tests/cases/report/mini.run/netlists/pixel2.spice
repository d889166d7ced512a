* pixel2, extracted by Magic
.subckt pixel2 a b
.ends
