Miyal shutter leak: light 3 ns before the opening and after the closing
* ==============================================================================
* shutter_leak.sp: out-of-window charge against the peak in-window charge
* ==============================================================================
* Each run writes one line to shutter_points.txt (run kind, pulse time after the
* opening command, both storage nodes at the read time); meas/shutter.py leak
* turns them into before_pct and after_pct. The pulses land 3 ns before M1's
* turn-off and 3 ns after M2's turn-off, both taken from the dark run at the
* switch threshold. An optional last run puts ten times the full-scale charge
* before the opening. The read comes about 4 ns after the late pulse: that
* pulse drops pd even with M1 on, and until M1 restores pd it moves sn through
* M2's overlap (0.9 mV, 0.13 % at slow_hot, 0.7 ns after the pulse), which is
* not stored charge (design review Q4).

.include ip/column.spice
.include ip/decap.spice
.include benches/light.inc

* ---- frame -------------------------------------------------------------------
.param tedge  = 200p        $ command edges
.param vcmd   = 3.3         $ command high level at the pins
.param vidle  = 0           $ command idle level
.param dvrst  = 0.25        $ reset line below vdd
.param trst   = 1n          $ reset released: sn armed at the reset line
.param topen  = 4.5n        $ drn rises at the pins
.param tw     = 0.7n        $ command window, drn rise to shut rise
.param tdrain = {topen+tw+1.2n}
.param tread  = {topen+tw+8n}

* ---- light -------------------------------------------------------------------
* 182 fC in 20 ps: a 0.9 V drop of a held-open pixel at tt.
.param qlight = 182f
.param qon    = 0           $ light in full-scale units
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
VSHUT shut_s 0 pwl(0 {vidle} {topen+tw} {vidle} {topen+tw+tedge} {vcmd} {tdrain+1n} {vcmd} {tdrain+1n+tedge} {vidle})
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

.param   overrange = 0
.csparam overrange = {overrange}
.csparam topen={topen}
.csparam tw={tw}
.csparam tread={tread}
.csparam tstop={tread+50p}

.save v(xcol.xlive.sn0) v(xcol.xlive.sn1) v(pd0) v(pd1) v(xcol.g1_16) v(xcol.g2_16)
.save v(g1) v(g2) v(y1) v(y2) v(vdrv) v(vdd) v(drn) v(shut) v(vrst) v(vt_g) v(col)

.control
set num_threads=1
shell rm -f shutter_points.txt
let vgs_max = 0
let vgd_max = 0
let nwindow = 5
* The over-range run stalls ngspice at slow_hot (pd far below ground on the
* kit diode), so CI leaves it out; record it with --at overrange=1.
let with_overrange = overrange
let tp_list = vector(nwindow + 4)
let tp_before = 0
let tp_after  = 0
let pd_dark0  = 0
let pd_dark1  = 0
let pd_unsettled_mv = 0

* ---- runs --------------------------------------------------------------------
* kind 0 dark, 1 in-window points, 4 before, 5 after, 6 ten times full scale before
let run = 0
let nrun = nwindow + 3 + with_overrange
while run < nrun
  let kind = 1
  let qon = 1
  let tpnow = 400p + (run - 1)*100p
  if run = 0
    let kind = 0
    let qon = 0
    let tpnow = 0
  end
  if run = nwindow + 1
    let kind = 4
    let tpnow = tp_before
  end
  if run = nwindow + 2
    let kind = 5
    let tpnow = tp_after
  end
  if run = nwindow + 3
    let kind = 6
    let qon = 10
    let tpnow = tp_before
  end
  alterparam qon = $&qon
  alterparam tp = $&tpnow
  reset
* Steps of at most 10 ps; the pulses and the command corners are breakpoints.
  tran 2p $&tstop 0 10p
  meas tran sn0 find v(xcol.xlive.sn0) at=$&tread
  meas tran sn1 find v(xcol.xlive.sn1) at=$&tread
  meas tran pdr0 find v(pd0) at=$&tread
  meas tran pdr1 find v(pd1) at=$&tread
  echo "$&kind $&tpnow $&sn0 $&sn1" >> shutter_points.txt
* pd at the read against the dark run's
  if run = 0
    let const.pd_dark0 = pdr0
    let const.pd_dark1 = pdr1
  else
    let pdu = 1000*abs(pdr0 - const.pd_dark0)
    if 1000*abs(pdr1 - const.pd_dark1) > pdu
      let pdu = 1000*abs(pdr1 - const.pd_dark1)
    end
    if pdu > const.pd_unsettled_mv
      let const.pd_unsettled_mv = pdu
    end
  end
  if run = 0
    let t_arm = topen - 100p
    meas tran vlevel find v(vt_g) at=$&t_arm
    meas tran toff when v(xcol.g1_16)=$&vlevel rise=1
    meas tran tclose when v(xcol.g2_16)=$&vlevel rise=1
    let const.tp_before = toff - 3n - topen
    let const.tp_after = tclose + 3n - topen
  end
  let a = vecmax(abs(v(xcol.g2_16) - v(pd0)))
  let b = vecmax(abs(v(xcol.g1_16) - v(vdd)))
  if b > a
    let a = b
  end
  if a > const.vgs_max
    let const.vgs_max = a
  end
  let a = vecmax(abs(v(xcol.g2_16) - v(xcol.xlive.sn0)))
  let b = vecmax(abs(v(xcol.g1_16) - v(pd0)))
  if b > a
    let a = b
  end
  if a > const.vgd_max
    let const.vgd_max = a
  end
  destroy all
  let run = run + 1
end

* ---- figures -----------------------------------------------------------------
setplot const
let before_ns = tp_before*1e9
let after_ns = tp_after*1e9
let read_after_pulse_ns = (tread - topen - tp_after)*1e9
echo "pulse_before_ns = $&before_ns"
echo "pulse_after_ns = $&after_ns"
echo "read_after_pulse_ns = $&read_after_pulse_ns"
echo "pd_unsettled_mv = $&pd_unsettled_mv"
echo "vgs_max_v = $&vgs_max"
echo "vgd_max_v = $&vgd_max"
.endc

.end
