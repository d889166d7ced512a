* ==============================================================================
* load8.spice: eight idle pixel rows as column load
* ==============================================================================
* Idle rows are armed (pd and sn at the reset line) and unselected, so the
* switches load G1 and G2 with their gates alone, and each follower hangs its
* inverted channel on col with its drain floating behind an off row select.

.subckt load8 vdd vrst vss g1 g2 col

XM1  vrst   g1   vrst vdd  sg13_hv_pmos w=4.0u l=0.5u ng=1 m=8   $ drain switch gates, as in pixel2
+ as=1.20p ad=1.20p ps=4.60u pd=4.60u
XM2  vrst   g2   vrst vdd  sg13_hv_pmos w=4.0u l=0.5u ng=1 m=8   $ sampling switch gates, as in pixel2
+ as=1.20p ad=1.36p ps=4.60u pd=8.68u
XMS  float  vrst col  vss  sg13_hv_nmos w=4.2u l=0.6u ng=1 m=8   $ idle followers, gate at the reset level
+ as=1.43p ad=1.43p ps=9.08u pd=9.08u
XMRS float  vdd  vdd  vdd  sg13_hv_pmos w=2.0u l=0.5u ng=1 m=8   $ row selects held off
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends load8
