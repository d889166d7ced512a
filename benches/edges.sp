Miyal shutter edges: far-row G-line edges of the dark frame
* ==============================================================================
* edges.sp: G1 and G2 edge times, delays and droop at the far row
* ==============================================================================
* The shutter bench's dark run alone, for rows on the driver's timing that are
* also run with mismatch.

.param   tw          = 0.7n
.csparam sweep_first = 100p
.csparam sweep_step  = 100p
.param   tsettle     = 3.2n        $ drn's fall to the read: M1 back, pd settled
.param   dark_only   = 1

.include benches/shutter_sweep.inc
