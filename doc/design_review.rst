.. ==============================================================================
.. design_review.rst: faults found in the Miyal plan and their fixes
.. ==============================================================================

Design review
=============

The plan was reviewed twice before circuit work, by reading the requirements and the plan and
working concrete cases through them. After the first channel landed it was reviewed against the
landed netlists and benches with short runs, and the revised plan by reading it without runs; the
third landing was measured again in the same way, and the plan revised for it read once more. Each
case below held, changed the plan, and has a test or run in the project, or is listed in
signoff/pending with the rule that the coming work must meet. Results of those runs are in
doc/review.md.

1. First review
---------------

The table lists the failing case, its severity, the fix made in the plan and the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - With M2 on while armed, a pulse just before the opening shares onto C1 and drains through M1
       and M2 in series (tau about 0.57 ns at tt). FWHM reaches 1.04 to 1.27 ns and leak before
       opening 1.8 to 3.6 % at slow_hot.
     - high
     - M2 stays off while armed and turns on 0 to 50 ps after M1 turns off, so the leading tail is
       ln2 R1 Cd.
     - shutter, shutter_leak; recorded run with M2's turn-on moved 100 ps either way
   * - D2
     - Switch injection leaves sn 60 to 85 mV above VDD with no light, so leak figures read the
       pedestal and the half level moves.
     - medium
     - Every shutter figure and its held-open reference are differences from a no-pulse run.
     - pytest: planted pedestal cancels; a missing no-pulse run fails
   * - D3
     - The wake-up reference was a second wake-up read, so slow settling cancelled and the figure
       could never fail; an ideal IREF edge hid the bias restart.
     - high
     - hold and bias_clks inputs; both exposures while powered down; reference read after 10 us of
       held bias; constant IREF dumped by the bias block.
     - wake bench; recorded run with bias_clks cut to 2
   * - D4
     - A sequencer clocked while idle draws 15 to 20 uA on vddd, and d_cosim draws nothing.
     - high
     - Clock gated while idle, start asynchronous, vddd leakage budgeted; the synthesized sequencer
       joins the pd bench with the flow.
     - pd bench counts vdd, vdrv and vddd; synthesized sequencer pending
   * - D5
     - Kit pin orders: dantenna is (anode, cathode), so "pd to vss" forward-biases D1; the LevelUp's
       vdd pin is the 1.2 V side.
     - high
     - Instance orders fixed in the netlists.
     - pixel bench prints D1's reverse bias; pd bench prints the vddd current alone
   * - D6
     - Hold leakage through M2 and MR at fast_hot gives about 1.4 % INL on pixel 1.
     - medium
     - MR long, start within 1 us of the close, droop budget 0.1 % of full scale; read at pixel 1's
       real hold time.
     - cds bench at fast_hot prints the hold droop
   * - D7
     - 3.6 V exceeds the 3.3 V gate rating of short devices; 1 nH against the driver load rings and
       droops the supply inside the window.
     - medium
     - L of 0.5 um (PMOS) and 0.6 um (NMOS) or more where VDD crosses a gate; the driver on its own
       pin vdrv with damped decoupling.
     - shutter bench at fast_hot prints worst abs VGS and VGD and the vdrv droop
   * - D8
     - Identical tapers into unequal lines make G2 lag G1 by 30 to 50 ps, so the window grows and
       moves with corner.
     - medium
     - Each taper sized to its own line; delays matched within 10 ps.
     - shutter bench prints far-row edge times and the G1/G2 delay difference
   * - D9
     - Headroom and column settling assumed different followers: a large one overloads col, a small
       one leaves 0.17 V of headroom.
     - medium
     - Follower W/L about 7; load8 models the unselected followers.
     - cds bench prints col's lowest level and the colsrc margin at slow_cold
   * - D10
     - The kit LevelUp's ratio margin is small at ss, 1.08 V, -20 C.
     - low
     - Bench it alone at that crossing.
     - levelup bench at slow_cold, recorded
   * - D11
     - A 10x full-scale pulse before opening clamps pd and stresses M2's oxide after closing.
     - low
     - Covered by D1 and D7.
     - recorded over-range run at slow_hot and fast_hot

2. Second review
----------------

The second review read the plan and the specification again, looking for checks that could pass on a
broken design.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Pixel 0 always had the in-window pulse and pixel 1 the rejected one. A slip that made both
       read slots select pixel 0 read pixel 0's reset level in slot 1, which is equal in the dark and
       light frames, so reject_pct was 0 % with pixel 1 never read.
     - high
     - The channel bench adds a frame with the pulses exchanged, prints the worse rejection and
       holds each pixel's in-window reading to a floor and to the other pixel's.
     - channel bench rows channel_signal and channel_match
   * - R2
     - A free-running 50 MHz clock costs more than the power-down budget ahead of any internal
       clock gate (12 fF of switched capacitance at 1.32 V already takes the 0.8 uA left).
     - medium
     - The clock must stop at its source while idle: the sequencer gets an asynchronous clock
       request set by start, and wake-up counts the clock's restart.
     - seqcheck bench (clk_req and the clock low after the frame); wake bench with the clock's
       40 ns restart; pd bench with the routed sequencer, its clock stopped
   * - R3
     - Extracted pixel and driver could each pass a row of their own while the shutter sweep only
       ever ran on schematics, so an extracted window above 1.0 ns could be signed off.
     - high
     - Once pixel2 and shdrv_out are drawn, the shutter benches run their extracted netlists
       together in the full column at every corner, and the FWHM and peak rows take that run.
     - signoff/miyal.toml gives pixel2 and shdrv_out their layouts; every bench runs the
       extracted core

3. Review of the first landed channel
-------------------------------------

The landed netlists, benches and CI logs were read against the specification and worked through
with short runs. L6 to L8 concern the sequencer, which was reworked for them: start is captured
asynchronously and the clock stops at its source while the channel is idle.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The bias block dumped IREF to vss in power-down. A real generator feeds it from a supply, so
       the macro drew about 10.4 uA asleep against a 2 uA limit; an ideal source from ground hid it.
     - high
     - In power-down a PMOS switch opens the iref path, so the generator's output rises to its rail
       and carries nothing. The benches model the generator as a PMOS mirror on vdd.
     - pd and pd_analog benches count the generator's mirror and print iref_asleep_ua; planted
       fault tests/faults/bias_switch_enable.patch, caught by the pd_analog row
   * - L2
     - smp_n idled high, so the first-stage PMOS leaked whenever the command sat below vdrv (2.6 uA
       at 3.2 V, fast_hot).
     - high
     - Both commands idle low: drn rises to open and shut rises to close.
     - pd bench at fast_hot with the commands idle at 0.3 V
   * - L3
     - Decoupling plates of 300 x 300 and 100 x 100 um break the kit's MIM.g maximum, so a drawn
       driver fails DRC; the channel carried 0.31 mm2 of MIM.
     - high
     - Decoupling moves to the decap leaf, in plates of 75 x 75 um, sized from the measured droop.
     - DRC of the drawn core (signoff/core.toml); vdrv and vdd droop printed by the edges bench
   * - L4
     - The dark store sat 64 to 100 mV above VDD, forward-biasing the storage junctions (droop
       1.26 % at fast_hot), and the armed level decayed with the wait. rshunt masked it.
     - high
     - M1 and MR take their source from a reset line vrst 0.25 V under vdd; rshunt removed.
     - hold bench (row armed_hold) at tt and fast_hot; dark store against the well printed by the
       edges bench; hold droop by the cds bench
   * - L5
     - The channel bench's in-window pulse sat on the response's rising flank: 67 % collected at
       slow_hot, 2.2 % per 10 ps.
     - medium
     - The pulse sits midway between M1's and M2's turn-off at the far row, as measured at tt.
     - channel bench prints the pulse time against G1's far-row half rise and against each
       corner's own centre
   * - L6
     - An exposure during read-out lands in pixel 0's reset sample and leaves a ghost in the next
       dark frame.
     - high
     - The sequencer arms both pixels at the end of every frame; no window may open while the
       sequencer is busy, arming included.
     - logic bench (tb/seq_tb.sv, exposure during read-out around the model); recorded run
       `make ghost` (benches/ghost.sp, whole channel at tt)
   * - L7
     - A start covering only the two clocks after reset release is lost; a start in the last two
       clocks of a frame starts a new one.
     - medium
     - The accepted start edges are stated in the port tables of the README and the datasheet,
       and the logic bench checks them.
     - logic bench: a start at every clock of a frame, a start held high, a start across reset
       release, a start glitch
   * - L8
     - With the clock stopped at its source, a short start or one that fell and rose while stopped
       is lost, hold never reaches bias_en, and a reset release never arms the pixels.
     - high
     - start is captured asynchronously; clk_req also covers hold changes and reset release; the
       clock gate's enable comes from registered state.
     - logic bench with the clock stopped while idle; seqcheck, channel and wake benches with the
       clock source that stops while clk_req is low; pd bench with the routed sequencer

4. Review of the revised plan
-----------------------------

The plan as revised for L1 to L8 was read again, without runs. P1 concerns the sequencer's clock request.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - With arming at every frame end and the clock request built from busy, the clock stops with MR
       on in both pixels, so every frame after the first reads the reset level.
     - high
     - clk_req is the start flop or a registered run flag, high while the phase is not IDLE (ARM
       included), while bias_en differs from the synchronised hold, and until the arming after
       reset ends; busy covers ARM.
     - logic bench: the clock stopped and restarted while idle, at a frame's end, at reset
       release and at a hold change; channel and wake benches with the clock stopped between
       frames
   * - P2
     - With sn armed below VDD and pd at VDD, M2 leaks sn up to VDD within 1 ms at fast_hot: 11 %
       of full scale.
     - high
     - M1 and MR share one reset line, so pd and sn idle at one level.
     - hold bench, row armed_hold at tt and fast_hot
   * - P3
     - A reset line below the well by the pedestal alone leaves the dark store 29 to 44 mV above
       VDD at fast_hot.
     - medium
     - The line sits 0.25 V under vdd, the pedestals times (C1+Cd)/C1 plus MR's.
     - edges bench prints the dark store against the well at every corner
   * - P4
     - 50 pF of vdrv decoupling counts G1's line alone; the opening also charges taper B's final
       gates, stage 3 and the crowbar, so it droops 8 to 11 %.
     - medium
     - vdrv bank sized from the measured charge (25 pC at fast_hot) and damped near sqrt(L/C).
     - edges bench prints vdrv_droop_pct at every corner
   * - P5
     - Closing on a falling command put the command levels into the window: 62 ps spread.
     - medium
     - Both window edges come from rising commands through identical first stages; taper B
       takes drn for M2's opening.
     - recorded shutter run at fast_hot with the commands at 3.0 V

5. Review of the third landing
------------------------------

The landed channel was measured again as it stands, and its waveforms, netlists and layout were
read beside short runs of the review's own. The table lists each fault with its severity, the fix,
and the test or run that covers it. Q6 and Q7 come with later parts and stand in signoff/pending
with the review's figures.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - The drawn photodiode lay wholly under Metal1 (the antenna-diode device fully contacted),
       while 64 % of the switch strip and half of M2's storage-side end had no metal over them.
     - high
     - The photodiode is drawn from the kit's layers as an aperture: no metal over the junction,
       contacts only along its edge. A TopMetal2 plate at vss shields the rest of the pixel pair.
       The junction keeps its silicide, because the kit's LVS drops the diode under a silicide
       block; that is listed in signoff/pending.
     - core.toml rows pd_aperture (at least 80 %) and pixel_shield (at least 95 %) from
       layout/figures.py; planted fault pixel_metal_plate; shutter and cds at tt on the new
       extraction
   * - Q2
     - model_fit was met only against the model bench's own short deck; against the cds bench the
       model missed by 1.785 % of full scale at fast_hot, because the window pedestal came from
       different G-line edges.
     - high
     - The window pedestal is fitted from the channel's own G-line drive and column, and
       fit_err_pct compares the model with the transistors on the cds bench's light and levels.
     - model bench at every corner; a 21-level comparison with the cds bench at fast_hot
       (doc/model.md)
   * - Q3
     - The model's window timing was the typical corner's at every corner (slow_hot: 0.729 ns and
       97.3 % against 0.847 ns and 86.0 %).
     - medium
     - The edge times and swallow limits are fitted per corner from the channel's driver and
       column.
     - model bench prints its FWHM and peak beside the transistors' at each corner
   * - Q4
     - The shutter bench read the store while pd still floated after the close; light after the
       close coupled into sn through M2 and read as a 1.3 to 1.5 % tail.
     - medium
     - Every shutter bench reads 3.2 ns after drn's fall (shutter_leak 8 ns after the close), once
       M1 has returned and pd has settled; the datasheet's command rule is restated.
     - shutter benches print read_after_m1_ns and pd_unsettled_mv; recorded run of the read
       instant (doc/failures.md 1.15)
   * - Q5
     - The held-open reference skipped M2's closing kick, so the peak row read 100.3 % at tt
       against 96.6 % with a reference that closes.
     - high
     - The reference closes through the same G2 edge as the sweep (a 3 ns window, its pulse 1 ns
       after the opening); the kick's dependence on the stored level is printed.
     - shutter bench at every corner (peak row, kick_diff_pct)
   * - Q6
     - seq_leak was recorded out of reach, but a header-switched sequencer reaches it (0.21 to
       0.32 uA by estimate).
     - medium
     - A power-gated sequencer with always-on start capture, clock request and isolation.
     - not built yet; signoff/pending row Q6
   * - Q7
     - The 0.3 ns stretch was recorded out of reach without trying a G2 pulse formed at the line
       or faster pixel switches.
     - medium
     - G2's pulse formed at the line, faster last taper stages, wider M1 and M2.
     - not built yet; signoff/pending row Q7
   * - Q8
     - The driver's Metal2 output bus carried about 50 mA at the G1 edge, 42 mA/um.
     - medium
     - Outputs and supplies of shdrv_out strapped on Metal2 to TopMetal1, sized for the peak.
     - layout/core.py prints the narrowest strap's peak current density; core.toml row
       driver_rise
   * - Q9
     - Frame 1 read 0.51 mV below frame 2 at slow_cold, and vbn dipped to -0.26 V at every bias
       turn-on.
     - medium
     - The offset came from the exposures, not the read-out: the driver's first window after the
       operating point was 1.9 ps later, and the pulses sat on the response's flank. The pulses
       now sit at the peak after a dark window. vbn's and the OTA's clamps let go once vbnc is
       down.
     - wake bench prints frame_diff_mv and bias_low_v at both slow corners (doc/failures.md 1.16
       and 3.9)
   * - Q10
     - The 10 kohm behind vref and the IREF generator were counted as noiseless.
     - medium
     - The model bench counts both in its noise breakdown.
     - model bench noise breakdown at 85 C (row dr_db)
   * - Q11
     - The logic bench missed a one-flop reset release and a late start in a frame's first clock
       period; no bench caught a clock-gate enable from clk_req; make logic exited 0 on failures.
     - medium
     - Bench cases for both, a structural check of the gate's enable in the flow script, and
       make logic fails on failures.
     - logic bench; row clock_gate_enable; planted faults reset_sync_one_flop,
       start_ack_half_clock and clock_gate_async_enable

6. Review of the plan revised for Q1 to Q11
-------------------------------------------

The revised plan was read again by hand. P6 to P9 come with the window and the power-gated
sequencer and stand in signoff/pending with the review's figures; P10 is answered with the
aperture.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P6
     - With G2's final NMOS and PMOS driven from different tapers, nothing drives G2 while both
       commands are low, and its leakage turns M2 on while armed (1.87 % leak at slow_hot).
     - high
     - A second pull-up from drn's taper holds G2 high while drn is low.
     - not built yet; signoff/pending row P6
   * - P7
     - Turning the NMOS off while the PMOS turns on makes them fight at the close (92 mA against
       120 mA at slow_hot) and draws 15 to 25 pC an edge.
     - medium
     - Break before make: the NMOS turns off one stage before the PMOS turns on.
     - not built yet; signoff/pending row P7
   * - P8
     - Isolation clamps at other than the core's idle levels bring back the follower-drain kick
       (INL 1.6 %) and drop the held bias at power-up.
     - medium
     - The clamps hold exactly the levels the core leaves idle.
     - not built yet; signoff/pending row P8
   * - P9
     - A core powered up through rst_n erases the stored exposure and can wake with start_ack
       high; the reset and synchroniser add about 80 ns to the wake budget.
     - high
     - An always-on power-on reset into IDLE, clamps on every core-to-always-on signal, always-on
       synchronisers.
     - not built yet; signoff/pending row P9
   * - P10
     - Light in the substrate diffuses to the n+ junctions on sn, an estimated 0.5 to 1 % of pd's
       charge, which no bench sees.
     - medium
     - An n-well ring at vdd between the aperture and every n+ on sn; the layout script prints
       the spacing.
     - layout/figures.py spacing; estimate layout/diffusion.py (doc/failures.md 4.7): 0.08 % at
       550 nm, 1.6 % at 850 nm, the latter listed in signoff/pending
