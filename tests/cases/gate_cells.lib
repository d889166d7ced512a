/* Typed test input for flow/gate_check.py: five cells in the kit's Liberty
   form, with only the attributes the check reads. */
library (gate_cells) {
  cell (t_buf) {
    pin (A) { direction : input; }
    pin (X) { direction : output; function : "A"; }
  }
  cell (t_inv) {
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell (t_nand2) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!(A&B)"; }
  }
  cell (t_dff) {
    ff (IQ,IQN) { clocked_on : "CLK"; next_state : "D"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (RESET_B) { direction : input; }
    pin (Q) { direction : output; function : "IQ"; }
  }
  cell (t_lgcp) {
    clock_gating_integrated_cell : "latch_posedge";
    latch (IQ,IQN) { enable : "!CLK"; data_in : "GATE"; }
    pin (CLK) { direction : input; clock_gate_clock_pin : true; }
    pin (GATE) { direction : input; clock_gate_enable_pin : true; }
    pin (GCLK) { direction : output; clock_gate_out_pin : true; state_function : "CLK&IQ"; }
  }
}
