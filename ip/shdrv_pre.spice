* ==============================================================================
* shdrv_pre.spice: first three stages of both shutter tapers
* ==============================================================================
* Taper 1 (drn to y1) drives G1 and taper 2 (shut to y2) drives G2; each is
* inverting here and non-inverting with its final stage. Both commands idle
* low, so no first-stage device conducts while idle whatever the command's
* high level. Both window edges are G-line rises from rising command edges
* through identical first stages. Taper 2's second stage is a NAND that also
* takes taper 1's second stage, so G2 falls (M2 on) one stage after G1 rises
* (M1 off) when drn rises, and rises again when shut rises.

.subckt shdrv_pre vdrv vss drn shut y1 y2

* ---- taper 1 -----------------------------------------------------------------
XP11 a1_1  drn   vdrv vdrv sg13_hv_pmos w=80u  l=0.5u ng=8    $ 320 fF input, 16 ps on the 50 ohm command
+ as=18.2p ad=15.2p ps=104u pd=83u
XN11 a1_1  drn   vss  vss  sg13_hv_nmos w=40u  l=0.6u ng=4    $ starts the G1 rise, fanout 3
+ as=10.6p ad=7.6p ps=62.1u pd=41.5u
XP12 a1_2  a1_1  vdrv vdrv sg13_hv_pmos w=110u l=0.5u ng=12   $ fanout 3 into stage 3
+ as=23.6p ad=20.9p ps=133u pd=115u
XN12 a1_2  a1_1  vss  vss  sg13_hv_nmos w=55u  l=0.6u ng=6
+ as=13.2p ad=10.4p ps=76.2u pd=57.3u
XP13 y1    a1_2  vdrv vdrv sg13_hv_pmos w=290u l=0.5u ng=30
+ as=58p ad=55.1p ps=321u pd=301u
XN13 y1    a1_2  vss  vss  sg13_hv_nmos w=170u l=0.6u ng=18   $ sharp gate edge for the 700 um final PMOS
+ as=35.1p ad=32.3p ps=196u pd=177u

* ---- taper 2 -----------------------------------------------------------------
XP21 a2_1  shut  vdrv vdrv sg13_hv_pmos w=80u  l=0.5u ng=8    $ as taper 1
+ as=18.2p ad=15.2p ps=104u pd=83u
XN21 a2_1  shut  vss  vss  sg13_hv_nmos w=40u  l=0.6u ng=4
+ as=10.6p ad=7.6p ps=62.1u pd=41.5u
XP22 a2_2  a2_1  vdrv vdrv sg13_hv_pmos w=110u l=0.5u ng=12   $ closing pull-up, as taper 1's stage 2
+ as=23.6p ad=20.9p ps=133u pd=115u
XP22B a2_2 a1_2  vdrv vdrv sg13_hv_pmos w=110u l=0.5u ng=12   $ holds G2 high while drn is low
+ as=23.6p ad=20.9p ps=133u pd=115u
XN22 a2_2  a2_1  a2_n vss  sg13_hv_nmos w=110u l=0.6u ng=12   $ series pair, twice taper 1's width
+ as=23.6p ad=20.9p ps=133u pd=115u
XN22B a2_n a1_2  vss  vss  sg13_hv_nmos w=110u l=0.6u ng=12
+ as=23.6p ad=20.9p ps=133u pd=115u
XP23 y2    a2_2  vdrv vdrv sg13_hv_pmos w=290u l=0.5u ng=30
+ as=58p ad=55.1p ps=321u pd=301u
XN23 y2    a2_2  vss  vss  sg13_hv_nmos w=145u l=0.6u ng=16   $ final PMOS is 580 um on this side
+ as=30.3p ad=27.6p ps=170u pd=151u

.ends shdrv_pre
