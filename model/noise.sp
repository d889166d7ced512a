* ==============================================================================
* noise.sp: read-path noise for the model's dynamic range (deck body)
* ==============================================================================
* An estimate from .noise: ngspice has no periodic noise analysis, so each
* phase of the CDS is taken as a fixed circuit at its operating point, and
* model/bench.py integrates the spectra from 0.5 MHz up (the CDS rejects what
* lies below, about one over the 300 ns between its samples) and refers them
* to the storage node by the phase's mid-band gain at 1 MHz.
*
* model/bench.py writes the deck around this body: the corner's header and
* the cells, then .param vsn_rst (storage level after a reset), vsn_fs (that
* level less the 0.9 V full scale) and kq (Cf/Cs of the netlist).
*
* The storage node of pixel 1 is driven by Vsn, the input of every analysis,
* so MR, M2, MK and C1 make no noise here: the storage node's two samples are
* counted as kT/C from caps.sp. The chip's reference generator is the
* benches' model of it (benches/iref_gen.inc, its mirror's noise reaches every
* bias line), and the 10 kohm in series with vref makes its thermal noise,
* which the 2 pF inside cds filters; the DC paths of the deck are noiseless.
*   amp: the reset sample, az open, smp closed, Cf in feedback, out on 1 pF;
*        the output is out
*   az:  the signal sample, az and smp closed; what az's opening holds is the
*        charge on the summing node, here the voltage
*        v(inn) - v(cs) + (Cf/Cs) (v(inn) - v(out)), which the output later
*        carries times Cs/Cf; run with the storage at dark and at full scale
* The fully-on switches (smp's, az's in its phase, the row select) stay in:
* model/bench.py checks that no device's noise density is negative and that
* the devices add up to ngspice's total. A kit poly resistor (rppd) on its own
* nodes checks that poly resistors make noise in these models.

.param vref   = 2.0
.param st_az  = 0
.param st_vsn = {vsn_rst}

Vvdd   vdd    0 {vdd}
Vvgen  vgen   0 {vdd}
Xgen   vdd vgen 0 iref iref_gen
Vvrst  vrst   0 {vdd-0.25}
Vvref  vref_s 0 {vref}
Rvref  vref_s vref 10k
Ven    en     0 {vdd}
Vaz    az     0 {st_az}
Vsmp   smp    0 {vdd}
Vg1    g1     0 0
Vg2    g2     0 {vdd}
Vprst  prst_n 0 {vdd}
Vrs0   rsel0_n 0 {vdd}
Vrs1   rsel1_n 0 0

* ---- pixel 1 read, pixel 0 deselected at its reset level ----
Xpix   vdd vrst 0 g1 g2 prst_n prst_n rsel0_n rsel1_n col pd0 pd1 pixel2
Vsn    xpix.sn1 0 dc {st_vsn} ac 1
Vsn0   xpix.sn0 0 dc {vsn_rst}
XIMS   ifloat vrst col 0   sg13_hv_nmos w=4.2u l=0.6u ng=1 m=126    $ idle followers
+ as=1.43p ad=1.43p ps=9.08u pd=9.08u
XIMRS  ifloat vdd  vdd vdd sg13_hv_pmos w=2.0u l=0.5u ng=1 m=126    $ idle row selects, off
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCCOL  col 0  cparasitic c=192f
XKCOL  g2  col cparasitic c=32f

* ---- read-out path ----
Xbias  vdd 0 iref en vbn vbnc vbp vbpc bias
Xsrc   0 vrst vdd col vbn vbnc en colsrc
Xcds   vdd 0 col vref out az smp en vbn vbnc vbp vbpc cds
Xload  out 0 cap_cmim w=25.82u l=25.82u
* DC path for the summing node with az open: 100 Mohm, noiseless, whose
* corner with Cf lies at 1.6 kHz
Rdc    out xcds.inn 100meg noisy=0
* the charge az's opening holds, as a voltage
Bq     q 0 v = v(xcds.inn) - v(xcds.cs) + kq*(v(xcds.inn) - v(out))

* ---- poly resistor check ----
Vpin   pin 0 dc 1 ac 1
Xrp    pin pa 0 rppd w=0.5u l=10u
Rpl    pa 0 1k noisy=0

.control
set num_threads=1
set filetype=ascii
shell rm -f noise_*.raw noise_gain.txt

* amplify phase at the reset level
alterparam st_az = 0
alterparam st_vsn = $&vsn_rst_v
reset
noise v(out) vsn dec 40 0.5e6 10e9 1
setplot noise1
write noise_amp.raw all
destroy all
ac lin 1 1e6 1e6
let g = mag(v(out))
echo "amp $&g" >> noise_gain.txt
destroy all

* auto-zero phase at dark and at full scale
alterparam st_az = $&vdd_v
reset
noise v(q) vsn dec 40 0.5e6 10e9 1
setplot noise1
write noise_az_dark.raw all
destroy all
ac lin 1 1e6 1e6
let g = mag(v(q))
echo "az_dark $&g" >> noise_gain.txt
destroy all
alterparam st_vsn = $&vsn_fs_v
reset
noise v(q) vsn dec 40 0.5e6 10e9 1
setplot noise1
write noise_az_fs.raw all
destroy all
ac lin 1 1e6 1e6
let g = mag(v(q))
echo "az_fs $&g" >> noise_gain.txt
destroy all

* poly resistor: its noise at pa, and its resistance from the operating point
noise v(pa) vpin lin 3 1e6 3e6 1
setplot noise1
write noise_poly.raw all
destroy all
op
let r = 1/abs(i(vpin)) - 1k
echo "poly_r $&r" >> noise_gain.txt
destroy all
.endc
