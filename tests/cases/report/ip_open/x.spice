.subckt channel a
XC a 0 cap_cmim w=1u l=1u
