* ==============================================================================
* light.inc: photodiode light pulse with fixed time steps
* ==============================================================================
* Bench-side source, not IP. The pulse draws ipk from pd, rising over ted from
* t0, flat to t0+tpw and falling over ted, so it carries ipk*tpw.
*
* Under gear integration the charge a pulse leaves on a floating pd follows
* the time steps through its corners, and ngspice takes those from the steps
* before the pulse, so two identical exposures could store different charge
* (doc/failures.md 1.14). A breakpoint every 1 ps, from 3 ps before t0 to
* 28 ps after it, fixes the steps through the pulse. Vsteps only sets the
* breakpoints; its node drives nothing.

.subckt light pd t0=1n ipk=0 ted=2p tpw=20p
Ipd    pd 0 pwl(0 0 {t0} 0 {t0+ted} {ipk} {t0+tpw} {ipk} {t0+tpw+ted} 0)

* ---- time steps ----
Vsteps steps 0 pwl(0 0
+ {t0-3p} 0 {t0-2p} 1 {t0-1p} 0 {t0} 1 {t0+1p} 0 {t0+2p} 1 {t0+3p} 0
+ {t0+4p} 1 {t0+5p} 0 {t0+6p} 1 {t0+7p} 0 {t0+8p} 1 {t0+9p} 0 {t0+10p} 1
+ {t0+11p} 0 {t0+12p} 1 {t0+13p} 0 {t0+14p} 1 {t0+15p} 0 {t0+16p} 1
+ {t0+17p} 0 {t0+18p} 1 {t0+19p} 0 {t0+20p} 1 {t0+21p} 0 {t0+22p} 1
+ {t0+23p} 0 {t0+24p} 1 {t0+25p} 0 {t0+26p} 1 {t0+27p} 0 {t0+28p} 1)
Rsteps steps 0 1k
.ends light
