# seq_leak, attempt 2: clock tree of the smallest buffer

Row: seq_leak (routed sequencer's vddd current with its clock stopped, fast_hot, at most 0.8 uA).

Change: attempt 1 with the clock tree built of sg13g2_buf_1 only (flow/config.mk, CTS_BUF_LIST),
instead of 13 sg13g2_buf_4 at about 21 nA each with the clock stopped.

Run: seq_leak bench at fast_hot (`signoff sim signoff/miyal.toml seq_leak --corner fast_hot`) on
the routed netlist of that flow run, transistor level.

Figure: 1.55 uA, at the same setup and hold slack. Unmet.

Kept: yes. doc/failures.md 6.4 has the whole record.
