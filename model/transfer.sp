* ==============================================================================
* transfer.sp: CDS transfer of pixel 1 for the model fit (deck body)
* ==============================================================================
* A short version of benches/cds.sp. model/bench.py writes the deck around
* this body: the corner's header and the cells (pixel2 as extracted, bias,
* colsrc, cds and ota) come first, then .param qvolt (the charge on pd that
* moves the shared pd and storage node by 1 V, from caps.sp) and .csparam
* nlev (stored levels, evenly over 0 to 0.9 V of drop).
*
* Each level is set by a photodiode current with M1 off and M2 on, stored by
* the close, and read at pixel 1's own hold time, after pixel 0's read, with
* the sequencer's phase lengths at 50 MHz. The column is lumped: the 126 idle
* rows' followers and row selects as kit devices at m=126 (as load8 draws
* them), the Metal2 line as its 16 segments' capacitance. The storage reset
* is driven through 50 ohm with 200 ps edges, as in benches/cds.sp, so MR's
* pedestal is that bench's, not the whole channel's slowed release.

.param vref   = 2.0
.param level  = 0
.param tedge  = 200p
.param tclk   = 20n

* ---- exposure ----
.param topen  = 200n
.param texp   = 20n
.param tclose = {topen + 100n}
.param tdrain = {tclose + 10n}

* ---- read-out sequence, 50 MHz: BIAS 10, then per pixel AZ 10, SIG 1, RST 3, RSTSMP 12, HOLD 1
.param tstart = {tclose + 1u}
.param tp0    = {tstart + 10*tclk}
.param tp1    = {tp0 + 27*tclk}
.param tstop  = {tp1 + 28*tclk}

* ---- supplies and references ----
Vvdd   vdd    0 {vdd}
Vvgen  vgen   0 {vdd}
Xgen   vdd vgen 0 iref iref_gen
Vvrst  vrst   0 {vdd-0.25}
Vvref  vref_s 0 {vref}
Rvref  vref_s vref 10k

* ---- shutter lines at the pixel ----
Vg1    g1_s 0 pwl(0 0 {topen} 0 {topen+tedge} {vdd} {tdrain} {vdd} {tdrain+tedge} 0)
Rg1    g1_s g1 50
Vg2    g2_s 0 pwl(0 {vdd} {topen} {vdd} {topen+tedge} 0 {tclose} 0 {tclose+tedge} {vdd})
Rg2    g2_s g2 50

* ---- light on pixel 1 (level volts of shared drop), pixel 0 dark ----
Ipd1   pd1 0 pwl(0 0 {topen+5n} 0 {topen+5n+tedge} {level*qvolt/texp}
+ {topen+5n+texp} {level*qvolt/texp} {topen+5n+texp+tedge} 0)

* ---- read-out controls, swinging 0 to vdd as the kit LevelUp drives them ----
* Both rows stay selected while idle; pixel 0 stays selected through BIAS.
Ven    en_s 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd})
Ren    en_s en 50
Vaz    az_s 0 pwl(0 0
+ {tp0} 0 {tp0+tedge} {vdd} {tp0+10*tclk} {vdd} {tp0+10*tclk+tedge} 0
+ {tp1} 0 {tp1+tedge} {vdd} {tp1+10*tclk} {vdd} {tp1+10*tclk+tedge} 0)
Raz    az_s az 50
Vsmp   smp_s 0 pwl(0 0
+ {tp0} 0 {tp0+tedge} {vdd} {tp0+26*tclk} {vdd} {tp0+26*tclk+tedge} 0
+ {tp1} 0 {tp1+tedge} {vdd} {tp1+26*tclk} {vdd} {tp1+26*tclk+tedge} 0)
Rsmp   smp_s smp 50
Vprst0 prst0_s 0 pwl(0 0 100n 0 {100n+tedge} {vdd}
+ {tp0+11*tclk} {vdd} {tp0+11*tclk+tedge} 0 {tp0+14*tclk} 0 {tp0+14*tclk+tedge} {vdd})
Rprst0 prst0_s prst0_n 50
Vprst1 prst1_s 0 pwl(0 0 100n 0 {100n+tedge} {vdd}
+ {tp1+11*tclk} {vdd} {tp1+11*tclk+tedge} 0 {tp1+14*tclk} 0 {tp1+14*tclk+tedge} {vdd})
Rprst1 prst1_s prst1_n 50
Vrsel0 rsel0_s 0 pwl(0 0 {tp1} 0 {tp1+tedge} {vdd})
Rrsel0 rsel0_s rsel0_n 50
Vrsel1 rsel1_s 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd}
+ {tp1} {vdd} {tp1+tedge} 0 {tp1+27*tclk} 0 {tp1+27*tclk+tedge} {vdd})
Rrsel1 rsel1_s rsel1_n 50

* ---- live pixel pair and the lumped column ----
Xpix   vdd vrst 0 g1 g2 prst0_n prst1_n rsel0_n rsel1_n col pd0 pd1 pixel2
XIMS   ifloat vrst col 0   sg13_hv_nmos w=4.2u l=0.6u ng=1 m=126    $ idle followers, gate at the reset level
+ as=1.43p ad=1.43p ps=9.08u pd=9.08u
XIMRS  ifloat vdd  vdd vdd sg13_hv_pmos w=2.0u l=0.5u ng=1 m=126    $ idle row selects, off
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCCOL  col 0  cparasitic c=192f                                     $ Metal2 line, 16 x 12 fF
XKCOL  g2  col cparasitic c=32f                                     $ G2 over col, 16 x 2 fF

* ---- read-out path ----
Xbias  vdd 0 iref en vbn vbnc vbp vbpc bias
Xsrc   0 vrst vdd col vbn vbnc en colsrc
Xcds   vdd 0 col vref out az smp en vbn vbnc vbp vbpc cds
Xload  out 0 cap_cmim w=25.82u l=25.82u                             $ next stage, 1 pF

* ---- times for model/bench.py ----
.csparam t_before = {topen - 10n}
.csparam t_after  = {tclose + 20n}
.csparam t_quiet  = {tstart - 5n}
.csparam t_close  = {tclose}
.csparam t_sig    = {tp1 + 10*tclk + tedge/2}
.csparam t_rst    = {tp1 + 26*tclk}
.csparam t_stop   = {tstop}

.save v(xpix.sn1) v(out) v(col)

.control
set num_threads=1
echo "t_before $&t_before" >  transfer_times.txt
echo "t_after $&t_after"   >> transfer_times.txt
echo "t_quiet $&t_quiet"   >> transfer_times.txt
echo "t_close $&t_close"   >> transfer_times.txt
echo "t_sig $&t_sig"       >> transfer_times.txt
echo "t_rst $&t_rst"       >> transfer_times.txt
let k = 0
while k < nlev
  let lv = 0.9*k/(nlev - 1)
  alterparam level = $&lv
  reset
  tran 0.5n $&t_stop
  wrdata transfer_level_$&k v(xpix.sn1) v(col) v(out)
  destroy all
  setplot const
  let k = k + 1
end
.endc
