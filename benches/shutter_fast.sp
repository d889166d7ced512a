Miyal shutter response: 20 ps light pulse swept across a 0.25 ns command window
* ==============================================================================
* shutter_fast.sp: shutter response at the 0.25 ns command window
* ==============================================================================

* The coarse sweep reaches past M1's return after drn falls, so that a
* window that never opens fully (M2 barely on, pd leaking onto C1 until M1
* drains it again) still shows both half points.
.param   tw          = 0.25n
.csparam sweep_first = 100p
.csparam sweep_step  = 150p
.param   tsettle     = 3.2n        $ drn's fall to the read: M1 back, pd settled
.param   dark_only   = 0

.include benches/shutter_sweep.inc
