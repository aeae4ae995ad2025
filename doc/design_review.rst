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
