* ==============================================================================
* supplies.inc: supplies and references of the channel benches
* ==============================================================================

.include benches/iref_gen.inc

* ---- supplies, each through 1 ohm and 1 nH ----
Vvdd   vdd_s  0 {vdd}
Rvdd   vdd_s  vdd_l 1
Lvdd   vdd_l  vdd   1n
Vvdrv  vdrv_s 0 {vdd}
Rvdrv  vdrv_s vdrv_l 1
Lvdrv  vdrv_l vdrv  1n
Vvddd  vddd_s 0 {vddd}
Rvddd  vddd_s vddd_l 1
Lvddd  vddd_l vddd  1n

* ---- references ----
* IREF's output mirror runs from vdd and is counted with the macro; its
* reference branch runs from the generator's own supply. vrst comes from the
* chip's reference pins through 1 ohm and 1 nH and is decoupled inside.
.param dvrst = 0.25
Vvgen  vgen   0 {vdd}
Xgen   vdd vgen 0 iref_g iref_gen
Viref  iref_g iref 0
Vvrst  vrst_s 0 {vdd-dvrst}
Rvrst  vrst_s vrst_l 1
Lvrst  vrst_l vrst   1n
Vvref  vref_s 0 {vref}
Rvref  vref_s vref 10k
