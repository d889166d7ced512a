Miyal core: pixel2 held-open storage swing of both pixels, extracted
* ==============================================================================
* core_pixel.sp: held-open swing of pixel2 alone
* ==============================================================================
* Both pixels are reset to vrst, M1 is turned off (g1 high) and M2 held on
* (g2 low), then 182 fC in 20 ps lands on pd0 at 3 ns and on pd1 at 5 ns. The
* drop of each storage node shows that its photodiode, M2 and C1 are joined.
* The rows are deselected and col is held through 100 kohm.

.param dvrst = 0.25             $ reset line below vdd
.param qlight = 182f            $ a 0.9 V held-open drop in the channel at tt
.param ipk = {qlight/20p}

* ---- supplies and lines ------------------------------------------------------
VVDD   vdd    0 {vdd}
VVRST  vrst   0 {vdd-dvrst}
VG1    g1_s   0 pwl(0 0 2n 0 2.2n {vdd})
RG1    g1_s   g1 50
VG2    g2_s   0 0
RG2    g2_s   g2 50
VPRST  prst_s 0 pwl(0 0 1n 0 1.2n {vdd})
RPRST0 prst_s prst0_n 50
RPRST1 prst_s prst1_n 50
VRSEL  rsel_n 0 {vdd}
VCOL   col_s  0 1.5
RCOL   col_s  col 100k

XDUT vdd vrst 0 g1 g2 prst0_n prst1_n rsel_n rsel_n col pd0 pd1 pixel2

* ---- light -------------------------------------------------------------------
.include benches/light.inc
XLIGHT0 pd0 light t0=3n ipk={ipk} ted=2p tpw=20p
XLIGHT1 pd1 light t0=5n ipk={ipk} ted=2p tpw=20p

.save v(xdut.sn0) v(xdut.sn1) v(pd0) v(pd1)

.control
set num_threads=1
tran 5p 8n
meas tran sn0_a find v(xdut.sn0) at=2.9n
meas tran sn0_b find v(xdut.sn0) at=7.9n
meas tran sn1_a find v(xdut.sn1) at=4.9n
meas tran sn1_b find v(xdut.sn1) at=7.9n
let swing0_mv = 1e3 * (sn0_a - sn0_b)
let swing1_mv = 1e3 * (sn1_a - sn1_b)
let swing_min_mv = swing0_mv
if swing1_mv < swing0_mv
  let swing_min_mv = swing1_mv
end
echo "swing0_mv = $&swing0_mv"
echo "swing1_mv = $&swing1_mv"
echo "swing_min_mv = $&swing_min_mv"
.endc
.end
