* ==============================================================================
* shdrv_out.spice: final stages of the shutter line drivers
* ==============================================================================
* Both window edges are G-line rises, so the final PMOS of each line is sized to
* that line and the NMOS is not timing critical. G1 rises while G2 falls at the
* opening, so the G1-G2 coupling doubles on G1 and its PMOS is larger than
* G2's. The driver's decoupling is in the decap block.

.subckt shdrv_out vdrv vss y1 y2 g1 g2

* ---- G1 final stage ----------------------------------------------------------
XP14 g1   y1   vdrv vdrv sg13_hv_pmos w=700u l=0.5u ng=70   $ 1.4 pF line plus coupling: 125 ps at slow_hot
+ as=136p ad=133p ps=747u pd=727u
XN14 g1   y1   vss  vss  sg13_hv_nmos w=260u l=0.6u ng=26   $ G1 fall is not timed
+ as=52.4p ad=49.4p ps=290u pd=270u

* ---- G2 final stage ----------------------------------------------------------
XP24 g2   y2   vdrv vdrv sg13_hv_pmos w=580u l=0.5u ng=58   $ G2 rises alone at the close; delay matched to G1
+ as=113p ad=110p ps=623u pd=602u
XN24 g2   y2   vss  vss  sg13_hv_nmos w=260u l=0.6u ng=26   $ G2 fall turns M2 on
+ as=52.4p ad=49.4p ps=290u pd=270u

.ends shdrv_out
