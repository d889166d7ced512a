* ==============================================================================
* channel.spice: gated column-readout channel, top level
* ==============================================================================
* Controls ctl0..ctl6 arrive at 1.2 V from the sequencer: bias_en, az, smp,
* prst0_n, prst1_n, rsel0_n, rsel1_n. drn and shut idle low and rise to open
* and to close the window. vrst is the reset line, 0.25 V under vdd.

.subckt channel vdd vdrv vddd vss drn shut vrst iref vref pd0 pd1
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 out

* ---- level shifters (kit pin order: vdd is the 1.2 V side) ----
Xlu0 vddd vdd vss ctl0 en_l      sg13g2_LevelUp
Xlu1 vddd vdd vss ctl1 az_l      sg13g2_LevelUp
Xlu2 vddd vdd vss ctl2 smp_l     sg13g2_LevelUp
Xlu3 vddd vdd vss ctl3 prst0_l   sg13g2_LevelUp
Xlu4 vddd vdd vss ctl4 prst1_l   sg13g2_LevelUp
Xlu5 vddd vdd vss ctl5 rsel0_l   sg13g2_LevelUp
Xlu6 vddd vdd vss ctl6 rsel1_l   sg13g2_LevelUp

* ---- control routing, about 300 um of Metal2 each ----
Xren  en_l    en      Rparasitic R=30
Xraz  az_l    az      Rparasitic R=30
Xrsmp smp_l   smp     Rparasitic R=30
Xrs0  rsel0_l rsel0_n Rparasitic R=150
Xrs1  rsel1_l rsel1_n Rparasitic R=150
Xcen  en      vss cparasitic c=40f
Xcaz  az      vss cparasitic c=30f
Xcsmp smp     vss cparasitic c=30f

* ---- storage reset, slow release ----
* MR's channel charge drains into vrst while MR turns off slowly: its
* pedestal on the store is a few mV, against 28 mV at tt and 36 mV at fast_hot
* behind the level shifter alone. 200 kohm and 100 fF set the rise (about
* 20 ns). The falling edge must stay fast, or MR's reset in the three-clock
* phase is incomplete and leaves a trace of the last signal in the next dark
* level (2 mV at slow_hot); a diode-connected NMOS carries the fall.
XRP0  prst0_l prst0_n vss rhigh    w=0.5u l=68u              $ 200 kohm at tt
XRP1  prst1_l prst1_n vss rhigh    w=0.5u l=68u
XCP0  prst0_n vss         cap_cmim w=8.2u l=8.2u             $ 100 fF
XCP1  prst1_n vss         cap_cmim w=8.2u l=8.2u
XDP0  prst0_n prst0_n prst0_l vss sg13_hv_nmos w=1u l=0.6u ng=1   $ conducts only while prst_n is above prst_l
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDP1  prst1_n prst1_n prst1_l vss sg13_hv_nmos w=1u l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- shutter driver, on its own supply pin ----
Xpre  vdrv vss drn shut y1 y2 shdrv_pre
Xout  vdrv vss y1 y2 g1 g2     shdrv_out

* ---- decoupling of vdrv, vdd and vrst ----
Xdec  vdrv vdd vrst vss        decap

* ---- 128-row column, live pixels at the far end ----
Xcol  vdd vrst vss g1 g2 prst0_n prst1_n rsel0_n rsel1_n col pd0 pd1 column

* ---- read-out ----
Xbias vdd vss iref en vbn vbnc vbp vbpc             bias
Xsrc  vss vrst vdd col vbn vbnc en                  colsrc
Xcds  vdd vss col vref out az smp en vbn vbnc vbp vbpc cds

.ends channel
