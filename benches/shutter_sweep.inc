* ==============================================================================
* shutter_sweep.inc: shutter response sweep over both live pixels
* ==============================================================================
* The including deck sets the command window tw, the coarse sweep grid
* (sweep_first, sweep_step), the wait from drn's fall to the read (tsettle)
* and dark_only: 1 stops after the dark run and its edge figures; 2 adds one
* light run at the centre of the switch window and prints how well the two
* pixels match there. Each run writes one line to shutter_points.txt (run
* kind, pulse time after the opening command, both storage nodes at the read
* time), the reference runs a second one; meas/shutter.py turns them into
* fwhm_ns, peak_pct and the closing kick. Every response is a difference
* from the dark run of the same commands, corner and read time. pixel2 and
* shdrv_out run here as extracted from their layout, inside the schematic
* column, and the FWHM and peak rows take their figures from that run.
*
* The store is read tsettle after drn's fall, once M1 has returned and pd has
* settled: light on a floating pd after the close moves sn through M2's
* overlap until M1 restores pd (design review Q4). The held-open reference is
* a long window, tref, with its pulse early in it; it closes through the same
* G2 edge as the sweep, drn falls the same 1.2 ns after shut and the read
* comes tsettle later, so M2's closing kick, which depends on the stored
* level, is in the reference as in every sweep point (Q5).

.include ip/column.spice
.include ip/decap.spice
.include benches/light.inc

* ---- frame -------------------------------------------------------------------
.param tedge  = 200p        $ command edges
.param vcmd   = 3.3         $ command high level at the pins
.param vidle  = 0           $ command idle level
.param dvrst  = 0.25        $ reset line below vdd
.param trst   = 1n          $ reset released: sn armed at the reset line
.param topen  = 2.5n        $ drn rises at the pins
.param tgap   = 1.2n        $ shut's rise to drn's fall at the pins
.param tref   = 3n          $ held-open reference window
.param tpref  = 1n          $ its pulse, after the opening command
.param twin   = {tw}        $ this run's window: tw, or tref for the reference
.param tdrain = {topen+twin+tgap}

* ---- light -------------------------------------------------------------------
* 182 fC in 20 ps: a 0.9 V drop of a held-open pixel at tt.
.param qlight = 182f
.param qon    = 0
.param tp     = 0
.param ipeak  = {qon*qlight/20p}

* ---- supplies ----------------------------------------------------------------
VVDD  vdd_s  0 {vdd}
RVDD  vdd_s  vdd_l 1
LVDD  vdd_l  vdd   1n
VVDRV vdrv_s 0 {vdd}
RVDRV vdrv_s vdrv_l 1
LVDRV vdrv_l vdrv  1n
VVRST vrst_s 0 {vdd-dvrst}
RVRST vrst_s vrst_l 1
LVRST vrst_l vrst  1n

* ---- commands ----------------------------------------------------------------
VDRN  drn_s  0 pwl(0 {vidle} {topen} {vidle} {topen+tedge} {vcmd} {tdrain} {vcmd} {tdrain+tedge} {vidle})
RDRN  drn_s  drn 50
VSHUT shut_s 0 pwl(0 {vidle} {topen+twin} {vidle} {topen+twin+tedge} {vcmd} {tdrain+1n} {vcmd} {tdrain+1n+tedge} {vidle})
RSHUT shut_s shut  50
VPRST prst_s 0 pwl(0 0 {trst} 0 {trst+tedge} {vdd})
RPRST prst_s prst_n 50
* rows stay selected while idle, with the column sink off
VRSEL rsel_s 0 0
RRSEL rsel_s rsel_n 50

* ---- driver, decoupling and column ------------------------------------------
XPRE  vdrv 0 drn shut y1 y2 shdrv_pre
XOUT  vdrv 0 y1 y2 g1 g2 shdrv_out
XDEC  vdrv vdd vrst 0 decap
XCOL  vdd vrst 0 g1 g2 prst_n prst_n rsel_n rsel_n col pd0 pd1 column

* ---- light pulses into both live photodiodes ---------------------------------
XLIGHT0 pd0 light t0={topen+tp} ipk={ipeak} ted=2p tpw=20p
XLIGHT1 pd1 light t0={topen+tp} ipk={ipeak} ted=2p tpw=20p

* ---- switch threshold reference ----------------------------------------------
* A copy of M1 at 100 nA x W/L, source on the reset line; its gate is the level
* at which the bench counts M1 off and M2 on.
IVT   vt_g 0 0.8u
XVT   vt_g vt_g vrst vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=4.6u pd=4.6u

.csparam dark_only={dark_only}
.csparam topen={topen}
.csparam tw={tw}
.csparam tref={tref}
.csparam tpref={tpref}
.csparam tgap={tgap}
.csparam tsettle={tsettle}

.save v(xcol.xlive.sn0) v(xcol.xlive.sn1) v(pd0) v(pd1) v(xcol.g1_16) v(xcol.g2_16)
.save v(g1) v(g2) v(y1) v(y2) v(vdrv) v(vdd) v(drn) v(shut) v(vrst) v(vt_g) v(col)

.control
set num_threads=1
shell rm -f shutter_points.txt
let vgs_max         = 0
let vgd_max         = 0
let dark0           = 0
let dark1           = 0
let d1_reverse_v    = 0
let g1_rise_ps      = 0
let g2_rise_ps      = 0
let g_delay_diff_ps = 0
let m2_lag_ps       = 0
let g2_low_v        = 0
let g2_edges        = 0
let g2_delay        = 0
let m2_opens        = 0
let vdrv_droop_pct  = 0
let vdd_droop_pct   = 0
let vdd_over_pct    = 0
let dark_below_well_mv = 0
let pd_low_v        = 0
let pd_unsettled_mv = 0
let read_after_m1_ns = 0
let pd_dark         = vector(4)
let pair_match_pct  = 0
let pair_signal_mv  = 0
let ncoarse = 17
let nfine   = 4
let tstep   = sweep_step
let tfirst  = sweep_first
let tp_all  = vector(ncoarse + 2*nfine)
let resp    = vector(ncoarse)
let const.n = 0

* ---- runs --------------------------------------------------------------------
* kind 0 dark, 3 held-open reference dark, 2 held-open reference with light,
* 1 sweep point. The reference runs also write kinds 7 (dark) and 8 (light):
* their stores as shut starts to rise at the pins, M2 still on, from which
* meas/shutter.py takes the closing kick. The coarse points are spaced tstep
* from tfirst; nfine points then split each coarse interval that holds a half
* level of the mean response.
let run = 0
let nrun = 3 + ncoarse + 2*nfine
if dark_only = 1
  let nrun = 1
end
if dark_only = 2
  let nrun = 2
end
let pair_tp = 0
while run < nrun
  let kind = 1
  let tpnow = 1n
  if run = 0
    let kind = 0
  end
  if run = 1 & dark_only = 0
    let kind = 3
  end
  if run = 2 & dark_only = 0
    let kind = 2
  end
  if run >= 3 & run < 3 + ncoarse
    let tpnow = tfirst + (run - 3)*tstep
  end
  if dark_only = 2 & run = 1
    let kind = 1
    let tpnow = pair_tp
  end
  if run = 3 + ncoarse
    let peak = vecmax(resp)
    let half = peak/2
    let krise = -1
    let kfall = -1
    let i = 0
    while i < ncoarse - 1
      if resp[i] < half & resp[i+1] >= half & krise < 0
        let krise = i
      end
      if resp[i] >= half & resp[i+1] < half
        let kfall = i
      end
      let i = i + 1
    end
* A window too short for M2 to open leaves no half level crossing. The fine
* points then go either side of the largest point, so that the run still ends
* and the measurement reports what was collected.
    if krise < 0 | kfall < 0
      echo "shutter: no half level crossing in the coarse sweep"
      let kpeak = 0
      let i = 0
      while i < ncoarse
        if resp[i] >= peak
          let kpeak = i
        end
        let i = i + 1
      end
      let krise = kpeak - 1
      if krise < 0
        let krise = 0
      end
      let kfall = krise + 1
      if kfall > ncoarse - 2
        let kfall = ncoarse - 2
        let krise = kfall - 1
      end
    end
  end
  if run >= 3 + ncoarse
    let j = run - 3 - ncoarse
    let kbase = krise
    if j >= nfine
      let kbase = kfall
      let j = j - nfine
    end
    let tpnow = tfirst + kbase*tstep + (j + 1)*tstep/(nfine + 1)
  end
  let qon = 1
  let twnow = tw
  if kind = 0 | kind = 3
    let qon = 0
  end
  if kind = 2 | kind = 3
    let twnow = tref
    let tpnow = tpref
  end
  let tshut = topen + twnow
  let tread = tshut + tgap + tsettle
  let tstop = tread + 50p
  alterparam qon = $&qon
  alterparam twin = $&twnow
  alterparam tp = $&tpnow
  reset
* Steps of at most 10 ps; the pulse and the command corners are breakpoints.
  tran 2p $&tstop 0 10p
  meas tran sn0 find v(xcol.xlive.sn0) at=$&tread
  meas tran sn1 find v(xcol.xlive.sn1) at=$&tread
  meas tran pdr0 find v(pd0) at=$&tread
  meas tran pdr1 find v(pd1) at=$&tread
* pd at the read against its no-pulse run: 0, 1 the sweep's, 2, 3 the reference's
  let jd = 0
  if kind = 2 | kind = 3
    let jd = 2
  end
  if qon = 0
    let const.pd_dark[jd] = pdr0
    let const.pd_dark[jd + 1] = pdr1
  end
  if qon = 1
    let pdu = 1000*abs(pdr0 - const.pd_dark[jd])
    if 1000*abs(pdr1 - const.pd_dark[jd + 1]) > pdu
      let pdu = 1000*abs(pdr1 - const.pd_dark[jd + 1])
    end
    if pdu > const.pd_unsettled_mv
      let const.pd_unsettled_mv = pdu
    end
  end
  if kind = 2 | kind = 3
    meas tran sp0 find v(xcol.xlive.sn0) at=$&tshut
    meas tran sp1 find v(xcol.xlive.sn1) at=$&tshut
    let kpre = 7
    if kind = 2
      let kpre = 8
    end
    echo "$&kpre $&tpnow $&sp0 $&sp1" >> shutter_points.txt
  end
  if run = 0
    let const.dark0 = sn0
    let const.dark1 = sn1
    meas tran well find v(vdd) at=$&tread
    let top = sn0
    if sn1 > top
      let top = sn1
    end
    let const.dark_below_well_mv = 1000*(well - top)
  end
  if kind = 2
    let const.pd_low_v = vecmin(v(pd0))
    if vecmin(v(pd1)) < const.pd_low_v
      let const.pd_low_v = vecmin(v(pd1))
    end
  end
  if run >= 3 & run < 3 + ncoarse
    let const.resp[run - 3] = (const.dark0 - sn0 + const.dark1 - sn1)/2
  end
  if dark_only = 2 & run = 1
    let r0 = const.dark0 - sn0
    let r1 = const.dark1 - sn1
    let const.pair_match_pct = 200*abs(r0 - r1)/(r0 + r1)
    let const.pair_signal_mv = 500*(r0 + r1)
  end
  echo "$&kind $&tpnow $&sn0 $&sn1" >> shutter_points.txt

* oxide stress over every run
  let a = vecmax(abs(v(xcol.g1_16) - v(vdd)))
  let b = vecmax(abs(v(xcol.g2_16) - v(pd0)))
  let c = vecmax(abs(v(y1) - v(vdrv)))
  let d = vecmax(abs(v(y2)))
  let vgs = a
  if b > vgs
    let vgs = b
  end
  if c > vgs
    let vgs = c
  end
  if d > vgs
    let vgs = d
  end
  let a = vecmax(abs(v(xcol.g1_16) - v(pd0)))
  let b = vecmax(abs(v(xcol.g2_16) - v(xcol.xlive.sn0)))
  let c = vecmax(abs(v(y1) - v(g1)))
  let d = vecmax(abs(v(y2) - v(g2)))
  let vgd = a
  if b > vgd
    let vgd = b
  end
  if c > vgd
    let vgd = c
  end
  if d > vgd
    let vgd = d
  end
  if vgs > const.vgs_max
    let const.vgs_max = vgs
  end
  if vgd > const.vgd_max
    let const.vgd_max = vgd
  end

* edges, delays and droop from the dark run
  if run = 0
    let t_arm = topen - 100p
    meas tran vpd find v(pd0) at=$&t_arm
    meas tran vlevel find v(vt_g) at=$&t_arm
    let t_pre = topen - 50p
    let t_end = topen + tw + 600p
    meas tran vdrv0 find v(vdrv) at=$&t_pre
    meas tran vdrvmin min v(vdrv) from=$&topen to=$&t_end
    meas tran vdd0 find v(vdd) at=$&t_pre
    meas tran vddmin min v(vdd) from=$&topen to=$&t_end
    meas tran vddmax max v(vdd) from=$&topen to=$&t_end
    let lo  = 0.1*vdrv0
    let hi  = 0.9*vdrv0
    let mid = 0.5*vdrv0
    meas tran g1r trig v(xcol.g1_16) val=$&lo rise=1 targ v(xcol.g1_16) val=$&hi rise=1
    meas tran d1 trig v(drn) val=$&mid rise=1 targ v(xcol.g1_16) val=$&mid rise=1
    meas tran toff when v(xcol.g1_16)=$&vlevel rise=1
    meas tran tm1on when v(xcol.g1_16)=$&vlevel fall=1
    let const.read_after_m1_ns = 1e9*(tread - tm1on)
    if dark_only = 2
      meas tran tcl when v(xcol.g2_16)=$&vlevel rise=1
      let const.pair_tp = (toff + tcl)/2 - topen
    end
    let const.d1_reverse_v    = vpd
    let const.g1_rise_ps      = g1r*1e12
    let const.vdrv_droop_pct  = 100*(vdrv0 - vdrvmin)/vdrv0
    let const.vdd_droop_pct   = 100*(vdd0 - vddmin)/vdd0
    let const.vdd_over_pct    = 100*(vddmax - vdd0)/vdd0

* G2 measures only where G2 reached their levels: in a short window it may
* never fall through M2's threshold, and a failed measure would void the run.
    let g2low = vecmin(v(xcol.g2_16))
    let const.g2_low_v = g2low
    if g2low < lo
      meas tran g2r trig v(xcol.g2_16) val=$&lo rise=1 targ v(xcol.g2_16) val=$&hi rise=1
      let const.g2_rise_ps = g2r*1e12
      let const.g2_edges = 1
    end
    if g2low < mid
      meas tran d2 trig v(shut) val=$&mid rise=1 targ v(xcol.g2_16) val=$&mid rise=1
      let const.g_delay_diff_ps = (d2 - d1)*1e12
      let const.g2_delay = 1
    end
    if g2low < vlevel
      meas tran ton when v(xcol.g2_16)=$&vlevel fall=1
      let const.m2_lag_ps = (ton - toff)*1e12
      let const.m2_opens = 1
    end
  end
  destroy all
  let run = run + 1
end

* ---- figures -----------------------------------------------------------------
setplot const
echo "d1_reverse_v = $&d1_reverse_v"
echo "g1_rise_ps = $&g1_rise_ps"
echo "g2_low_v = $&g2_low_v"
echo "m2_opens = $&m2_opens"
if g2_edges = 1
  echo "g2_rise_ps = $&g2_rise_ps"
else
  echo "shutter: G2 never fell below 10%, so g2_rise_ps is not measured"
end
if g2_delay = 1
  echo "g_delay_diff_ps = $&g_delay_diff_ps"
else
  echo "shutter: G2 never fell below half, so g_delay_diff_ps is not measured"
end
if m2_opens = 1
  echo "m2_lag_ps = $&m2_lag_ps"
else
  echo "shutter: G2 never crossed M2's threshold, so M2 stayed off and m2_lag_ps is not measured"
end
echo "vdrv_droop_pct = $&vdrv_droop_pct"
echo "vdd_droop_pct = $&vdd_droop_pct"
echo "vdd_over_pct = $&vdd_over_pct"
echo "dark_below_well_mv = $&dark_below_well_mv"
echo "read_after_m1_ns = $&read_after_m1_ns"
if dark_only = 0
  echo "pd_low_v = $&pd_low_v"
end
if dark_only <> 1
  echo "pd_unsettled_mv = $&pd_unsettled_mv"
end
if dark_only = 2
  echo "pair_signal_mv = $&pair_signal_mv"
  echo "pair_match_pct = $&pair_match_pct"
end
echo "vgs_max_v = $&vgs_max"
echo "vgd_max_v = $&vgd_max"
.endc

.end
