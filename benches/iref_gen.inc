* ==============================================================================
* iref_gen.inc: bench model of the chip's 10 uA reference generator
* ==============================================================================
* Bench-side model, not IP. The reference branch runs from the generator's own
* supply vgen; the output mirror runs from the macro's vdd, so its current is
* counted with the macro's. With the iref path open the output rises to vdd
* and carries nothing.

.subckt iref_gen vdd vgen vss out
Iset  pg   vss  10u
XMPG  pg   pg   vgen vgen sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPO  out  pg   vdd  vdd  sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends iref_gen
