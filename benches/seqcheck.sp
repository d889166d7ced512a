* seqcheck.sp: one sequencer frame through eight LevelUps
* ==============================================================================
* seqcheck.sp: one sequencer frame through eight LevelUps
* ==============================================================================

.include benches/seq_cosim.inc

* Supplies
vvdd   vdd_src  0         {vdd}
rvdd   vdd_src  vdd_l     1
lvdd   vdd_l    vdd       1n
vvddd  vddd_src 0         {vddd}
rvddd  vddd_src vddd_l    1
lvddd  vddd_l   vddd      1n

* Logic inputs at 1.2 V. The clock comes from the source inside seq_cosim,
* which runs while clk_req is high. Starts during a frame are the logic
* bench's cases (tb/seq_tb.sv); this bench reads one frame.
* rst_n falls at 1 ns: d_cosim starts the RTL at the inputs' first levels,
* with no edge, and the reset is an edge-triggered assertion in the RTL.
vrst   rst_src   0        pwl(0 {vddd} 1n {vddd} 1.1n 0 50n 0 50.1n {vddd})
rrst   rst_src   rst_n    50
vstart start_src 0        pwl(0 0 150n 0 150.1n {vddd} 210n {vddd} 210.1n 0)
rstart start_src start    50
vhold  hold_src  0        0
rhold  hold_src  hold     50

* Sequencer
xseq   vddd 0 clk rst_n start hold bias_en az smp prst0_n prst1_n rsel0_n rsel1_n
+      valid busy clk_req seq_cosim bias_clks=10

* Level shifters
* Pin order: the kit's vdd pin is the 1.2 V side, iovdd the 3.3 V side.
xup0   vddd vdd 0 bias_en bias_en_hv sg13g2_LevelUp
xup1   vddd vdd 0 az      az_hv      sg13g2_LevelUp
xup2   vddd vdd 0 smp     smp_hv     sg13g2_LevelUp
xup3   vddd vdd 0 prst0_n prst0_n_hv sg13g2_LevelUp
xup4   vddd vdd 0 prst1_n prst1_n_hv sg13g2_LevelUp
xup5   vddd vdd 0 rsel0_n rsel0_n_hv sg13g2_LevelUp
xup6   vddd vdd 0 rsel1_n rsel1_n_hv sg13g2_LevelUp
xup7   vddd vdd 0 valid   valid_hv   sg13g2_LevelUp

* HV gate loads
* Three switch-sized HV inverters and 50 fF of wire, 280 fF a control at tt.
.subckt gate_load vdd vss in
xn     out      in        vss    vss      sg13_hv_nmos w=10u l=0.6u ng=2 m=3 as=2.7p ad=1.4p ps=16.4u pd=11.1u
xp     out      in        vdd    vdd      sg13_hv_pmos w=20u l=0.5u ng=2 m=3 as=5.4p ad=2.7p ps=31.1u pd=20.9u
xwire  in       vss       cparasitic c=50f
.ends gate_load
xload0 vdd 0 bias_en_hv gate_load
xload1 vdd 0 az_hv      gate_load
xload2 vdd 0 smp_hv     gate_load
xload3 vdd 0 prst0_n_hv gate_load
xload4 vdd 0 prst1_n_hv gate_load
xload5 vdd 0 rsel0_n_hv gate_load
xload6 vdd 0 rsel1_n_hv gate_load
xload7 vdd 0 valid_hv   gate_load

.option method=gear reltol=1e-4
.csparam supply_hv={vdd}
.csparam supply_lv={vddd}
.save v(clk) v(clk_req) v(az) v(busy) v(bias_en_hv) v(az_hv) v(smp_hv) v(prst0_n_hv) v(prst1_n_hv)
+     v(rsel0_n_hv) v(rsel1_n_hv) v(valid_hv)

.control
tran 20p 1.7u

let half_hv = supply_hv/2
let half_lv = supply_lv/2
let period  = 20n

* Edges at the 3.3 V pins
* Rising edges are taken after reset, because the pins sit low until the
* first clock edge applies it.
let arm_fall = -1
let arm_rise = -1
let en_rise = -1
let en_fall = -1
let az0_rise = -1
let az0_fall = -1
let az1_rise = -1
let az1_fall = -1
let rst0_fall = -1
let rst0_rise = -1
let rst1_fall = -1
let rst1_rise = -1
let smp0_fall = -1
let smp1_fall = -1
let valid0_rise = -1
let valid0_fall = -1
let valid1_rise = -1
let valid1_fall = -1
let sel0_fall = -1
let sel0_rise = -1
let sel1_fall = -1
let sel1_rise = -1
let busy_rise = -1
let busy_fall = -1
let az_lv_rise = -1
let az_lv_fall = -1
let idle_busy = -1
let idle_enable = -1
let idle_clk_req = -1
let idle_clk = -1

* The arming after reset: reset holds prst0_n low; it rises five clocks after
* the first clock edge that follows the release (two synchroniser clocks and
* the three of ARM).
meas tran arm_fall    when v(clk)=$&half_lv rise=1 td=50n
meas tran arm_rise    when v(prst0_n_hv)=$&half_hv rise=1 td=40n
meas tran en_rise     when v(bias_en_hv)=$&half_hv rise=1
meas tran en_fall     when v(bias_en_hv)=$&half_hv fall=1
meas tran az0_rise    when v(az_hv)=$&half_hv      rise=1
meas tran az0_fall    when v(az_hv)=$&half_hv      fall=1
meas tran az1_rise    when v(az_hv)=$&half_hv      rise=2
meas tran az1_fall    when v(az_hv)=$&half_hv      fall=2
meas tran rst0_fall   when v(prst0_n_hv)=$&half_hv fall=2
meas tran rst0_rise   when v(prst0_n_hv)=$&half_hv rise=2 td=40n
meas tran rst1_fall   when v(prst1_n_hv)=$&half_hv fall=2
meas tran rst1_rise   when v(prst1_n_hv)=$&half_hv rise=2 td=40n
meas tran smp0_fall   when v(smp_hv)=$&half_hv     fall=1
meas tran smp1_fall   when v(smp_hv)=$&half_hv     fall=2
meas tran valid0_rise when v(valid_hv)=$&half_hv   rise=1
meas tran valid0_fall when v(valid_hv)=$&half_hv   fall=1
meas tran valid1_rise when v(valid_hv)=$&half_hv   rise=2
meas tran valid1_fall when v(valid_hv)=$&half_hv   fall=2
meas tran sel0_rise   when v(rsel0_n_hv)=$&half_hv rise=1 td=40n
meas tran sel0_fall   when v(rsel0_n_hv)=$&half_hv fall=1 td=40n
meas tran sel1_rise   when v(rsel1_n_hv)=$&half_hv rise=1 td=40n
meas tran sel1_fall   when v(rsel1_n_hv)=$&half_hv fall=1 td=40n
meas tran busy_rise   when v(busy)=$&half_lv       rise=1 td=140n
meas tran busy_fall   when v(busy)=$&half_lv       fall=1 td=300n
meas tran az_lv_rise  when v(az)=$&half_lv         rise=1
meas tran az_lv_fall  when v(az)=$&half_lv         fall=1
meas tran idle_busy   max  v(busy)       from=1.55u to=1.7u
meas tran idle_enable max  v(bias_en_hv) from=1.55u to=1.7u
* The clock request falls with busy, and the clock stops at its source.
meas tran idle_clk_req max v(clk_req)    from=1.6u to=1.7u
meas tran idle_clk    max  v(clk)        from=1.6u to=1.7u

let edges = vector(30)
let edges[0]  = arm_fall
let edges[1]  = arm_rise
let edges[2]  = en_rise
let edges[3]  = en_fall
let edges[4]  = az0_rise
let edges[5]  = az0_fall
let edges[6]  = az1_rise
let edges[7]  = az1_fall
let edges[8]  = rst0_fall
let edges[9]  = rst0_rise
let edges[10] = rst1_fall
let edges[11] = rst1_rise
let edges[12] = smp0_fall
let edges[13] = smp1_fall
let edges[14] = valid0_rise
let edges[15] = valid0_fall
let edges[16] = valid1_rise
let edges[17] = valid1_fall
let edges[18] = sel0_fall
let edges[19] = sel0_rise
let edges[20] = sel1_fall
let edges[21] = sel1_rise
let edges[22] = busy_rise
let edges[23] = busy_fall
let edges[24] = az_lv_rise
let edges[25] = az_lv_fall
let edges[26] = idle_busy + 0.5
let edges[27] = idle_enable + 0.5
let edges[28] = idle_clk_req + 0.5
let edges[29] = idle_clk + 0.5
if vecmin(edges) < 0
  echo "seqcheck: a measurement found nothing"
  quit 1
end

* Phase lengths in clocks
let arm_clocks     = (arm_rise - arm_fall)/period
let bias_clocks    = (az0_rise - en_rise)/period
let az0_clocks     = (az0_fall - az0_rise)/period
let sig0_clocks    = (rst0_fall - az0_fall)/period
let rst0_clocks    = (rst0_rise - rst0_fall)/period
let rstsmp0_clocks = (smp0_fall - rst0_rise)/period
let hold0_clocks   = (valid0_fall - valid0_rise)/period
let az1_clocks     = (az1_fall - az1_rise)/period
let sig1_clocks    = (rst1_fall - az1_fall)/period
let rst1_clocks    = (rst1_rise - rst1_fall)/period
let rstsmp1_clocks = (smp1_fall - rst1_rise)/period
let hold1_clocks   = (valid1_fall - valid1_rise)/period
let sel0_clocks    = (sel0_fall - sel0_rise)/period
let sel1_clocks    = (sel1_fall - sel1_rise)/period
let frame_clocks   = (busy_fall - busy_rise)/period
let enable_clocks  = (en_fall - en_rise)/period

* Phases off their count by a quarter clock or more
let seen     = vector(16)
let expected = vector(16)
let seen[0]  = arm_clocks
let seen[1]  = bias_clocks
let seen[2]  = az0_clocks
let seen[3]  = sig0_clocks
let seen[4]  = rst0_clocks
let seen[5]  = rstsmp0_clocks
let seen[6]  = hold0_clocks
let seen[7]  = az1_clocks
let seen[8]  = sig1_clocks
let seen[9]  = rst1_clocks
let seen[10] = rstsmp1_clocks
let seen[11] = hold1_clocks
let seen[12] = sel0_clocks
let seen[13] = sel1_clocks
let seen[14] = frame_clocks
let seen[15] = enable_clocks
let expected[0]  = 5
let expected[1]  = 10
let expected[2]  = 10
let expected[3]  = 1
let expected[4]  = 3
let expected[5]  = 12
let expected[6]  = 1
let expected[7]  = 10
let expected[8]  = 1
let expected[9]  = 3
let expected[10] = 12
let expected[11] = 1
let expected[12] = 27
let expected[13] = 37
let expected[14] = 67
let expected[15] = 64
let off = abs(seen - expected) ge 0.25
let phase_errors = mean(off)*length(off)

* Idle after the frame: busy, bias_en, clk_req and the clock low
if idle_busy > half_lv
  let phase_errors = phase_errors + 1
end
if idle_enable > half_hv
  let phase_errors = phase_errors + 1
end
if idle_clk_req > half_lv
  let phase_errors = phase_errors + 1
end
if idle_clk > half_lv
  let phase_errors = phase_errors + 1
end

* LevelUp delay in the frame
let up_rise_ns = (az0_rise - az_lv_rise)*1e9
let up_fall_ns = (az0_fall - az_lv_fall)*1e9

echo "arm_clocks = $&arm_clocks"
echo "bias_clocks = $&bias_clocks"
echo "az0_clocks = $&az0_clocks"
echo "sig0_clocks = $&sig0_clocks"
echo "rst0_clocks = $&rst0_clocks"
echo "rstsmp0_clocks = $&rstsmp0_clocks"
echo "hold0_clocks = $&hold0_clocks"
echo "az1_clocks = $&az1_clocks"
echo "sig1_clocks = $&sig1_clocks"
echo "rst1_clocks = $&rst1_clocks"
echo "rstsmp1_clocks = $&rstsmp1_clocks"
echo "hold1_clocks = $&hold1_clocks"
echo "sel0_clocks = $&sel0_clocks"
echo "sel1_clocks = $&sel1_clocks"
echo "frame_clocks = $&frame_clocks"
echo "enable_clocks = $&enable_clocks"
echo "phase_errors = $&phase_errors"
echo "up_rise_ns = $&up_rise_ns"
echo "up_fall_ns = $&up_fall_ns"
.endc
.end
