Design review
=============

The plan of the channel was reviewed before any circuit was drawn, and a second reading of the plan against the specification followed. Each row gives the failing case as found, its severity, what the design does about it and the test or run that covers it. The runs are the benches of ``signoff/romslice.toml`` unless the row names another command.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The StrongARM node above the device driven by outp falls on a droop. An SR latch set from a node named after the input side clears flag on every droop, so every decision is wrong.
     - breaks function
     - The StrongARM outputs are named by meaning. droop_n (above the outp-driven device) sets flag and clear_n resets it.
     - ``channel`` opens with 10 clocks at -50 mV (flag must be 1) and 10 at +50 mV (flag 0), all counted in ``wrong``.
   * - R2
     - Minimum-width divider units (0.35 um) give a tap error of 8 to 9 mV sigma, and 2.85 um units add about 110 fF at the tap.
     - breaks offset_sigma
     - Units of 1.41 by 7.5 um (2.0 kOhm at tt). The 3 mV stretch row needs a compensated divider or the later trim.
     - ``divider`` prints ``tap_error_mv`` over 40 seeds (row ``divider_ratio``) and ``tap_settle_ns`` for a 20 mV step with the preamplifier attached (row ``tap_settle``).
   * - R3
     - Kickback steps the output common mode by 30 to 50 mV at every rising edge, so a start-up test on the continuous waveform never settles.
     - likely misses startup
     - The common mode is sampled 50 ps before each rising edge for ``cm_error_mv`` and ``settle_ns``. Kickback is counted in the latch overdrive.
     - ``channel`` prints ``cm_sampled_min_mv`` and ``cm_eval_min_mv`` (the minimum while the latch evaluates) at every corner. ``startup`` at every corner. Reader cases in ``tests/test_commonmode.py`` (spikes between samples, late drift, no sample).
   * - R4
     - Timing the first SR output to move hides the second NAND gate, 50 to 100 ps at ss and 1.5 V.
     - hides a delay miss
     - Each cycle's delay is the later of flag and flag_n completing 90% of its swing.
     - ``tests/test_delay.py``: flag_n at 0.80 ns and flag at 0.92 ns in both orders give 0.92 ns.
   * - R5
     - Both StrongARM outputs dip together while the latch integrates. If the dip crosses the NAND threshold, flag and flag_n rise together and the latch resolves by a race.
     - weakens margin
     - The SR inputs switch well below the common dip (a strong bottom NMOS in each NAND stack).
     - ``yield`` holds each sign for two clocks and counts a flag that crosses half the supply in a held cycle as wrong. ``latch`` prints ``dip_v``. ``channel`` at ff, 1.95 V, 0 C.
   * - R6
     - A bisection step whose transient stops early keeps the previous decision and shifts the offset by up to 40/2^(k-1) mV at step k.
     - breaks offset_sigma
     - Each step destroys the previous plots, alters the input source with no reset and runs 12 clocks, deciding on the last 4 (6 clocks left the threshold drifting, see the design notes). A step that stops early or whose decisions disagree fails the seed. Two end checks, then 10 steps.
     - ``tests/test_bisection.py`` (no decision raises, disagreeing decisions raise, one seed twice gives one offset, a deck that stops early exits non-zero). ``offset`` reads the threshold of the tap-side input device at zero input before and after the search and fails the seed if it moved.
   * - R7
     - With loads nearly off after a saturating droop, the low output recharges at about 22 uA and misses the next edge.
     - breaks per-cycle function
     - The fixed load parts stay on at every input, and the slow path senses the linear midpoint of the outputs, so the common mode is held while one output is cut off. I_T (20 uA) is also at least half of I_L0 (20 uA).
     - ``recovery`` (20 clocks at 0.7 vtrip, then +10 mV) with its own rows at every corner.
   * - R8
     - At ss, 1.5 V, 0 C the latch regenerates near weak inversion, with a time constant near 150 ps against 40 ps at 100 C.
     - likely misses delay and yield
     - The latch and the SR latch are sized at ss, 1.5 V, 0 C first. The SR input load stays below the latch node capacitance.
     - ``latch`` prints ``tau_ps`` at ss, 1.5 V and 0, 50 and 100 C (row ``latch_tau``). ``channel`` ``delay_ns`` at ss_1v50_0c.
   * - R9
     - With current-source loads the gain is 24 to 30 and the outputs swing 240 mV at 10 mV, whose square-law shift of the sensed common mode exceeds the 30 mV row.
     - likely misses output_cm
     - A res_high_po load between outp and outm sets the gain near 6 to 8 and carries no common-mode current.
     - ``preamp_ac`` prints ``gain``, ``bw_mhz`` and ``cin_ff`` with the latch attached at every corner. ``channel`` ``cm_error_mv``.
   * - R10
     - A single load mirrored from vcmc cannot give both the loop gain and the phase margin at ss, 1.5 V, 0 C.
     - breaks cmfb_phase_margin or output_cm
     - Each load is split into a fixed part and a smaller part controlled from vcmc. The fixed part's gate is held by a slow integrating path, so the static error no longer rests on the fast loop's gain, and the fast path uses 2/0.15 um PMOS units to keep its poles near 1 GHz.
     - ``cmfb_loop`` prints ``pm_deg``, ``ugf_mhz``, ``dc_gain_db`` and ``p2_mhz`` at every corner. ``channel`` ``cm_error_mv``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The tracking diodes were not in the common-mode loop. vcmref drove no device, so the outputs were held against a bias-mirror current and the diodes only gave the number that the error was measured from.
     - defining technique missing
     - A reference pair, matched to the sense pair and gated by vcmref, sinks the I_T share at vcmc. Only I_L0 comes from vbn. The slow path's reference device is on vcmref too.
     - ``cmfb_track`` moves vcmref with a small injected current and prints how far the output common mode follows (row ``cmfb_track``).
   * - S2
     - Recovery was tested only out of a droop. From a quiet high rail (1.95 V with vtrip 1.6 V) the preamplifier saturates the other way, and a clamp of one diode would pass the droop case and miss this one.
     - breaks per-cycle function
     - The fixed load parts keep both outputs recharging in either saturated state.
     - ``recovery_high``: 20 clocks at 1.95 V with vtrip 1.6 V, then 10 mV below the threshold; the first flag must be right within 1.2 ns (rows ``recovery_high`` and ``recovery_high_delay``).
   * - S3
     - Once the core is drawn, the wire-load capacitors are removed and ``cmfb_loop`` would run on sub-blocks with no wire capacitance, reading about 59 degrees where the wired loop has about 51.
     - hides a phase-margin miss
     - Not built yet. The rule is written against the layout item in ``signoff/pending``: the schematic sub-blocks keep their wire loads outside the LVS netlist, updated from the extraction.
     - none yet
   * - S4
     - The model row compares the model with a transistor delay that could be the schematic's. At ss, 1.5 V, 100 C the extracted delay is about 16% above the schematic's, so the row could pass while missing the extracted delay.
     - hides a model miss
     - Not built yet. The rule is written against the model item in ``signoff/pending``: the comparison delays at 2, 10 and 50 mV come from the channel with the extracted core, and the bench fails if that netlist is missing once the core is drawn.
     - none yet
