* levelup.sp: kit LevelUp delay and levels into an HV gate load
* ==============================================================================
* levelup.sp: kit LevelUp delay and levels into an HV gate load
* ==============================================================================

* Supplies
vvdd   vdd_src  0         {vdd}
rvdd   vdd_src  vdd_l     1
lvdd   vdd_l    vdd       1n
vvddd  vddd_src 0         {vddd}
rvddd  vddd_src vddd_l    1
lvddd  vddd_l   vddd      1n

* Logic drive
* A 1.2 V logic output: 100 ps edges behind 300 ohm, as seq_cosim drives it.
vin    in_src   0         pulse(0 {vddd} 5n 100p 100p 40n 80n)
rin    in_src   in        300

* Device under test
* Pin order: the kit's vdd pin is the 1.2 V side, iovdd the 3.3 V side.
xdut   vddd     vdd       0      in       out      sg13g2_LevelUp

* Load as in the channel
* Three HV inverters of switch-sized gates, 280 fF with the wire at tt.
xloadn load     out       0      0        sg13_hv_nmos w=10u l=0.6u ng=2 m=3 as=2.7p ad=1.4p ps=16.4u pd=11.1u
xloadp load     out       vdd    vdd      sg13_hv_pmos w=20u l=0.5u ng=2 m=3 as=5.4p ad=2.7p ps=31.1u pd=20.9u
xwire  out      0         cparasitic c=50f

.option method=gear reltol=1e-4
.csparam supply_hv={vdd}
.csparam supply_lv={vddd}
.save v(in) v(out)

.control
tran 5p 90n
let half_lv = supply_lv/2
let half_hv = supply_hv/2
let low_hv  = 0.1*supply_hv
let high_hv = 0.9*supply_hv

meas tran t_in_rise  when v(in)=$&half_lv  rise=1
meas tran t_out_rise when v(out)=$&half_hv  rise=1
meas tran t_in_fall  when v(in)=$&half_lv  fall=1
meas tran t_out_fall when v(out)=$&half_hv  fall=1
meas tran out_high   avg v(out) from=40n to=44n
meas tran out_low    avg v(out) from=80n to=84n
meas tran t_out_10   when v(out)=$&low_hv rise=1
meas tran t_out_90   when v(out)=$&high_hv rise=1

let ok = 1
if t_out_rise < t_in_rise
  let ok = 0
end
if t_out_fall < t_in_fall
  let ok = 0
end
if t_out_90 < t_out_10
  let ok = 0
end
if ok = 0
  echo "levelup: a measurement failed"
  quit 1
end

let rise_ns = (t_out_rise - t_in_rise)*1e9
let fall_ns = (t_out_fall - t_in_fall)*1e9
let edge_ns = (t_out_90 - t_out_10)*1e9
echo "delay_rise_ns = $&rise_ns"
echo "delay_fall_ns = $&fall_ns"
echo "out_rise_ns = $&edge_ns"
echo "out_high_v = $&out_high"
echo "out_low_v = $&out_low"
.endc
.end
