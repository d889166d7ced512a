* ==============================================================================
* decap.spice: damped supply decoupling banks of one column
* ==============================================================================
* Every plate is 75 x 75 um, the kit's largest MIM device (MIM.g), 8.4 pF.
* Each supply pin sees 1 nH, so each bank is a direct part for the edge charge
* plus a part damped near sqrt(L/C).

.subckt decap vdrv vdd vrst vss

* ---- vdrv: G-line edges of the shutter driver --------------------------------
XCDV   vdrv  vss        cap_cmim w=75u l=75u m=16         $ 135 pF direct: 3% droop for 15 to 20 pC an opening
XRDV   vdrv  vdrv_d vss rsil     w=20u l=5u               $ 2.2 ohm, near sqrt(1 nH / 135 pF)
XCDVD  vdrv_d vss       cap_cmim w=75u l=75u m=16         $ 135 pF damped

* ---- vdd: switch wells, row selects and the read-out ---------------------------
XCVD   vdd   vss        cap_cmim w=75u l=75u m=6          $ 51 pF direct
XRVD   vdd   vdd_d  vss rsil     w=10u l=5u               $ 4.4 ohm, near sqrt(1 nH / 51 pF)
XCVDD  vdd_d vss        cap_cmim w=75u l=75u m=6          $ 51 pF damped

* ---- vrst: drain and reset switch sources --------------------------------------
XCRS   vrst  vss        cap_cmim w=75u l=75u m=4          $ 34 pF: the closing edge moves vrst by 30 mV

.ends decap
