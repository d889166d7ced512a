# Design failures

Each failure met while building Miyal, with its cause and its fix. Figures name the run that gave
them; all are schematic simulations unless a line says otherwise.

## 1. Benches

### 1.1 Kit level shifter not found
Every deck that placed sg13g2_LevelUp stopped before simulating with "the schematic of
sg13g2_LevelUp has no .subckt". The sign-off tool looks for sg13g2_* cells in the standard-cell
netlists, and the level shifter is in the kit's IO library. Fixed with a [[cell]] entry in
signoff/miyal.toml that names the IO library's SPICE file as its schematic.

### 1.2 Parameters read as vectors in .control
The first levelup run failed every measure: `{vddd/2}` inside `.control` is read as a vector name.
Fixed with `.csparam` copies of the supplies and thresholds computed with `let`.

### 1.3 Missing control-language functions
The first seqcheck run stopped on `min()` and `sum()`, which the ngspice control language lacks.
Fixed with `vecmin()` and `mean(x)*length(x)`.

### 1.4 Sequencer outputs low before the first clock
seqcheck printed a power-up reset pulse of -4 clocks. d_cosim starts its inputs at 0, so Icarus sees
no falling edge on rst_n and the asynchronous reset acts only at the first clock edge, about 10 ns in.
Until then the level-shifted pins sit low. The measures now start after 40 ns; in the channel the
early low prst_n and rsel_n only reset the storage nodes, which the arming pulse does again.

### 1.5 Maximum time step of 20 ps
The first whole-channel run took more than six minutes before it was stopped. ngspice limits the
step to the print step when no maximum is given, so `tran 20p 5.2u` forced 260,000 steps. The
channel benches now give a maximum step of 0.5 ns and keep their 20 ps print step; the light pulses
and command edges are breakpoints of their sources.

### 1.6 Operating point of the whole channel
After the column gained its idle rows, the whole-channel transient stopped with "Transient op
failed, timestep too small" at the first step, with every node NaN. A plain `op` of the same deck
converged. Adding `rshunt=1e12` to the simulator options (1 Tohm from every node to ground, 3 pA a
node at 3.3 V) made the operating point converge; the leakage it adds is three orders below the
power-down budget.
