Miyal shutter response: 20 ps light pulse swept across a 0.25 ns command window
* ==============================================================================
* shutter_fast.sp: shutter response at the 0.25 ns command window
* ==============================================================================

.param   tw          = 0.25n
.csparam sweep_first = 200p
.csparam sweep_step  = 50p
.param   dark_only   = 0

.include benches/shutter_sweep.inc
