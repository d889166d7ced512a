Miyal shutter response: 20 ps light pulse swept across a 0.25 ns command window
* ==============================================================================
* shutter_fast.sp: shutter response at the 0.25 ns command window
* ==============================================================================

* The coarse sweep and the read reach past M1's return after drn falls, so
* that a window that never opens fully (M2 barely on, pd leaking onto C1 until
* M1 drains it again) still shows both half points.
.param   tw          = 0.25n
.csparam sweep_first = 100p
.csparam sweep_step  = 150p
.param   tsettle     = 1.6n
.param   dark_only   = 0

.include benches/shutter_sweep.inc
