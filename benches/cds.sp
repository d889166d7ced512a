* ==============================================================================
* cds.sp: CDS transfer of pixel 1 over eleven stored levels
* ==============================================================================
* Each level is set by a photodiode current with M1 off and M2 on, stored by
* the close, and read at pixel 1's own hold time, after pixel 0's read.
* meas.inl turns the written records into inl_pct and the hold figures.

.param vref   = 2.0
.param level  = 0
.param istep  = 0.825u
.param tedge  = 200p
.param tclk   = 20n

* ---- exposure ----
.param topen  = 200n
.param texp   = 20n
.param tclose = {topen + 100n}
.param tdrain = {tclose + 10n}

* ---- read-out sequence, 50 MHz ----
.param tstart = {tclose + 1u}
.param tp0    = {tstart + 10*tclk}
.param tp1    = {tp0 + 27*tclk}
.param tstop  = {tp1 + 28*tclk}

.include ip/column.spice
.include ip/decap.spice
.include benches/iref_gen.inc

* ---- supplies, each through 1 ohm and 1 nH ----
Vvdd   vdd_s  0 {vdd}
Rvdd   vdd_s  vdd_l 1
Lvdd   vdd_l  vdd   1n
Vvdrv  vdrv   0 {vdd}
Xdec   vdrv vdd vrst 0 decap

* ---- references ----
.param dvrst = 0.25
Vvgen  vgen   0 {vdd}
Xgen   vdd vgen 0 iref iref_gen
Vvrst  vrst_s 0 {vdd-dvrst}
Rvrst  vrst_s vrst_l 1
Lvrst  vrst_l vrst   1n
Vvref  vref_s 0 {vref}
Rvref  vref_s vref 10k

* ---- shutter lines ----
Vg1    g1_s 0 pwl(0 0 {topen} 0 {topen+tedge} {vdd} {tdrain} {vdd} {tdrain+tedge} 0)
Rg1    g1_s g1 50
Vg2    g2_s 0 pwl(0 {vdd} {topen} {vdd} {topen+tedge} 0 {tclose} 0 {tclose+tedge} {vdd})
Rg2    g2_s g2 50

* ---- light on pixel 1, pixel 0 dark ----
Ipd1   pd1 0 pwl(0 0 {topen+5n} 0 {topen+5n+tedge} {level*istep}
+ {topen+5n+texp} {level*istep} {topen+5n+texp+tedge} 0)

* ---- read-out controls: BIAS 10, then per pixel AZ 10, SIG 1, RST 3, RSTSMP 12, HOLD 1
* Controls swing 0 to vdd, as the kit LevelUp drives them.
* Both rows stay selected while idle, so each follower's drain is at VDD when
* the storage closes, as it is again when that pixel is read. A follower
* deselected with its drain floating down to col, and selected again for the
* read, lifts its gate by up to 25 mV near dark (1.6% INL). Pixel 0 stays
* selected through BIAS, so col never falls to the sink's floor.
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

* ---- channel read-out path ----
Xcol   vdd vrst 0 g1 g2 prst0_n prst1_n rsel0_n rsel1_n col pd0 pd1 column
Xbias  vdd 0 iref en vbn vbnc vbp vbpc bias
Xsrc   0 vrst vdd col vbn vbnc en colsrc
Xcds   vdd 0 col vref out az smp en vbn vbnc vbp vbpc cds
Xload  out 0 cap_cmim w=25.82u l=25.82u

* ---- colsrc compliance replica, always on ----
* Its col ramps slowly enough for the drain capacitance to draw under 0.1%.
* i(vcolr) is negative: the sink draws from the source.
Iirefr 0 irefr 10u
Xbiasr vdd 0 irefr vdd vbnr vbncr vbpr vbpcr bias
Xsrcr  0 vrst vdd colr vbnr vbncr vdd colsrc
Vcolr  colr 0 pwl(0 0 {tstop} 1.5)

* ---- times for meas.inl ----
.csparam t_before = {topen - 10n}
.csparam t_after  = {tclose + 20n}
.csparam t_quiet  = {tstart - 5n}
.csparam t_close  = {tclose}
.csparam t_sample = {tp1 + 10*tclk}
.csparam t_hold   = {tp1}
.csparam t_read   = {tp1 + 26*tclk}
.csparam t_stop   = {tstop}
.csparam istep_first = {istep}

.save v(xcol.xlive.sn1) v(out) v(col) v(colr) i(vcolr)

.control
echo "t_before $&t_before" >  cds_times.txt
echo "t_after $&t_after"   >> cds_times.txt
echo "t_quiet $&t_quiet"   >> cds_times.txt
echo "t_close $&t_close"   >> cds_times.txt
echo "t_sample $&t_sample" >> cds_times.txt
echo "t_hold $&t_hold"     >> cds_times.txt
echo "t_read $&t_read"     >> cds_times.txt

* scale the light so that levels 0 to 10 span 0.9 V of storage at this corner
alterparam level = 0
reset
tran 0.5n $&t_after
let dark = -1
meas tran dark find v(xcol.xlive.sn1) at=$&t_after
set dark_v = "$&dark"
alterparam level = 10
reset
tran 0.5n $&t_after
let bright = -1
meas tran bright find v(xcol.xlive.sn1) at=$&t_after
set bright_v = "$&bright"
if ($dark_v < 0) | ($bright_v < 0) | ($dark_v - $bright_v < 0.1)
  echo "cds: the calibration runs failed"
  quit 1
end
let step = istep_first*0.9/($dark_v - $bright_v)
alterparam istep = $&step

foreach lev 0 1 2 3 4 5 6 7 8 9 10
  alterparam level = $lev
  reset
  tran 0.5n $&t_stop
  wrdata cds_level_$lev v(xcol.xlive.sn1) v(out) v(col)
  wrdata cds_colsrc v(colr) i(vcolr)
end
.endc
.end
