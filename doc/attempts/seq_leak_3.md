# seq_leak, attempt 3: phase counter without a subtractor

Row: seq_leak (routed sequencer's vddd current with its clock stopped, fast_hot, at most 0.8 uA).

Change: attempt 2 with the phase counter in rtl/seq.sv loading each phase length as it is and
ending at 1, so bias_clks needs no subtractor: 194 to 187 cells.

Run: seq_leak bench at fast_hot (`signoff sim signoff/miyal.toml seq_leak --corner fast_hot`) on
the routed netlist of that flow run, transistor level.

Figure: 1.52 uA. Unmet. The 30 flops alone leak about 0.67 uA, so no choice of logic reaches
0.8 uA while the sequencer's registers stay powered; a core behind a vddd header switch with its
outputs held at their idle levels would, and is not built.

Kept: yes, in this release. doc/failures.md 6.4 has the whole record.
