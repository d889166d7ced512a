* ==============================================================================
* pixel2.spice: two gated global-shutter pixels, shared switch strip
* ==============================================================================
* One n-well strip holds both pixels' switches: sn0 G2 pd0 G1 vrst G1 pd1 G2 sn1.
* Contacted shared diffusions are 0.60 um long (0.30 um to each side); the
* storage-side ends are the kit's minimum end diffusion (0.34 um), so M2's
* drain adds little to C1. D1's pin order is (substrate anode, cathode).
* D1 is drawn as an aperture (Q1): no metal over its junction but the
* contacts along its edge; a TopMetal2 shield on vss covers all the rest.
* A 20 ps pulse lands on pd long before M2 can share it onto C1, so pd must
* hold the whole full-scale charge for a moment: 0.9 V on C1 and Cd is about
* 170 fC, a 3.3 V swing on 55 fF. The kit's dantenna puts its junction
* capacitance behind a series resistance of 219 kohm*um2 (a 125 ps time
* constant), so it cannot be that fast capacitance; a MIM capacitor on pd is.
* M1 and MR take their source from the reset line vrst, 0.25 V under the
* n-well at vdd, so pd and sn idle at one level and the dark store, lifted by
* the switches' pedestals, stays below the well at every corner. Armed, sn
* is isolated for as long as the wait before a trigger; the p+ edges of M2 and
* MR on sn draw 0.18 pA from the well at fast_hot (1.6 mV in 1 ms), which the
* n+ drain of MK, an off NMOS from sn to vrst, returns to the substrate. Its
* ends are on two nets: Magic gives a device whose ends share a net that
* net's Metal1 as its source junction (as=2.53p ps=30.5u for 1.36p 8.68u).

.subckt pixel2 vdd vrst vss g1 g2 prst0_n prst1_n rsel0_n rsel1_n col pd0 pd1

* ---- pixel 0 -----------------------------------------------------------------
XD1_0  vss  pd0               dantenna     w=5u   l=5u          $ collector: open 5 x 5 um n+ junction, contacted along its edge; 15 fF behind the kit's series resistance
XCD_0  pd0  vss               cap_cmim     w=6u   l=6u          $ 55 fF on pd: a full-scale pulse leaves pd above 0 V
XM1_0  pd0  g1      vrst vdd  sg13_hv_pmos w=4.0u l=0.5u ng=1   $ drain switch, 1.4 kohm; 0.8 mA at tt clears a full-scale pulse in 0.2 ns
+ as=1.20p ad=1.20p ps=4.60u pd=4.60u
XM2_0  sn0  g2      pd0  vdd  sg13_hv_pmos w=4.0u l=0.5u ng=1   $ sampling switch, width of the strip; 0.8 mA moves full scale in 0.15 ns
+ as=1.20p ad=1.36p ps=4.60u pd=8.68u
XC1_0  sn0  vss               cap_cmim     w=8.2u l=8.2u        $ storage, 100 fF
XMR_0  sn0  prst0_n vrst vdd  sg13_hv_pmos w=0.5u l=0.5u ng=1   $ storage reset, small for a small pedestal
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMK_0  sn0  vss     vrst vss  sg13_hv_nmos w=5.0u l=0.6u ng=1   $ leak twin, off: n+ drain on sn returns what M2's and MR's p+ edges feed sn; 5 um fills the ring; source on vrst, sn's armed level
+ as=1.70p ad=1.70p ps=10.68u pd=10.68u
XMS_0  fd0  sn0     col  vss  sg13_hv_nmos w=4.2u l=0.6u ng=1   $ follower W/L 7, headroom against col load
+ as=1.43p ad=1.43p ps=9.08u pd=9.08u
XMRS_0 fd0  rsel0_n vdd  vdd  sg13_hv_pmos w=2.0u l=0.5u ng=1   $ row select on the drain side, 80 mV at 30 uA
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- pixel 1 -----------------------------------------------------------------
XD1_1  vss  pd1               dantenna     w=5u   l=5u
XCD_1  pd1  vss               cap_cmim     w=6u   l=6u
XM1_1  pd1  g1      vrst vdd  sg13_hv_pmos w=4.0u l=0.5u ng=1
+ as=1.20p ad=1.20p ps=4.60u pd=4.60u
XM2_1  sn1  g2      pd1  vdd  sg13_hv_pmos w=4.0u l=0.5u ng=1
+ as=1.20p ad=1.36p ps=4.60u pd=8.68u
XC1_1  sn1  vss               cap_cmim     w=8.2u l=8.2u
XMR_1  sn1  prst1_n vrst vdd  sg13_hv_pmos w=0.5u l=0.5u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMK_1  sn1  vss     vrst vss  sg13_hv_nmos w=5.0u l=0.6u ng=1
+ as=1.70p ad=1.70p ps=10.68u pd=10.68u
XMS_1  fd1  sn1     col  vss  sg13_hv_nmos w=4.2u l=0.6u ng=1
+ as=1.43p ad=1.43p ps=9.08u pd=9.08u
XMRS_1 fd1  rsel1_n vdd  vdd  sg13_hv_pmos w=2.0u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends pixel2
