# Test inputs

Inputs written for the pytest cases in tests/, each small enough to read, with the answer its test
expects stated beside the test. None is simulator or flow output: the `model_noise*.raw` files are
typed in ngspice's ASCII raw format (a five-point `.noise` spectrum, "Date: test") so that
model/fit.py's reader and its noise grouping have a known answer (tests/test_model.py: ota
20 nV/rtHz and bias 10 nV/rtHz, flat from 0.5 to 8 MHz), and their variants are garbled, short,
negative, swapped or carry an unknown device on purpose. The `gate_*` files are typed Verilog
netlists and a five-cell Liberty file in the kit's form, for flow/gate_check.py
(tests/test_gate_check.py states each answer). tests/fixtures would hold files taken from
elsewhere; there are none.

`pixel2_netlist*.spice` are typed netlists for layout/figures.py's check that the junctions it
counts are the extracted photodiodes (tests/test_layout_figures.py): two 5 x 5 um dantenna with
5 fF of wiring on pd0, and a variant with one diode at 4 x 5 um.
