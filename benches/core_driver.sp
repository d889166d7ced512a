Miyal core: shdrv_out G-line rise into a lumped column load, extracted
* ==============================================================================
* core_driver.sp: G1 and G2 10-90 % rise of shdrv_out alone
* ==============================================================================
* Load of each line, lumped at the far row: the TopMetal2 line (16 segments of
* 0.66 ohm, 10.6 ohm) to 1.4 pF on G1 and 1.2 pF on G2, the estimates that
* sized the final PMOS (pixel gates, wire and G1-G2 coupling). y1 and y2 fall
* from vdrv to 0 in 100 ps, as from the first stages; vdrv is held stiff here
* (the decap block holds it in the channel). The rise is timed at the far end.

.param rline = 10.6
.param cg1   = 1.4p
.param cg2   = 1.2p

VVDRV vdrv 0 {vdd}
VY1   y1   0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
VY2   y2   0 pwl(0 {vdd} 3n {vdd} 3.1n 0)

XDUT vdrv 0 y1 y2 g1 g2 shdrv_out

RL1 g1  g1f {rline}
CL1 g1f 0   {cg1}
RL2 g2  g2f {rline}
CL2 g2f 0   {cg2}

.csparam vdrv_v = {vdd}

.save v(g1f) v(g2f) v(y1) v(y2)

.control
set num_threads=1
tran 1p 5n
let lo = 0.1 * vdrv_v
let hi = 0.9 * vdrv_v
meas tran g1r trig v(g1f) val=$&lo rise=1 targ v(g1f) val=$&hi rise=1
meas tran g2r trig v(g2f) val=$&lo rise=1 targ v(g2f) val=$&hi rise=1
let g1_rise_ps = 1e12 * g1r
let g2_rise_ps = 1e12 * g2r
let rise_max_ps = g1_rise_ps
if g2_rise_ps > g1_rise_ps
  let rise_max_ps = g2_rise_ps
end
echo "g1_rise_ps = $&g1_rise_ps"
echo "g2_rise_ps = $&g2_rise_ps"
echo "rise_max_ps = $&rise_max_ps"
.endc
.end
