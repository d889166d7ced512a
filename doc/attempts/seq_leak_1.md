# seq_leak, attempt 1: binary phase register

Row: seq_leak (routed sequencer's vddd current with its clock stopped, fast_hot, at most 0.8 uA).

Change: Yosys's FSM extraction recoded the phase register one-hot (35 flops). The flow now
synthesises with `-nofsm` (flow/config.mk, SYNTH_ARGS) and rtl/seq.sv marks the phase register
`(* fsm_encoding = "none" *)`, so it stays binary: 30 flops. The clock tree was the stock one, 13
sg13g2_buf_4.

Run: seq_leak bench at fast_hot (`signoff sim signoff/miyal.toml seq_leak --corner fast_hot`) on
the routed netlist of that flow run, transistor level.

Figure: 1.74 uA. Unmet. By cell (flow/leak_cells.py): the flops about 0.67 uA, 22 nA each.

Kept: yes. doc/failures.md 6.4 has the whole record.
