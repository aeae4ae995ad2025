Design review
=============

The plan was reviewed twice by reviewers who had only the specification and the plan, and who worked concrete
cases by hand or in numpy; nothing was simulated in either review. The first review changed the plan before circuit
design. The cases of the second review were each run on the first-cut transistors, on the shortest bench that
shows them, and the circuit was changed where a case held. The tables keep the failing case, its severity, what
was done and the run that covers it. A run named as pending belongs to a later step and is listed in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Amplifier outputs could not swing G (0.3 V + V_OFF) at 1.14 V with G = 1.5: the low output node fell to
       0.02 to 0.3 V under a 0.95 V gate and the input pair left saturation.
     - blocks
     - G set from the headroom at 1.14 V (second review, case 1).
     - ``amp_dc`` bench, rows ``amp_headroom`` and ``amp_offset``
   * - 2
     - V_OFF taken from a constant-gm current falls to about 0.22 V at -40 C, so the end windows stop inside
       full scale and a third of the sine samples miss.
     - blocks
     - I_off is proportional to a stable voltage over rppd matched to the loads. The reconstruction clips f to
       0..1, and every stage and mismatch run counts window misses.
     - ``amp_dc.voff_v``; ``stage.window_misses`` at every corner
   * - 3
     - The power budget left out the offset current (6.7 to 8.7 mW).
     - blocks
     - I_off counted; equal amplifier loads in every code let the loads stay small.
     - ``stage.power_mw`` at tt
   * - 4
     - The noise budget left out the tail and offset sources.
     - blocks
     - All sources in the ``.noise`` netlist, weighted by the reconstruction (second review, case 2).
     - ``noise.in_noise_uv`` at every corner
   * - 5
     - A pair that steers half its tail at full scale gives 1.3 to 2.1 mV of interpolation error.
     - blocks
     - At most 30 % steering at full scale.
     - ``amp_dc.cubic_per_v2``; ``stage.interp_err_mv``
   * - 6
     - The core's DRC, LVS and extraction were never gated.
     - blocks
     - A configuration of kind analog for the drawn core, with a layout fault.
     - pending (layout step)
   * - 7
     - 10 ps between ck_top and ck_bot against 50 ps of skew.
     - costs margin
     - 120 ps gaps between ck_top, ck_bot and ck_trk.
     - the clock phases of every bench; the skew rerun is pending
   * - 8
     - The residue was valid for 2.1 ns only.
     - costs margin
     - 2.8 ns hold and 2.2 ns track; the residue is valid for 2.37 ns.
     - ``stage``: residues are read 20 ps before the next hold, at the end of their valid window
   * - 9
     - No corner paired 85 C with the smallest capacitors.
     - costs margin
     - ff_hot added.
     - five corners in the locked limits
   * - 10
     - About 15 us of whole-stage transient in CI.
     - costs margin
     - Levels held one period, mismatch on the core and bias only, start-up on bias and T/H only.
     - CPU time of each bench in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - what was done
     - covered by
   * - 1
     - The headroom sum left out the half-tail drop in the loads, so G = 1.0 does not fit at 1.14 V.
     - blocks
     - Still open. G was set to 0.59 from the headroom at 1.14 V with the half-tail drop counted, and vcm now
       follows the NMOS V_GS of the bias reference, but a split tail (needed, see case 2) and the pair still
       leave only 25 to 59 mV of V_DS - V_DSAT over the corners, against 50 mV.
     - ``amp_dc`` at every corner, row ``amp_headroom`` (listed as open)
   * - 2
     - The tail and offset current sources add about 160 uV and 100 uV of input-referred noise.
     - blocks
     - Still open. The offset sink is degenerated (0.2 V over rppd) and filtered, which leaves it about
       76 uV at the amplifier output. The tail stays split, because a centre-tapped degeneration would drop
       0.4 V below sources that sit 0.2 to 0.3 V above ground, so its noise is differential. With the low G the
       estimate is 383 uV at tt, against 220 uV.
     - ``noise`` at every corner, with the bias generator in the netlist (listed as open)
   * - 3
     - A reference stuck at zero current passes a start-up figure that only waits for the currents to stop moving.
     - blocks
     - Fixed. The one reference that feeds the tails, the offset currents, vcm and vrest has its own start-up
       circuit, and the ``startup`` bench holds every current, vcm and vrest after the ramp against the working
       point of the same corner. An output more than 10 % away has not started, and its start-up time is then
       reported as 1e6 ns.
     - ``startup`` at every corner, row ``bias_working_point``; a stuck reference in ``tests/test_measure.py``
   * - 4
     - 8 dummy units in each CDAC and one shared select bus load A with 12 units and B with 20 in code 0.
     - blocks
     - Each CDAC has 4 dummy units per side; ``sel_d[3:0]`` drives CDAC a and ``sel_d[7:4]`` CDAC b, each
       taking half of the dummies that A needs. The ``mc`` bench drives the core through the decoder, so it cannot
       pass with selects the decoder never gives.
     - ``tests/test_decoder.py`` (A always drives 12 units); ``mc`` and ``stage`` through the decoder

Review of the first cut
-----------------------

The first cut was read with its netlists, its benches and the waveforms of a whole sign-off run, by one reviewer
hunting faults in circuits and benches and one checking whether noise, power and headroom can meet together. A
third reviewer then read the revised plan (cases 20 to 24). The numbers follow the plan's own table. Figures named
here are schematic unless the row says otherwise; the README gives each figure with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - what was done
     - covered by
   * - 11
     - The stage started unsettled: its operating point converged only through the transient fallback, and vcm
       and the offset-sink gate settled during the first levels (level 0 off by 5 mV at tt).
     - blocks
     - The stage and core decks converge without the fallback (a 1 Tohm shunt gives the floating plates a DC
       path, and initial conditions hold the boost plates, the top plates and the dummy top plates near their
       tracking values), in all 24 mismatch samples too. vcm and vrest now come from flipped voltage followers:
       the one-sided PMOS followers had rectified the top-plate switches' charge and moved vcm by 22 mV. The
       T/H's switch gates are held too, because the bootstrap loop has a second working point with the gate low,
       in which three corners of an earlier run had started. One more conversion comes before the first counted
       level. The span drift is 0.06 to 0.36 % over the corners with the core drawn, still above 0.02 %. Still
       open.
     - ``stage.span_drift_pct`` (own row ``span_drift``); ``make stage_reverse``; note
       ``bench-working-point-shunt``, ``bench-th-bootstrap-working-point``
   * - 12
     - x_hat = V_OFF (A + B)/(A - B) in every window, so the settled error is the amplifier's odd-over-even
       ratio; c3 = -0.051 V^-2 alone gave 0.45 mV.
     - blocks
     - Offset from unequal loads and a smaller pair: |c3 - c2/V_OFF| of 0.0015 to 0.030 V^-2 over the corners.
     - ``amp_dc.xhat_cubic_per_v2``, own row ``amp_linearity``
   * - 13
     - The stage's sine x_hat had 53.9 dB SFDR at ss_cold, a dynamic cubic with 0.5 % of the previous sample;
       slow-corner decisions took 370 ps and the selects led the switches by only 70 ps.
     - blocks
     - Wider top-plate and vrest switches remove the previous-sample share (0.77 % to -0.02 % at ss_cold), and a
       stronger select inverter gives at least 110 ps of select margin at every corner. The second harmonic of
       the sine came from the benches' next-stage load, a copy of the amplifier whose unequal loads made its input
       asymmetric; with the next stage's input as an amplifier with equal loads the sine has 76 dB at tt on the
       schematic. The 54 dB at ss_cold came from a run whose T/H had started wrong at that corner. With the core drawn, the layout's coupling to
       the dummies' top plates made a second harmonic of its own until it was balanced; the sine now has 61.8 to
       70.8 dB over the corners (extracted core). The comparator needs 493 ps at ss_cold after three recorded
       attempts. Still open for the comparator.
     - ``stage.sine_sfdr_db`` (own row ``stage_sine_sfdr``); ``cmp.delay_thr_ps`` (own row
       ``cmp_decision``); notes ``cdac-plate-reset-memory``, ``cdac-select-margin``,
       ``cmp-regeneration-at-ss-cold``, ``bench-next-stage-load``, ``stage-sine-onset-at-ss-cold``,
       ``layout-dummy-top-coupling``
   * - 14
     - Noise and power cannot both be met at G of about 0.6.
     - blocks
     - Tails degenerated and filtered, offset without its own source, k raised to 0.71 to 0.76, C_H 3 pF. The
       estimate fell from 337 to 428 uV to 320 to 403 uV. A third attempt (G 0.60, or a larger pair) gained 2 to
       3 % and cost the offset, linearity or headroom rows. Open with its best figure after three attempts.
     - ``noise.in_noise_uv``; notes ``noise-attempt-1`` to ``noise-attempt-3``
   * - 15
     - sigma(G_A/G_B) of about 0.6 % from small resistors.
     - blocks
     - Loads and degeneration of large area, tail mirror ratio 10: 0.133 % at tt over 60 fixed seeds.
     - ``mc``; note ``amp-gain-match``
   * - 16
     - 6.35 mW: offset sinks 1.4 mW, array clocks 0.66 mW, bias 0.65 mW.
     - blocks
     - No offset current, one shared array clock block, bias at 0.33 to 0.40 mW. The arrays' switch gates now
       take more (0.89 mW at tt), because the select and plate switches were widened for case 13. 5.94 mW on the
       schematic; the drawn core adds 0.22 mW of wiring, mostly on the arrays' clock nets, so 6.16 mW. Open.
     - ``stage.power_mw`` (row ``power``); note ``layout-clock-track-order``
   * - 17
     - The stage and mismatch benches drove the clock phases from ideal sources.
     - costs margin
     - Every clock phase reaches the IP through a kit buffer on its own supply.
     - ``benches/clocks.inc``
   * - 18
     - The benches took 213 CPU-minutes.
     - blocks landing
     - Converged working points, trtol of 25, the shared clock block, reltol 3e-4, 200 ps transient steps and
       KLU, with the drawn core's fingers merged into one device a set, keep the benches under 180 CPU-minutes.
     - README table, from the CI run
   * - 19
     - ra - rb stepped by about 0.2 % at the window changes 0 to 1 and 2 to 3.
     - costs margin
     - Traced to the load (the next stage's input capacitance depends on the size of each residue), not to the
       arrays; a smaller pair makes it smaller. The drawn arrays had a step of their own, about 1 mV at the change
       from window 0 to 1, from unequal unit weights in the wiring; the units now match within 0.013 fF.
     - note ``cdac-window-step``, ``layout-unit-cross-coupling``; ``stage`` residues by conversion
   * - 20
     - rppd tails do not fit at 1.14 V.
     - blocks
     - Split MOS tails over 30 ohm; least V_DS - V_DSAT 53 to 144 mV over the corners.
     - ``amp_dc.headroom_mv``, own row ``amp_headroom``
   * - 21
     - Tails without common-mode rejection move V_OFF with the held common mode.
     - blocks
     - The tails set 90 % of dV_OFF/dV_CM, which is 0.15 to 0.19 V/V; longer or more degenerated tails cost noise
       or headroom. The vcm buffers remove most of the common-mode movement that it turned into error, and the
       stage's interpolation error at tt is 0.29 mV with the core drawn.
     - ``amp_dc.voff_per_vcm``; ``make stage_cm``; notes ``amp-common-mode-offset``,
       ``bench-working-point-shunt``
   * - 22
     - Unequal loads need an equalising capacitor that costs power.
     - blocks
     - None used; the settling is linear and mirrored in B.
     - ``amp_dc``; note ``amp-offset-arrangement``
   * - 23
     - A V_GS replica for vcm at a mirror ratio of 20 settles with 133 ns.
     - costs margin
     - vcm and vrest from flipped voltage followers on 5 pF, whose loops are kept at 60 degrees of phase margin
       or more at every corner (65 to 80 degrees), with the plates released and connected.
     - ``bias_loop.pm_deg`` (own row ``bias_loop_pm``); ``stage.span_drift_pct``; note ``bias-buffer-loops``
   * - 24
     - Both plates and both T/H sides are sampled, so the noise floor is near 300 uV.
     - costs margin
     - C_H raised to 3 pF; the estimate counts both plates.
     - ``noise``

Review of the drawn core
------------------------

The drawn core and the revised plan were reviewed by reading and by the runs that the findings name. This document
carries one of its findings so far.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - what was done
     - covered by
   * - 27
     - Selects moved after ck_bot, 287 ps at ss_cold.
     - blocks
     - Comparators hold their decisions from ck_cmp's fall at 0.65 ns, each select follows one through one gate,
       comparator latch behind inverters, routed decoder cells in the stage; selects settle 117 ps or more before
       ck_bot.
     - rows ``select_margin``, ``interp_error``

Faults found in the built stage
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - what was done
     - covered by
   * - F1
     - Comparators drawn under mismatch: switching points 64 to 108 mV of x at one sigma against 88 mV of
       redundancy; mismatch row 68.1 mV.
     - blocks
     - Input units integrate on a clocked tail.
     - row ``interp_error_mismatch``, mc deck with the comparators
