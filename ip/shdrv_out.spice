* ==============================================================================
* shdrv_out.spice: final stages of the shutter line drivers
* ==============================================================================
* One PMOS and one NMOS a line. Both window edges are G-line rises, so each
* PMOS is sized to its line; G1 rises while G2 falls at the opening, so the
* G1-G2 coupling doubles on G1 and its PMOS is the larger. G1's fall is not
* timed; G2's fall turns M2 on and is kept about as fast as its rise. The
* driver's decoupling is in the decap block. Drawn with drain columns, output
* buses and supply buses on several metals for an edge's peak of about 50 mA
* (Q8); layout/core.py gives their current density and resistance.

.subckt shdrv_out vdrv vss y1 y2 g1 g2

* ---- G1 final stage ----------------------------------------------------------
XP14  g1  y1  vdrv vdrv sg13_hv_pmos w=700u l=0.5u ng=70   $ 1.4 pF line plus coupling: 114 ps 10-90 at the far row, slow_hot
+ as=136p ad=133p ps=747u pd=727u
XN14  g1  y1  vss  vss  sg13_hv_nmos w=100u l=0.6u ng=10   $ G1 fall untimed; small, to keep y1 light
+ as=22p ad=19p ps=124u pd=104u

* ---- G2 final stage ----------------------------------------------------------
XP24  g2  y2  vdrv vdrv sg13_hv_pmos w=680u l=0.5u ng=68   $ closing edge; delay matched to G1's
+ as=132p ad=129p ps=726u pd=706u
XN24  g2  y2  vss  vss  sg13_hv_nmos w=300u l=0.6u ng=30   $ M2's opening: 10-90 fall within 25 ps of the rise
+ as=60p ad=57p ps=332u pd=311u

.ends shdrv_out
