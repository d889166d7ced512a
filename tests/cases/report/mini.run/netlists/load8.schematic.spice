.subckt load8 a b
.ends
