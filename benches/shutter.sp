Miyal shutter response: 20 ps light pulse swept across a 0.7 ns command window
* ==============================================================================
* shutter.sp: shutter response at the 0.7 ns command window
* ==============================================================================

.param   tw          = 0.7n
.csparam sweep_first = 100p
.csparam sweep_step  = 100p
.param   tsettle     = 3.2n        $ drn's fall to the read: M1 back, pd settled
.param   dark_only   = 0

.include benches/shutter_sweep.inc
