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
     - ``divider`` prints ``tap_error_mv`` over 40 seeds (row ``divider_ratio``) and ``tap_settle_ns`` for a 20 mV step with the preamplifier attached (row ``tap_settle``). Both run in ``make targets`` (``doc/targets.md``), outside sign-off.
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
     - ``latch`` prints ``tau_ps`` at ss, 1.5 V and 0, 50 and 100 C (row ``latch_tau``, in ``make targets``). ``channel`` ``delay_ns`` at ss_1v50_0c.
   * - R9
     - With current-source loads the gain is 24 to 30 and the outputs swing 240 mV at 10 mV, whose square-law shift of the sensed common mode exceeds the 30 mV row.
     - likely misses output_cm
     - A res_high_po load between outp and outm sets the gain near 6 to 8 and carries no common-mode current.
     - ``preamp_ac`` prints ``gain``, ``bw_mhz`` and ``cin_ff`` with the latch attached at every corner, in ``make targets`` (``doc/targets.md``). ``channel`` ``cm_error_mv``.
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
     - The blocks hold devices only. The benches built on the core's sub-blocks include ``spice/wires/``, whose capacitors are the totals of the core's extraction on each net, put to ground.
     - ``cmfb_loop``, ``headroom``, ``preamp_ac``, ``noise``, ``rail_step`` and ``latch`` include the wire files; LVS of the core compares devices only.
   * - S4
     - The model row compares the model with a transistor delay that could be the schematic's. At ss, 1.5 V, 100 C the extracted delay is about 16% above the schematic's, so the row could pass while missing the extracted delay.
     - hides a model miss
     - The model bench lists the core among its cells and takes the comparison delays at 2, 10 and 50 mV from the whole channel on the netlist that sign-off hands it. It stops with an error unless the core's subcircuit there is flat, that is the extraction rather than the schematic hierarchy.
     - ``model`` at tt_1v80_27c, ss_1v50_100c and ss_1v50_0c; ``tests/test_model.py`` (a schematic core is refused).

Review of the first cut and the revised plan
--------------------------------------------

The first cut was measured against the specification's ranges, and the revised plan (compensated divider, headroom rule, slow-loop measurement, trim DAC and trim search) was read against the specification and the lock. Rows F1 to F8 are faults of the first cut, T1 to T5 faults of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - With res and cap high and vtrip 1.95 V the first decision after a deep droop is wrong at tt, 1.8 V, 27 C and four more crossings. At ff, 1.5 V, 100 C the tap is 0.0 mV from the reference 25 ps before the edge, where it should be +6.8 mV, because the tap lags the rail by 0.5 ns.
     - breaks per-cycle function
     - The compensated divider (F5). The five crossings are corners of ``signoff/romslice.toml``.
     - ``recovery`` and ``recovery_high`` at every corner, the five crossings among them.
   * - F2
     - The common mode 50 ps before the edge misses 30 mV at ss, 1.5 V, 0 C with vtrip 1.75 V (res and cap high) and 1.95 V (low), and grows with every femtofarad on the outputs, because the integrator holds the cycle's average while the kick is lopsided.
     - breaks output_cm
     - The compensated divider and reference filter, the layout's latch trunks kept clear of the CMFB's high-impedance nodes, four controlled-load units against the diode's two (a stronger fast path), and shorter load halves. The steps are in the design notes.
     - ``channel`` at every corner on the extracted core (row ``output_cm``); ``channel_loaded`` with 10 fF more on each output (stretch row ``output_cm_loaded``, 20 mV, in ``make targets``). Both crossings are corners.
   * - F3
     - The preamplifier's tail is in triode at both slow corners (71 mV across it against a V_dsat of 134 mV at 0 C) and carries 138 to 143 uA that follow the input common mode.
     - breaks delay and offset margin
     - A 48/0.5 pair on a 320/1 tail, with the bias diode and every vbn mirror at the tail's current density (32/1 for 20 uA).
     - ``headroom`` prints the least margin with the device's name (row ``headroom``, 50 mV, every corner).
   * - F4
     - The differential load halves are res_high_po 0.5 um wide, which the kit neither draws nor models as a fixed width.
     - breaks the layout
     - 0.69 um halves, drawn by layout/core.py.
     - LVS of the core (``signoff/core.toml``).
   * - F5
     - The tap lags the rail by 0.46 to 0.54 ns, so on a 75 mV/ns edge the channel decides on a rail 20 to 35 mV stale, and vref is pulled by the pair's common source.
     - breaks per-cycle function
     - A MIM across each section with C_top R_top = (C_bot + C_tap) R_bot, C_bot about 8 C_tap so the fast ratio holds within 0.7% at both cap corners (0.9967 to 1.0066 of 0.55 in the sign-off run of ``bash .ci/run`` on commit aaeb5fa), and 3.6 pF of MIM on vref (refcap).
     - ``rail_step`` (row ``rail_step``, 100 ps either way, and stretch row ``divider_fast_ratio``, 1%).
   * - F6
     - Another 40 seeds gave an offset sigma of 5.75 mV, 4% under the limit.
     - thin margin on offset_sigma
     - The 48/0.5 pair. The sign-off run of ``bash .ci/run`` on commit aaeb5fa reads 3.65 mV on the schematic core, which meets the 5.0 mV design target and misses the 3 mV stretch (design notes).
     - ``offset`` over 40 seeds at 1.5 V (rows ``offset_sigma`` and ``offset_sigma_stretch``).
   * - F7
     - ``cmfb_loop`` breaks only the fast path, so the slow loop through vbp is never shown stable.
     - hides a phase-margin miss
     - The bench breaks vcmc and vbp in turn, each with the other closed, in both latch states, and pm_deg is the lowest margin over every downward unity crossing.
     - ``cmfb_loop`` at every corner; ``tests/test_loop.py`` (a synthetic band-pass return ratio, two crossings in one loop, a loop under unity, both orders).
   * - F8
     - The integrating capacitor, an NMOS gate at about 0.39 V at ss, 1.5 V, 0 C, gives 0.14 pF where its comment states 0.3 pF.
     - moves the slow loop's zero
     - A 0.3 pF MIM.
     - ``cmfb_loop`` at every corner.
   * - T1
     - A 6-bit DAC cannot hold a 0.7 mV step and a 25 mV reach, because its input-referred step moves by 1.2 between ss at 0 and 100 C.
     - breaks calibration
     - A 7-bit DAC with code 64 as zero.
     - ``trimdac`` (rows on step_mv, range_mv and dnl_lsb at every corner).
   * - T2
     - A search that sets each bit on top of the old code keeps stale low bits.
     - breaks every calibration after the first
     - Each search loads 1000000, rst_n clears the whole state, a cal edge restarts the search.
     - ``trim_logic`` (two searches back to back with targets 11 to 13 codes apart, cal again mid-search and on the last bit's final phases, rst_n mid-search, offsets beyond the reach at both ends); the planted fault ``tests/faults/trim_stale_bits.patch``.
   * - T3
     - The headroom rule cannot hold at the first cut's sizes, and the larger pair costs delay, input capacitance and a pole on vref.
     - breaks headroom, then delay and recovery
     - The sizes of F3, the compensated divider sized for the larger pair, and the reference filter.
     - ``headroom``, ``rail_step``, ``recovery`` and ``channel`` delay on the extracted core, every corner.
   * - T4
     - With the integrator closed, the return ratio at vcmc is band-pass, so a reader that takes the first crossing reports a margin that has nothing to do with the fast loop.
     - could hide a phase-margin miss
     - As F7.
     - As F7.
   * - T5
     - The search's timing was planned on one slow library, and its current on a clock that never stops.
     - hides a setup miss
     - Both slow libraries and the fast one in the flow, each timed on its own after routing; the search gates its clock once done.
     - ``trim_flow`` (setup, hold and violations over the three libraries, and the vccd current while searching and once done from the flow's power report).

Findings while building the trim search
---------------------------------------

These were met while the search logic, its flow and its benches were built. Each names the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - The vote threshold of 4 out of 8 was exercised only where noise split the votes, so a threshold of 5 or 3 passed the first bench.
     - hides a search fault
     - Cases that drive the flag from a fixed pattern with exactly 4 and exactly 3 low votes a bit (all bits kept, all cleared).
     - ``trim_logic`` (``four_of_eight``, ``three_of_eight``); thresholds of 3 and 5 were planted by hand in a copy and caught.
   * - B2
     - The first flow run left 7 ps of setup slack at ss, 1.60 V, -40 C, and one or4 cell took 1.25 ns there. Its clock tree put six clkbuf_8 on the free clock, which drew 178 uA once done.
     - thin margin, current once done
     - One-hot bit pointer, a thermometer vote tally whose eighth vote passes one gate, no gates of three or four series PMOS, the clock gate and one buffer placed in the RTL with nothing but the gate on the free clock.
     - ``trim_flow`` (setup slack and vccd_done_ua).
   * - B3
     - The plan budgeted the search at about 0.25 mA while it runs and leakage once done. The routed logic has 42 flip-flops, whose clock pins take most of 0.59 mA while it searches, and the clock gate's own clock pin still toggles once done (35.5 uA at 400 MHz in the flow's power report at tt, which also counts the stopped gated net; 25.8 uA with the smallest gate cell, which left less setup slack).
     - current budget
     - None in the logic: the searching current lasts 210 ns a calibration, and stopping the gate's clock needs the system's clock gate. The README gives both figures beside idd_ma.
     - ``trim_flow`` (vccd_search_ma, vccd_done_ua).
   * - B4
     - The model bench's first stimulus put its overdrive levels about vtap = vref. A channel with a systematic offset of more than 2 mV, such as the planted divider slip (switching point 10.3 mV low), would then decide the same way at 2 and 4 mV, and the bench would give no delay. This was found by reading the bench, before any such run.
     - bench gives no figure
     - The levels of the channel and of the model sit about the switching point that the bench's block run finds first.
     - ``model``; the planted fault ``tests/faults/divider_unit_length.patch`` (``ramp_latency`` 22 ns against 5 ns).

Review of the drawn core, the trim search and the model
-------------------------------------------------------

The channel with its drawn core was measured outside its own benches (supply steps, loaded flags, mismatch on the common mode, an audit of the layout against its extraction), and the plan then gained supply-step rules, output stages, fingered schematics and a power-down. Rows G1 to G8 are faults of what was built, U1 to U5 faults of the revised plan. This issue covers G1 to G5, G8 and U1 to U4; G6, G7 and U5 belong to the trim DAC's redesign and the hysteresis mode.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - G1
     - A 50 mV step of vdda in 1 ns moved the output common mode by up to 202 mV at ss, 1.5 V, 0 C, with a wrong decision, because the integrating MIM held vbp to vssa.
     - breaks function
     - The integrating MIM returns to vdda, the fixed loads' source, and the bias filter's capacitor stays on vssa, the mirrors' source. Start-up was run again.
     - ``vdda_step`` at every corner (rows ``supply_step``, ``supply_step_delay``, stretch ``supply_step_cm``) at three clock positions, all five in ``make targets``; ``startup``; the planted fault ``tests/faults/integrator_on_vssa.patch``.
   * - G2
     - With 50 fF on the flags the delay reached 1.32 ns at ss, 1.5 V, 0 C.
     - breaks delay with a real load
     - An 8/4 inverter on each pin from the latch's opposite node, and every channel bench loads both pins with 50 fF. Two inverters on each StrongARM output ahead of the NAND gates were added later, for the hysteresis in the design notes, and the NAND gates' pull-ups grew to 6 um so a decision 1 mV from the calibration point still reaches both pins before the clock falls.
     - ``channel`` (row ``delay``) and every other channel bench, with 50 fF on each flag.
   * - G3
     - The drawn fingers fell in other model bins than the schematic's single devices.
     - hides misses on every sub-block row
     - Every drawn device is written as its fingers, one instance each, with the junctions as drawn, and ``layout/core.py`` draws one instance a finger and refuses junctions that differ from its own.
     - ``headroom``, ``cmfb_loop``, ``noise`` and ``offset`` in sign-off, ``preamp_ac`` in ``make targets``, on the fingered schematics; LVS of the core.
   * - G4
     - A dummy of the pair's row took the whole tail diffusion in the extraction (80.9 um² more than drawn).
     - distorts extracted figures
     - The pair's dummies are devices of the schematic with gate and outer end on vssa, and a plain dummy lies wholly on its rail.
     - A one-off comparison of the extraction's junction areas with the schematic's, per net (equal, 77.04 um² on the tail); the planted fault ``tests/faults/layout_dummy_gate.patch`` in ``signoff/core.toml``.
   * - G5
     - clk ran off the StrongARM's centre line, the sense and vcmc trunks beside one output each, and no tap ring surrounded the pair.
     - weakens margin
     - clk on the centre line, vcmc and sense as mirrored trunk pairs, a tap ring around the pair and the CMFB row.
     - Systematic offset with mismatch off, schematic against extracted, before and after (design notes): the layout's share went from -0.33 to +0.054 mV.
   * - G8
     - Under mismatch the output common mode left its target by up to 58 mV.
     - weakens margin
     - The slow path's pair at 0.7/1, its reference 0.725 wide so the sampled common mode is centred on its target, and the midpoint mirror at L 0.5. Two larger slow paths were tried and broke the loop's margin or the reference's headroom (design notes).
     - ``channel`` with 20 samples at tt (row ``output_cm_mismatch``), met at 8.7 to 22.6 mV over the 20 samples in the CI run of 05f4534 (extracted core), near its limit because of the spread (design notes).
   * - U1
     - In power-down the outputs floated up on leakage and drew 88 uA.
     - breaks the standby row
     - vbn, outmid and, through the load halves, the outputs go to vssa, vbp and vcmc go to vdda.
     - ``powerdown`` (rows ``standby`` at tt and ``standby_hot`` at ff, 1.95 V, 100 C).
   * - U2
     - Wake-up through the filter and a reconnected divider took 150 to 300 ns, and a first right decision would have hidden it.
     - breaks the wake-up row and hides the miss
     - The divider stays connected, a timed boost and a filter bypass bring vbn back, and a sink switched from outmid pulls vbp down; wakeup_ns is the time after which every decision is right.
     - ``powerdown`` (rows ``wakeup``, stretch ``wakeup_target``, ``powerdown_wrong``).
   * - U3
     - en low during a search would have finished it on a wrong code, and cal right after en would have voted on a settling channel.
     - breaks calibration in use
     - The search ignores cal for 48 clocks after en and rst_n, and en falling stops it, shows the code held before it and leaves done low.
     - ``trim_logic`` (en falling after 1, 30 and 83 clocks, cal during the wake-up count); ``trim_flow`` run again.
   * - U4
     - Gating only flag would have left flag_n low through a power-down and raised flag at wake-up with no decision behind it.
     - breaks the outputs, false flag
     - The SR latch itself is cleared while en is low, and droop_n is held high at wake-up until the outputs are up, by two 1 um PMOS fingers that win against the StrongARM at ff, 1.95 V, 0 C (one 1 um device did not, design notes).
     - ``powerdown`` (row ``powerdown_flags``).
