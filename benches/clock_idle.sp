* ==============================================================================
* clock_idle.sp: vddd current of an idle clock gate with a running clock
* ==============================================================================
* A recorded run, not a row: it shows why the sequencer's clock must stop at
* its source while idle. Kit standard cells, enable low, 50 MHz clock.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---- clock, 1.2 V through 50 ohm ----
Vclk  clk_s 0 pulse(0 {vddd} 5n 100p 100p 9.9n 20n)
Rclk  clk_s clk 50

* ---- root buffer with 20 fF of tree wire, then the gate ----
Vtree vtree 0 {vddd}
Xbuf  clkb clk vtree 0 sg13g2_buf_1
Cwire clkb 0 20f
Xgate gclk clkb 0 vtree 0 sg13g2_lgcp_1
Cgclk gclk 0 5f

* ---- the gate alone ----
Vgate vgate 0 {vddd}
Xalone gclk2 clk 0 vgate 0 sg13g2_lgcp_1
Cgclk2 gclk2 0 5f

.control
tran 10p 1.02u
meas tran i_tree avg i(Vtree) from=20n to=1.02u
meas tran i_gate avg i(Vgate) from=20n to=1.02u
let tree_ua = -1e6 * i_tree
let gate_ua = -1e6 * i_gate
echo "tree_and_gate_ua = $&tree_ua"
echo "gate_alone_ua = $&gate_ua"
.endc
.end
