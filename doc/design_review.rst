Design review
=============

One row for each finding of *Design review of the architecture, round 1* (O, L and
B), for each case of the second review of the plan (R2), and for each finding of the
design review's round 2 (D1, F1, M1 to M5), of its second reader on the Ceff driver
(C1 to C5) and of round 3 on the driver's R and CI's sample (D3-1 to D3-5), D4-4 of round 4 on review survivors, and I41 and I42, filed cases of the kit domain's corners and of the constraint tables between their index points. The failing case is the review's own, and its figures are the review's
estimates unless the row names a run of the project. Severity is high where a claimed figure or a shipped file would be
wrong, medium where a budget or a miss would be hidden, and low otherwise.

The covered-by column names the pytest node ids and runs that show the fix. What is
not built yet is named by its row in ``signoff/pending``. The second review's cases
were first run as the shortest simulation that shows each, by
``tests/cases/review2/run_review2.py``; their figures are in
``reports/review2_cases.md`` (ngspice-45 runs of 2026-12-19).

``tests/test_review.py`` reads this table and fails on a parse warning, a missing
row, an empty cell, an unknown severity, a node id that pytest cannot collect or a
pending row that the list lacks.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - O1
     - dfrtp_4, 3 x 1 mm met1, two buf_8, edfxtp_1 at tt. An INTERCONNECT entry taken
       as the model time less OpenSTA's own cell delay makes OpenSTA with the SDF sum
       back to the model, and an entry can go negative.
     - high
     - INTERCONNECT entries from the model alone: the stage's far-end time less the
       same driver model's pin time (architecture, section 10). One entry is checked
       against ngspice deck (a).
     - Not built: pending row brief:paths:sdf.
   * - O2
     - sky130 drivers sit at Rtr/Z0 of about 15 (buf_8) to 84 (dlclkp_2). The paper's
       ramp term 0.25 (1 + Rtr/Z0) Trise then gives about 1 ns for dfrtp_4, where a
       ramp into RC adds about Trise/2.
     - high
     - The driver is the Ceff Thevenin of each stage, from the cell's own tables (see
       D1), checked on six lines no fit saw. The path model uses sets fitted per layer
       class on the kit domain, whose Rtr and Trise ranges cover every Rd and the
       Trise of every served unseen-line stage with a margin.
     - The unseen lines by ``netcorr char`` (driver report);
       tests/test_kit_lines.py::test_uncovered_just_past_each_end and
       tests/test_ladder.py::test_closed_form_against_ngspice; signoff's spec rows
       lines_kit_local, lines_kit_intermediate and lines_kit_global on the committed sets.
   * - O3
     - If every path misses, "each claimed path within 10 %" holds over zero paths.
       The 0.377 patch in the paper's set never reaches a fitted-set path figure.
     - medium
     - At least 5 claimed paths per corner. Each fault names a committed, claimed path
       whose shift is at least twice its margin. The 0.377 patch sits where the model
       applies the coefficient, and the fault's build does not refit.
     - The one place the model applies the distributed coefficient:
       tests/test_model.py::test_distributed_coefficient_has_one_place. Not built:
       pending rows brief:paths:gate and brief:fault:distributed_0377.
   * - O4
     - 6 mm of minimum-width met1: (39) gives about 8 repeaters, where the optimum
       with buf_8's own 90 to 120 ps counted is about 3. h Co of buf_8 comes to about
       14 fF against a real 7 fF.
     - high
     - Candidates are scored by the path model over k = 0 to ceil(k_opt) + 1 and every
       drive strength, each with its own Rtr, input capacitance and t0. Ro and Co come
       from a joint fit across buf_1 to buf_16, with its residual.
     - The joint Ro, Co by ``netcorr char`` (driver report) and
       tests/test_joint.py::test_hand_check_of_one_ro_and_one_co. Not built: pending
       row brief:repeaters:selection.
   * - O5
     - dlclkp_2 GCLK, 1.5 mm of met2, four flops. A CLK pin is no endpoint, with an
       ideal clock the latency is 0 (error -100 %), and no write_path_spice deck exists.
     - high
     - create_clock on the port and set_propagated_clock. Each Q goes to an output
       port with set_output_delay. The delay is the arrival at ffN/CLK less the
       gate's CLK, and deck (c) is written from ffN/CLK.
     - Not built: pending row brief:paths:opensta.
   * - O6
     - ss used nominal wires. Magic's ngspice(hrhc) style raises met1 from 125 to
       145 mohm/sq and from 25.8 to 35.7 aF/um2, so slow wire delay was understated by
       about 15 to 40 %.
     - high
     - tt extracts with the ngspice() style and ss with ngspice(hrhc). Every report
       prints the style.
     - tests/test_wires.py::test_hrhc_gives_more_r_and_c_than_nominal and
       tests/test_wires.py::test_met1_r_and_c_by_hand, which checks each corner against
       the tech file's own variant values; the wire report of ``netcorr wires``.
   * - L1
     - rL/Z0 = 5, Rtr/Z0 = 1, CL/cL = 0.1, step input: ladder 309.5 ps, LTRA with
       default settings 396.4 ps, LTRA at a 0.01 ps step 309.0 ps. A ringing point
       fails "N and 2N within 0.1 %" and was dropped silently.
     - medium
     - The converged ladder is the truth and LTRA, with REL, ABS and step set, its
       cross-check. A held-out point that disagrees or does not converge fails the
       bench. Training misses are listed and counted. A step whose crossing lies on
       the line's front does not converge by N = 800 (seen_step_8 gives 1.00593 tf at
       N = 1600 and 1.00464 tf at N = 3200, still 0.13 % apart). There LTRA decides,
       its step halved from tf/100 until two agree within 0.1 %, and the exact line is
       its cross-check within 0.5 % (see M2). On heavily damped kit lines LTRA, refined,
       can miss a converged ladder by just over 1 % (local_heldout_34 at tt: 887.40 ps
       against the ladder's 897.49 ps and the exact line's 897.49 ps). There the exact
       line checks the ladder instead, within 0.5 %. That rule was added when the tt
       study showed the point undecided, before any fit judged a held-out point.
     - tests/test_lines.py::test_decide,
       tests/test_lines.py::test_convergence_rule_at_its_limit,
       tests/test_lines.py::test_undecided_heldout_point_fails_the_bench,
       tests/test_kit_lines.py::test_ltra_decides_where_the_ladder_does_not_converge,
       tests/test_kit_lines.py::test_ltra_steps_that_never_agree,
       tests/test_kit_lines.py::test_exact_line_against_ltra_at_its_limit and
       tests/test_kit_lines.py::test_exact_line_checks_a_ladder_that_ltra_misses;
       signoff's benches lines_paper and lines_kit.
   * - L2
     - Minimum-width met1 over the paper's ranges: 9 to 430 um, tf 0.06 to 2.8 ps,
       delays under 10 ps. The bound is nearly always 2 ps, and max-to-min is caught
       by rounding.
     - medium
     - The paper domain runs at a stated scale, tf = 50 ps. The max-to-min line is
       named with a branch gap of at least twice its bound (rL/Z0 = 0.3,
       Rtr/Z0 = 0.25, CL/cL = 0).
     - tests/test_lines.py::test_named_line_branch_gap; the line is simulated by
       signoff's bench lines_paper and judged by its spec row lines_paper_named_line,
       which signoff's fault max_to_min must fail (15.0 times the bound in run K of the
       budget document).
   * - L3
     - Doubling the output-stage L in the copied cell netlist leaves the deck text as
       it was. The cache hits, the Liberty does not move and the fault escapes. A
       changed kit file is served stale.
     - high
     - The cache key hashes the ngspice identity, the deck and every file ngspice
       reads, included files of included files among them. The fault changes only
       characterisation's netlist copy.
     - tests/test_runner.py::test_cache_follows_nested_includes,
       tests/test_runner.py::test_copied_file_is_hashed,
       tests/test_runner.py::test_ngspice_identity_is_in_the_key, and signoff's fault
       channel_length, caught by arcs in every ``.ci/run``.
   * - B1
     - The path bench (20 paths, 2 corners, 5 decks, about 13 s each) takes about
       22 min on 2 cores. Three path faults rerun it in copies and fault 3 rebuilds
       characterisation twice, about 110 min in faults alone.
     - medium
     - One deck-hash cache in ``build/cache``, copied with the build. A fault's build
       remakes only what its patch touches. Per-fault cold-clone times go in the
       budget document.
     - Signoff's fault channel_length in ``.ci/run``: its patch changes the netlist
       copies of buf_8 and clkbuf_8 alone, so its build re-simulates those two and
       hits the copied cache for the other ten; its time is in ``doc/budget.rst``.
       The max_to_min faults rebuild nothing and rerun the line benches on the copied
       cache. Not built: pending rows brief:fault:distributed_0377 and
       brief:fault:spef_x1000.
   * - B2
     - An 8-minute study with no corner in it runs at tt and at ss, and three
       identical scale-free class copies triple it.
     - medium
     - lines_paper runs once with no_corners. lines_kit runs per corner on the kit
       domain.
     - The benches lines_paper (no_corners) and lines_kit (tt and ss) of
       ``signoff/netcorr.toml``.
   * - B3
     - A ladder at N = 1600 with a step of tf/(4N), saving all nodes, takes 34.6 s
       and 1.48 GB. N = 3200 takes about 140 s and 6 GB.
     - medium
     - Decks save only v(src) and v(far). N stops at 800 by count. The ladder steps
       at tf/(4N) and LTRA at tf/100. Point counts are set from the measured cost, and
       the paper domain's 600 training points run under ``make fit``, out of CI.
     - The decks of ``netcorr lines``; their cost is in the budget document, which
       also gives the line stages' overrun of their share. A ladder at N = 3200 that
       saves two nodes took 114 s and 3.7 GB for one point.
   * - B4
     - 333 constraint points a corner, about 12 bisection steps each, at 2 corners:
       8,000 runs, and at 8.25 s a process start, 9 hours on 2 cores.
     - medium
     - Corner models by one ``.include`` file listed from the ``.lib`` section. Many
       points per process by alterparam and reset. A lockstep secant search for the
       constraints. CI rebuilds every table that lines, paths and signoff read.
     - tests/test_char.py::test_model_include_equals_the_lib_section, and the start-up
       run given in ``doc/budget.rst``; the lockstep search of dfrtp_4's constraints, a
       process a case and clock transition in each round:
       tests/test_seq.py::test_search_finds_each_least_passing_time and the second
       simulation of each table in the flop report, which holds the latch's and the
       clock gate's searches too.
   * - B5
     - With 1000 times the capacitance the clean window's measure fails, an error and
       no catch. A 400 ns window ran past 60 s a deck, over 40 decks.
     - medium
     - Deck (c) runs on (b)'s fixed window. The cross-check reads (c)'s far-end
       voltage at (b)'s 50 % time, so the fault fails by value.
     - Not built: pending row brief:fault:spef_x1000.
   * - R2-1
     - One set of (25) cannot meet 5 % on held-out points over the paper domain,
       because its ramp term depends only on Rtr/Z0 and Trise.
     - high
     - The case holds for one set, for another reason than the one stated: steps that
       cross just after the line's front (seen_step_11, rL/Z0 1.50, Rtr/Z0 0.98,
       crosses at 1.147 tf). The single minimax set holds 1.03 of the bound on the
       fresh held-out points; the gate judges the three sets cut on the first front's
       height, which hold 0.66 (fit report).
     - ``make fit`` (fit report); signoff's spec row lines_paper_fit;
       tests/test_fit.py::test_minimax_recovers_the_known_set_from_every_start.
   * - R2-2
     - A Thevenin of 750 ohm into a distributed RC line with rL = 4 Rtr. The lumped-pin
       INTERCONNECT entry is 1.559 T against 2.101 T from pin to far end, 25.8 % short.
     - high
     - The pin time comes from the same Thevenin driving the line's RC pi model. The
       most resistive path's entry is checked against ngspice deck (a).
     - run_review2.py case 2 (second review report). Not built: pending row
       brief:paths:sdf.
   * - R2-3
     - dlclkp_2 gating at tt. A push-out criterion cannot judge an edge where GCLK must
       stay still, and "no 50 % crossing" accepts a runt. No runt was found in 271
       points, but near the boundary GCLK makes a full edge up to about 1.4 ns late.
     - high
     - A quiet-output constraint is judged by a peak-excursion limit of 10 % of Vdd
       over a window that covers the latch's resolution, found by bisection, and
       push-out where an edge is expected. RESET_B removal with D = 1 is simulated
       with the sequential cells.
     - run_review2.py case 3 (second review report). Every constraint where the output
       must stay still takes the rule: dlclkp_2's GATE low across CLK's rise and its CLK
       low pulse, dlxtp_1's hold, dfrtp_4's removal over two histories (the clock pulsed
       under the clear, or idle since it came) and edfxtp_1's DE where only a violation
       shows, the window at least 2 ns from the edge:
       tests/test_quiet.py::test_a_still_low_output_holds_to_its_limit,
       tests/test_quiet.py::test_a_still_high_output_holds_to_its_limit,
       tests/test_quiet.py::test_a_window_that_ends_before_a_late_edge_fails and
       tests/test_quiet.py::test_quiet_points_measure_their_window_and_moving_ones_do_not;
       the second simulation of each table in the flop report (the excursion above and
       below the value). What changed, named run at 873e679 against the one at 965813b:
       dfrtp_4's removal tables at tt and ss by 0.0 ps at every point, each try falling on
       the same side under both rules (at the checked point Q stays within 0.1 % of Vdd
       5 % above the value and makes a full edge 5 % below it); edfxtp_1's DE fall setup
       at ss by +1.2 ps at the 10 ps, 10 ps point (220.8 ps), a runt under 50 % that the
       old rule passed.
   * - D1
     - One Thevenin resistor per pin, edge and slew follows neither the cells'
       transition nor a shielded line: all 24 drivers missed met3 at 2000 um, buf_1
       fall by -21.4 %.
     - high
     - The Ceff Thevenin per stage from the cell's own tables (Dartu, Menezes and
       Pileggi): Rd from the transition slope, Ceff of the line's RC pi model at a
       fixed point. Six unseen lines from Ceff/C about 0.2 to 1, at every input-slew
       bin and off the grid, both corners. The plain Thevenin is reported beside it.
       The most shielded line, min-width met2 at 3000 um, still misses for several
       cell edges; each is left out of the driver models and listed.
     - The unseen lines by ``netcorr char`` (driver report);
       tests/test_ceff.py::test_thevenin_reproduces_the_table_at_a_lumped_load,
       tests/test_ceff.py::test_ceff_falls_as_the_line_resistance_grows,
       tests/test_ceff.py::test_stage_against_a_second_simulation and
       tests/test_ceff.py::test_verdict_on_a_delay_just_past_its_bound. Misses: a
       pending row for each cell edge and corner left out, such as
       brief:drivers:sky130_fd_sc_hd__buf_8/tt/fall.
   * - F1
     - Least squares cannot hold a worst-error gate: heldout_step_11 +8.7 % with one
       set, kit_global_tt training 1.63 of the bound, three kit domains whose branch
       rounds never settle.
     - high
     - A minimax linear program with branch rounds whose worst ratio never rises,
       physical bins, fresh held-out seeds. On the fresh held-out points the binned sets
       hold 0.66 of the bound in the paper domain and 0.27 to 0.94 in the kit classes.
     - Signoff's spec rows lines_paper_fit, lines_kit_local, lines_kit_intermediate,
       lines_kit_global and lines_kit_refit;
       tests/test_fit.py::test_the_worst_ratio_never_rises_over_rounds,
       tests/test_fit.py::test_the_last_set_is_feasible_in_the_next_round,
       tests/test_domains.py::test_the_committed_paper_sets_carry_the_current_stamp and
       tests/test_pending.py::test_fit_gate_on_the_list_fails.
   * - M1
     - buf_8 rise on met2 at 3000 um: with a lumped pin time the INTERCONNECT entry is
       29 % short.
     - high
     - The pin time is the near end's 50 % time of the stage's Ceff Thevenin driving
       the line's RC pi model, which the Ceff stage gives.
     - The pin time against ngspice in the driver report's hand check, and
       tests/test_ceff.py::test_stage_against_a_second_simulation. Not built: pending
       row brief:paths:sdf.
   * - M2
     - Step point rL/Z0 1.6, Rtr/Z0 1.0, CL/cL 0.002: a lumped LC ladder overshoots its
       front for every N, so it cannot cross-check LTRA where LTRA decides.
     - high
     - Where LTRA decides, its cross-check is the exact line in the Laplace domain.
       The point crosses at 1.1683 tf on the exact line, not near 1.25 tf as the review
       estimated; LTRA at tf/1600 gives 1.1681 tf and the ladder at N = 800 1.0121 tf.
       In the paper study LTRA decides 81 points, within 0.10 % of the exact line.
     - tests/test_exact.py::test_front_overshoot_point,
       tests/test_exact.py::test_front_overshoot_against_ltra,
       tests/test_exact.py::test_ramp_point_against_ngspice and
       tests/test_exact.py::test_lossy_front_by_hand; the committed point
       tests/cases/lines/front_overshoot.json.
   * - M3
     - On 2 cores the kit study, the paper held-out points and the path cells overrun
       their shares, 61.9 minutes before the constraint searches.
     - medium
     - Shares redrawn, and CI runs the specification's fixed sample of cells; the
       full library in a named run. Here CI characterises buf_8, clkbuf_8 and the
       paths' cells (buf_8, clkbuf_8 and dfrtp_4 at tt, their tables and drivers at
       ss), with the unseen-line checks at four input slews, and the other drive
       strengths' driver models on three slews and four loads
       (``make char-sample``); ``make char`` and signoff/netcorr_full.toml build and
       sign off the full library (row D3-3).
     - The stage times in the budget document (runs N, O and P);
       tests/test_ceff.py::test_check_slews_every_and_ci,
       tests/test_char.py::test_sample_grid_is_refined_only_when_asked,
       tests/test_pending.py::test_row_of_a_sampled_cell_is_not_stale.
   * - M4
     - Every ss chain misses 10 % and is listed: the chain gate judges nothing and
       passes.
     - medium
     - At least one claimed chain per class and corner and 5 per corner; a listed
       chain that passes fails CI.
     - Not built: pending row brief:repeaters:selection.
   * - M5
     - met5 at 6 mm with buf_16 is best unrepeated, at rL/Z0 1.45 where the global class
       was fitted to 1.21.
     - medium
     - The kit domain's lengths reach the longest segment of the repeater and path
       lines, with a failing test.
     - The unseen lines' lengths:
       tests/test_kit_lines.py::test_uncovered_unseen_line_length. The kit domain's
       lengths now reach 6000 um, the repeater study's longest line. Not built: the
       test against the repeater lines, pending row brief:repeaters:selection.
   * - C1
     - Ro from the transition slope is about 30 % low: k of (39) 13 to 23 % high.
     - high
     - Ro/h is the delay slope's resistance, (d delay / d C) / ln 2, in a joint fit
       across the drive strengths; Rd stays inside the Ceff Thevenin.
     - The joint fit by ``netcorr char`` (driver report);
       tests/test_joint.py::test_delay_slope_within_the_residual_of_each_buffer and
       tests/test_joint.py::test_hand_check_of_one_ro_and_one_co.
   * - C2
     - The next stage's slew by root sum of squares leaves out the charge of C - Ceff:
       buf_8 fall on 2 mm met3 -27 %.
     - high
     - The far-end transition of the stage's Ceff Thevenin driving the line, in the
       ladder's closed form, judged by its effect on the receiving cell's delay (2 %).
       It comes out slow on every line, most on the shielded ones, and a cell edge
       whose effect passes 2 % is left out and listed.
     - The far-end transition against ngspice by ``netcorr char`` (driver report);
       tests/test_ceff.py::test_transition_effect_just_past_its_bound and
       tests/test_ceff.py::test_verdict_on_an_effect_just_past_its_bound.
   * - C3
     - The unseen-line checks were not in the budget: 6 to 27 minutes on 2 cores for
       the path cells.
     - medium
     - Every line and input slew of a cell and corner in one ngspice process; four
       slews in CI, every slew in the main job's run.
     - The driver stage's cost in the budget document (run J);
       tests/test_ceff.py::test_check_slews_every_and_ci.
   * - C4
     - buf_1 rise on 2 mm met3 with a load axis ending at 130 fF: a clamped Ceff of
       170 fF gave -21 % and forced Trise to 0.
     - high
     - A Ceff or input slew off the table's axes, a Thevenin faster than a step, or a
       stage that does not settle in its counted rounds is an error, never a clamp.
       A far-end transition off the slew axis is counted as a stage the model refuses.
     - tests/test_ceff.py::test_ceff_just_past_the_load_axis,
       tests/test_ceff.py::test_slew_just_past_the_slew_axis,
       tests/test_ceff.py::test_stage_that_cannot_settle_in_its_rounds_fails and
       tests/test_ceff.py::test_transition_effect_off_the_slew_axis. Not built: the
       repeater candidates that are dropped and counted, pending row
       brief:repeaters:selection.
   * - C5
     - dfrtp_4 Q on 4 mm of min-width met1: (25) at 0.79 of its bound alone gives 5.9 %
       of the entry, so a 5 % check of the entry fails on a sound model.
     - medium
     - The entry's bound is the sum of its two models' bounds, 5 % of the far-end time
       plus 5 % of the pin time, with a row per corner.
     - Not built: pending row brief:paths:sdf.
   * - D3-1
     - A DC run cannot set a sequential cell's output state: with the clock settled the
       latch loop may settle either way, so a chord of dfrtp_4 Q could be taken against
       the wrong device.
     - high
     - The output bench sets a flop's state with a clock edge in the same transient,
       checks the output's level (within 1 % of Vdd of its rail) before the switch onto
       the sweep closes, and checks that the swept current comes from the edge's own
       supply (within 3 %) with the other supply carrying under 3 % of it.
     - tests/test_output.py::test_each_edge_from_its_own_device,
       tests/test_output.py::test_state_from_the_wrong_rail_fails and
       tests/test_output.py::test_current_from_the_wrong_side_fails.
   * - D3-2
     - Listed driver edges would leave the path model and the SDF without drivers: a
       path of dfrtp_4, buf_8, buf_8 and dfrtp_4 would get one INTERCONNECT entry of
       three.
     - high
     - ``drivers.json`` keeps every edge with its verdict; a miss is listed in
       ``signoff/pending`` and stays in the file, for the path model and the SDF to use
       and mark. Not built: the marking itself, pending rows brief:paths:sdf and
       brief:report:paths.
     - tests/test_ladder.py::test_judge_just_past_the_bound_keeps_every_edge and
       tests/test_ladder.py::test_a_cell_edge_without_a_verdict_fails.
   * - D3-3
     - Characterisation in CI still passed its share: run N less sdfxtp_1, edfxtp_1
       and the ss constraints leaves 4131 CPU-s, 34 minutes on 2 cores, against 20.
     - high
     - CI's sample at tt is buf_8, clkbuf_8 and dfrtp_4, each constraint and
       pulse-width table simulated at its checked grid point alone (related pin 10 ps,
       constrained pin 400 ps), the point that its second simulation checks in every
       run; at ss their delay and transition tables and drivers only. The flops'
       clock-to-output, clear-to-output and line-load decks take the buffers' step
       rule; the runner hashes each file once a process; job counts follow the CPU
       affinity. sdfxtp_1, edfxtp_1 and the full tables are the named run's.
     - Run P of the budget document (``.ci/run`` on a cold clone pinned to two
       cores); tests/test_seq.py::test_checked_point_is_the_fixed_grid_point_not_the_largest,
       tests/test_liberty.py::test_checked_point_tables_read_back_with_their_one_point_and_the_header_note,
       tests/test_steps.py::test_flop_line_loads_on_the_rule_run_by_total_c,
       tests/test_runner.py::test_key_reads_each_file_once_until_it_changes and
       tests/test_runner.py::test_jobs_follow_the_cpu_affinity.
   * - D3-4
     - The refit stayed in CI while its training points left it: CI's configuration
       kept ``lines_kit_refit``, whose figure a held-out run never prints.
     - medium
     - CI's kit study draws the held-out points alone and judges them with the
       committed sets, which must carry the current study's stamp; the training
       points and the refit run under ``make fit`` and in the named run's
       configuration (bench ``lines_kit_training``, row ``lines_kit_refit``).
     - Run P of the budget document;
       tests/test_domains.py::test_the_committed_paper_sets_carry_the_current_stamp,
       tests/test_kit_lines.py::test_a_heldout_study_runs_the_heldout_points_alone,
       tests/test_kit_lines.py::test_lines_kit_training_refits_every_set and
       tests/test_kit_lines.py::test_lines_kit_fails_on_sets_of_another_study.
   * - D3-5
     - Fresh lines past the slew axis cannot be judged: min-width met1 at 4.5 mm at ss
       gives far-end transitions of 1.65 to 2.6 ns for buf_8, clkbuf_8 and dfrtp_4,
       past every axis's 1.5 ns.
     - medium
     - The fresh lines reach 3 mm at minimum width, and the driver model's estimate of
       each stage's far-end transition, written by ``make driver-rule`` before the lines
       ran, lies on the slew axis for buf_8, clkbuf_8 and dfrtp_4 at both corners (the
       worst, dfrtp_4 on 3 mm of met1 at 0.28 um at ss, 1.33 ns).
     - tests/test_resistance.py::test_estimates_just_past_the_slew_axis_fail and
       tests/test_resistance.py::test_the_committed_fresh_lines_lie_on_the_slew_axis_at_both_corners.
   * - D4-4
     - A survivor could be trained away and delisted: global_heldback_0 at tt (met5
       w6.4 um, 2535.058 um, Rtr 178.077 ohm, Trise 41.188 ps, CL 16.331 fF) lies past
       the bound; a later bin change that moves the sets judged during a choice into
       training would fit the point and the stale-row rule would remove its row.
     - medium
     - The survivor is committed with its inputs in ``tests/cases/lines/survivors.toml``.
       The kit bench reruns it at its corner in every run, judges it with the committed
       sets and with a refit as an unseen point, and prints it; it stands in
       ``signoff/pending`` by name with its measured error, and a listed survivor that
       passes is a stale row. A training point of its name or its inputs is an error in
       the study and in the fit. A survivor whose truth is undecided fails the bench.
     - tests/test_survivors.py::test_a_survivor_drawn_as_a_training_point_fails_before_any_simulation,
       tests/test_survivors.py::test_the_fit_refuses_a_survivor_among_its_training_points,
       tests/test_survivors.py::test_the_refit_judges_the_survivor_as_unseen,
       tests/test_survivors.py::test_an_undecided_survivor_fails_the_bench,
       tests/test_survivors.py::test_a_survivor_past_the_bound_is_listed_with_its_error and
       pending row brief:survivors:global_heldback_0/tt.
   * - I41
     - Long minimum-width intermediate lines and long met5 at the least Rtr missed;
       the held-out draw held none.
     - high
     - Corner training and held-out sets for local and intermediate; global's corner
       stands as survivors.
     - tests/test_kit_lines.py::test_corner_sample_is_fixed_by_its_seed_and_spans_the_share_edges and
       pending row brief:survivors:global_leastrtr_0/tt.
   * - I42
     - Constraint tables on 3 x 3 index points missed the bound between them, up to 7.0 times.
     - high
     - Constraint axes split where a midpoint misses half the bound; a bench searches between
       points against the written Liberty.
     - tests/test_seq.py::test_a_bend_gets_index_points_until_its_midpoints_hold,
       tests/test_between.py::test_the_liberty_value_at_the_first_centre_by_hand and
       signoff's spec row constraint_between.
   * - I48
     - Latch and clock-gate tables came from one history; a running clock or a gate open
       since the operating point needed up to 3.9 ps more.
     - high
     - Each of their tables is the larger over both histories.
     - tests/test_quiet.py::test_a_running_clock_pulses_a_period_before_the_measured_rise,
       tests/test_quiet.py::test_a_latch_open_since_the_operating_point_closes_as_the_opened_one and
       signoff's spec row constraint_between.
   * - I49
     - Constraint midpoints held, but points between them and the index points missed, up to
       1.11 bounds.
     - high
     - Constraint intervals split at half the bound, as the delay tables', the worst first
       where an axis is full; searches stop at a 0.25 ps bracket.
     - tests/test_seq.py::test_a_constraint_midpoint_under_the_bound_but_past_half_of_it_splits,
       tests/test_char.py::test_a_capped_axis_takes_its_worst_splits_first and
       signoff's spec row constraint_between.
