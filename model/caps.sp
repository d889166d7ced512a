* ==============================================================================
* caps.sp: storage and photodiode capacitances, switch resistances (deck body)
* ==============================================================================
* model/bench.py writes the deck around this body: the corner's header and
* the cells first, then .param vsn_rst (the storage level after a reset, a
* first guess from the typical run; a few tens of mV off moves these figures
* by well under 1 %).
*
* Small-signal runs of the extracted pixel pair with the lumped column, one a
* state. An AC current of 1 A into a node gives its impedance; the node's
* capacitance is -1/(w Im Z), a conductance 1/Re(1/Z). The storage node gets
* its DC level through 1 Gohm (noiseless, 6 kohm against 100 fF at 1 MHz).
*   exp:   bias off, rows selected, M1 on, M2 and MR off: the storage node
*          just after the window closes, where its signal sample is taken
*   read:  bias on, row 1 selected alone, M2 and MR off: the storage node
*          just after MR opens, where its reset sample is taken
*   share: bias off, M1 off, M2 on: storage node and photodiode together
*   drain: bias off, M1 on, M2 off: the photodiode on M1 (R1 and Cd)
* Results go to caps.txt as "name value" lines.

.param st_en   = 0
.param st_g1   = 0
.param st_g2   = {vdd}
.param st_rs0  = 0
.param st_rs1  = 0
.param ac_sn   = 1
.param ac_pd   = 0

Vvdd   vdd    0 {vdd}
Vvgen  vgen   0 {vdd}
Xgen   vdd vgen 0 iref iref_gen
Vvrst  vrst   0 {vdd-0.25}
Ven    en     0 {st_en}
Vg1    g1     0 {st_g1}
Vg2    g2     0 {st_g2}
Vprst  prst_n 0 {vdd}
Vrs0   rsel0_n 0 {st_rs0}
Vrs1   rsel1_n 0 {st_rs1}

Xpix   vdd vrst 0 g1 g2 prst_n prst_n rsel0_n rsel1_n col pd0 pd1 pixel2
XIMS   ifloat vrst col 0   sg13_hv_nmos w=4.2u l=0.6u ng=1 m=126    $ idle followers
+ as=1.43p ad=1.43p ps=9.08u pd=9.08u
XIMRS  ifloat vdd  vdd vdd sg13_hv_pmos w=2.0u l=0.5u ng=1 m=126    $ idle row selects, off
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCCOL  col 0  cparasitic c=192f
XKCOL  g2  col cparasitic c=32f
Xbias  vdd 0 iref en vbn vbnc vbp vbpc bias
Xsrc   0 vrst vdd col vbn vbnc en colsrc

* ---- storage level and the test currents ----
Vsnb   snb 0 {vsn_rst}
Rsnb   snb xpix.sn1 1g noisy=0
Vsn0b  sn0b 0 {vsn_rst}
Rsn0b  sn0b xpix.sn0 1g noisy=0
Iacsn  0 xpix.sn1 dc 0 ac {ac_sn}
Iacpd  0 pd1      dc 0 ac {ac_pd}

.control
set num_threads=1
shell rm -f caps.txt
let w1 = 2*pi*1e6
let w2 = 2*pi*10e6
let w3 = 2*pi*300e6

* exposure state: storage node at its signal sample
alterparam st_en = 0
alterparam st_g1 = 0
alterparam st_g2 = $&vdd_v
alterparam st_rs0 = 0
alterparam st_rs1 = 0
alterparam ac_sn = 1
alterparam ac_pd = 0
reset
ac lin 1 1e6 1e6
let c = -1/(w1*imag(v(xpix.sn1)))
echo "c_sn_exp $&c" >> caps.txt
destroy all

* read state: storage node at its reset sample
alterparam st_en = $&vdd_v
alterparam st_rs0 = $&vdd_v
reset
ac lin 1 1e6 1e6
let c = -1/(w1*imag(v(xpix.sn1)))
echo "c_sn_read $&c" >> caps.txt
destroy all

* share state: storage node and photodiode through M2
alterparam st_en = 0
alterparam st_rs0 = 0
alterparam st_g1 = $&vdd_v
alterparam st_g2 = 0
reset
ac lin 1 1e6 1e6
let c = -1/(w1*imag(v(xpix.sn1)))
echo "c_share $&c" >> caps.txt
destroy all
ac lin 1 300e6 300e6
let zr = real(v(xpix.sn1))
let zi = imag(v(xpix.sn1))
echo "z_share_re $&zr" >> caps.txt
echo "z_share_im $&zi" >> caps.txt
destroy all

* drain state: photodiode on M1
alterparam st_g1 = 0
alterparam st_g2 = $&vdd_v
alterparam ac_sn = 0
alterparam ac_pd = 1
reset
ac lin 1 10e6 10e6
let zr = real(v(pd1))
let zi = imag(v(pd1))
echo "z_pd_re $&zr" >> caps.txt
echo "z_pd_im $&zi" >> caps.txt
destroy all
.endc
