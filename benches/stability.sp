* ==============================================================================
* stability.sp: CDS amplifier loop gain in auto-zero and amplify
* ==============================================================================
* Each loop is broken at the OTA's inn pin by a series probe Vprobe and a shunt
* probe Iprobe, and the loop gain is combined from the two injections
* (Middlebrook's double injection), so both sides of the break keep their
* loading. The feedback network repeats the sizes of ip/cds.spice, and Cs sees
* the column with pixel 1 selected, as in the read-out.

.param vref = 2.0

.include ip/column.spice

* ---- supplies, each through 1 ohm and 1 nH ----
Vvdd   vdd_s  0 {vdd}
Rvdd   vdd_s  vdd_l 1
Lvdd   vdd_l  vdd   1n

* ---- reset line ----
Vvrst  vrst 0 {vdd-0.25}

* ---- controls, held: bias on, pixel 1 selected and in reset ----
* Pixel 0 is deselected, as while pixel 1 is read, and its reset is held on
* too: in the read-out its store holds the reset level as charge, which an
* operating point can't represent. With MR0 off as well as M2 the store
* reached vrst only through two off switches, and the operating point came
* only from the transient fallback, with the store where the transient left
* it and Cs + Cf not charged through Rdcb (out 0.27 V high at tt).
Vhigh  high_s 0 {vdd}
Rhigh  high_s high 50
Vlow   low_s  0 0
Rlow   low_s  low 50

* ==============================================================================
* Auto-zero loop: az and smp closed
* ==============================================================================
Iirefa 0 irefa 10u
Vvrefa vrefa_s 0 {vref}
Rvrefa vrefa_s vrefa 10k
XCRa   vrefa 0 cap_cmim w=36.51u l=36.51u
Xbiasa vdd 0 irefa high vbna vbnca vbpa vbpca bias
Xcola  vdd vrst 0 low high low low high low cola pd0a pd1a column
Xsrca  0 vrst vdd cola vbna vbnca high colsrc
XSSNa  cola high cza 0   sg13_hv_nmos w=2u  l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XSSPa  cola low  cza vdd sg13_hv_pmos w=4u  l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XCSa   cza  na   cap_cmim w=28.87u l=28.87u
XCFa   na   outa cap_cmim w=25.82u l=25.82u
XAZPa  outa low  na  vdd sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XAZNa  outa high na  0   sg13_hv_nmos w=5u  l=0.6u ng=1 as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
Xampa  vdd 0 vrefa inna outa vbna vbnca vbpa vbpca high ota
Xloada outa 0 cap_cmim w=25.82u l=25.82u
Vprobea inna na    dc 0 ac 1
Iprobea 0    inna  dc 0 ac 0

* ==============================================================================
* Amplify loop: az open, smp closed
* ==============================================================================
* Rdcb stands in for the charge left on inn by the auto-zero. It must hold the
* operating point against the switch junction leakage at fast_hot (1T did not),
* and its corner with Cs + Cf (0.7 kHz) lies four decades below the crossover.
Iirefb 0 irefb 10u
Vvrefb vrefb_s 0 {vref}
Rvrefb vrefb_s vrefb 10k
XCRb   vrefb 0 cap_cmim w=36.51u l=36.51u
Xbiasb vdd 0 irefb high vbnb vbncb vbpb vbpcb bias
Xcolb  vdd vrst 0 low high low low high low colb pd0b pd1b column
Xsrcb  0 vrst vdd colb vbnb vbncb high colsrc
XSSNb  colb high czb 0   sg13_hv_nmos w=2u  l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XSSPb  colb low  czb vdd sg13_hv_pmos w=4u  l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XCSb   czb  nb   cap_cmim w=28.87u l=28.87u
XCFb   nb   outb cap_cmim w=25.82u l=25.82u
XAZPb  outb high nb  vdd sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XAZNb  outb low  nb  0   sg13_hv_nmos w=5u  l=0.6u ng=1 as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
Rdcb   outb nb   100meg
Xampb  vdd 0 vrefb innb outb vbnb vbncb vbpb vbpcb high ota
Xloadb outb 0 cap_cmim w=25.82u l=25.82u
Vprobeb innb nb    dc 0 ac 1
Iprobeb 0    innb  dc 0 ac 0

.save v(na) v(inna) v(nb) v(innb) v(outa) v(outb) i(vprobea) i(vprobeb)

.control
* operating point: each loop holds out at vref + Vos (Rdcb adds its leakage)
op
let out_az_v = v(outa)
let out_amp_v = v(outb)
echo "out_az_v = $&out_az_v"
echo "out_amp_v = $&out_amp_v"

* voltage injection
ac dec 40 100 2g
let tva = -v(na)/v(inna)
let tvb = -v(nb)/v(innb)

* current injection
alter @vprobea[acmag] = 0
alter @vprobeb[acmag] = 0
alter @iprobea[acmag] = 1
alter @iprobeb[acmag] = 1
ac dec 40 100 2g
let returna = -i(vprobea)
let returnb = -i(vprobeb)
let tia = -returna/(1 + returna)
let tib = -returnb/(1 + returnb)

* combined loop gain
let ta = (ac1.tva*tia - 1)/(ac1.tva + tia + 2)
let tb = (ac1.tvb*tib - 1)/(ac1.tvb + tib + 2)
let gaina = db(ta)
let gainb = db(tb)
let phasea = 180/pi*cph(ta)
let phaseb = 180/pi*cph(tb)

let gain_db = -1
let fca = -1
let fcb = -1
meas ac gain_db find gaina at=1e3
meas ac fca when gaina=0
meas ac fcb when gainb=0
if (gain_db < 0) | (fca < 0) | (fcb < 0)
  echo "stability: loop gain never crosses 0 dB or misses 1 kHz"
  quit 1
end
let pha = 999
let phb = 999
meas ac pha find phasea at=fca
meas ac phb find phaseb at=fcb
if (pha > 360) | (phb > 360)
  echo "stability: no phase at the crossover"
  quit 1
end
let pm_az_deg = 180 + pha
let pm_amp_deg = 180 + phb
let pm_deg = pm_amp_deg
if pm_az_deg < pm_amp_deg
  let pm_deg = pm_az_deg
end
let ugb_az_mhz = fca/1e6
let ugb_amp_mhz = fcb/1e6
echo "pm_deg = $&pm_deg"
echo "pm_az_deg = $&pm_az_deg"
echo "pm_amp_deg = $&pm_amp_deg"
echo "ugb_az_mhz = $&ugb_az_mhz"
echo "ugb_amp_mhz = $&ugb_amp_mhz"
echo "gain_db = $&gain_db"
.endc
.end
