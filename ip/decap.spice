* ==============================================================================
* decap.spice: damped supply decoupling banks of one column
* ==============================================================================
* Every plate is 75 x 75 um, the kit's largest MIM device (MIM.g), 8.4 pF.
* Each supply pin sees 1 nH, so each bank is a direct part for the edge charge
* plus a part damped near sqrt(L/C). 42 plates, 236,250 um2 of MIM.

.subckt decap vdrv vdd vrst vss

* ---- vdrv: G-line edges of the shutter driver --------------------------------
* The opening draws 25 pC from vdrv at fast_hot (G1 line, G2's final gates,
* stage 3, crowbar); the closing another 13 pC before the first has settled.
XCDV   vdrv  vss        cap_cmim w=75u l=75u m=26         $ 219 pF direct: droop 2.6 % at fast_hot (budget 3 %)
XRDV   vdrv  vdrv_d vss rsil     w=20u l=5u               $ 2.2 ohm, near sqrt(1 nH / 219 pF)
XCDVD  vdrv_d vss       cap_cmim w=75u l=75u m=6          $ 51 pF damped: 24 + 8 droops 2.9 %, 28 + 1 2.9 %

* ---- vdd: switch wells, row selects and the read-out ---------------------------
* G1 and G2 move the switch wells in opposite senses at the opening, so the
* net edge charge on vdd is small: 0.8 % at fast_hot with these two plates.
XCVD   vdd   vss        cap_cmim w=75u l=75u m=1          $ 8.4 pF direct
XRVD   vdd   vdd_d  vss rsil     w=4u  l=5u               $ 11 ohm, near sqrt(1 nH / 8.4 pF)
XCVDD  vdd_d vss        cap_cmim w=75u l=75u m=1          $ 8.4 pF damped

* ---- vrst: drain and reset switch sources --------------------------------------
* The pin is a reference behind 1 nH like a supply. M1 returns a full-scale
* pulse (170 fC) into vrst; the line must be back within 3 ns, before a window
* that the pulse missed opens, so its bank is damped too.
XCRS   vrst  vss        cap_cmim w=75u l=75u m=4          $ 34 pF direct
XRRS   vrst  vrst_d vss rsil     w=8u  l=5u               $ 5.5 ohm, near sqrt(1 nH / 34 pF)
XCRSD  vrst_d vss       cap_cmim w=75u l=75u m=4          $ 34 pF damped

.ends decap
