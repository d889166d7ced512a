Miyal pixel pair: both pixels lit at the centre of the switch window
* ==============================================================================
* pair.sp: in-window match of the two live pixels
* ==============================================================================
* The shutter bench's dark run, then one run with the same 20 ps pulse on both
* pixels midway between M1's and M2's turn-off at the far row.

.param   tw          = 0.7n
.csparam sweep_first = 100p
.csparam sweep_step  = 100p
.param   tsettle     = 3.2n        $ drn's fall to the read: M1 back, pd settled
.param   dark_only   = 2

.include benches/shutter_sweep.inc
