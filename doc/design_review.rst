Design review
=============

This table follows each finding of the design reviews to the test or run that covers it. Where the part is not built yet, the last column names its row in ``signoff/pending``. Findings R, L and B come from the first review of the architecture. Findings S come from the second review of the plan. Findings V come from the review of the changed sign-off, constraint search and budget. Findings W come from the review of the receivers, the ring reference, the SDF round trip and the budget. Findings X come from the review of extraction, the supply sweep, short-circuit energy and the budget. Findings Y come from the review of playback decks without transistors. Findings Z1, Z2 and Z3 come from issues on the exported flip-flops, on the release library at ss and on the exported subcircuits' table names and start.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - R1
     - high
     - A DC sweep of dlclkp_1's NAND stage with the latch free lets M0 (a_642_307#) fall, and the table reads the pull-up current where the pull-down is right.
     - Every gate input of the stage under test is forced, storage nodes included. A sweep fails when a held node leaves its rail by more than 10%.
     - ``tests/test_baseline.py::test_guard_fails_when_m0_is_free`` (the NAND of dlclkp_1 swept with the source on M0 removed from the deck fails the guard; M0 left its rail at 1026 of 3249 points), ``test_guard_passes_with_m0_forced``, ``test_guard_limit``. The tables of the Req baseline and of the current-source models pass this guard in every build.
   * - R2
     - medium
     - A middle stage for dlxbn_1 D to Q_N has edge delays 90 ps apart, so one fixed delay is 45 ps off.
     - The latch path is a chain of single-input stages with no middle. Where a middle remains it has a delay and lag for each edge.
     - ``tests/test_csm_stages.py::test_dlxbn_1_chains_by_node_name`` (D to Q_N is the D inverter, the clocked inverter with both clock nodes and its feedback held, two inverters and the driver; D to Q ends one inverter earlier) and ``test_feedback_level_leaves_the_latch_table_alone``. Both arcs run in the stages bench on every wire class.
   * - R3
     - medium
     - A DC sweep through dfxtp_4's slave latch flips between the rails at neighbouring points and starts metastable.
     - The flip-flop middle comes from transients only, with every storage node set by ``.ic``.
     - ``tests/test_csm_middle.py`` (each middle transient of dfxtp_4 and dfrtp_2 starts at its stored levels and crosses vdd/2 once, and the middle's delay at a CLK slew off the grid agrees with a direct run of dfxtp_4 within 2 ps), and ``tests/test_csm_stages.py::test_dfxtp_4_chain_around_its_middle``. Both flip-flops run in the stages bench on every wire class with D at both levels.
   * - R4
     - medium
     - A pin capacitance fitted only to ideal-source ramps is unobservable, and 1.1 fF of error behind 300 um of li1 moves the far-end crossing by 5%.
     - The receiver's Cin and Cm are fitted to the current of the input source. zarc fits them together with the node currents, so the input source's rows keep Cin observable.
     - ``tests/test_csm_build.py::test_fitted_pin_against_charge_over_swing`` (dlclkp_1's CLK within 2.6% of ngspice's charge over swing for both edges), and the stage cases that end at a dlxbn_1 D pin behind 300 um of li1 in the stages bench.
   * - R5
     - medium
     - OpenSTA with GATE_N tied low ends paths at the latch D pin, and later arcs see no slew. ``report_dcalc`` prints nothing for wires.
     - GATE_N is a clock port, wires are read with ``report_edges``, and stage 0's slew comes from the CSM.
     - ``tests/test_ring_sta.py::test_every_wire_and_later_arc_of_the_ring_gets_a_delay_and_a_slew`` (every cell arc and wire of the 5-stage ring, past both latches, gets a positive delay and input slew with each calculator, and stage 0's input slew is the one set) and ``test_single_segment_wire_delay_is_its_elmore_delay``. The rings bench times the three rings this way in every CI run.
   * - L1
     - high
     - A 5-stage ring started only by an ``.ic`` on stage 0 deadlocks, because a clock gate with CLK high stores M0 = 0.
     - Every storage node of every stage is set by ``.ic`` from ``cells.toml``. The Liberty characteriser sets M0 this way in every arc deck, and the stage cases set it in the upstream cell, the cell under test and the receiver.
     - ``tests/test_stage_cases.py::test_reference_decks_hold_stored_values_and_step`` for the stage cases. For the rings, ``tests/test_ring_reference.py::test_ring_deck_holds_every_stage_wire_and_initial_condition`` and ``test_ring_without_initial_conditions_fails_on_start_up`` (the 3-stage ring with the template's ``.ic`` line removed fails the start-up check), the same patch as a ``[[fault]]`` of ``signoff/zarc.toml`` that must fail ``spec:ring_period``, and the rings bench, whose three rings start at tt. The supply sweep is not built yet: ``supply:sweep``
   * - L2
     - medium
     - Forcing dfxtp_4's a_27_47# from the top rail flips the slave while CLK is low.
     - As R3. No DC table crosses a storage node of a flip-flop: the chain stops at the CLK inverter's output and starts again at the slave's node.
     - As R3.
   * - L3
     - medium
     - With the CSM solved only on the full ladder, swapping the pi capacitors changes no bounded figure.
     - The CSM against the pi reduction is a bounded figure on the resistive cases, and the fault names it. The wires bench prints ``pi_delay_ratio`` and ``pi_slew_ratio`` over the resistive stage cases against ngspice on the full ladder.
     - The pi-swap ``[[fault]]`` of ``signoff/zarc.toml``. With the capacitors swapped, ``pi_delay_ratio`` rose from 0.75 to 4.51 at tt (``zarc wires`` on the committed cases). ``tests/test_wire_reduce.py`` holds the pi of a uniform line to C/6, 12R/25 and 5C/6 within 1%, and the far end of a driven 64-segment ladder to ngspice within 3%.
   * - L4
     - low
     - A waveform with no crossing gives a NaN error, and a NaN compared with a bound passes.
     - ``measure.py`` raises on a missing crossing and never returns NaN or zero. The centre check of the Liberty refinement raises on a value that is not finite.
     - ``tests/test_measure.py::test_flat_waveform_raises``, ``test_rise_only_waveform_has_no_fall``, ``test_delay_without_later_output_crossing_raises``; ``tests/test_csm_model.py::test_solve_point_fails_without_a_crossing_or_a_positive_delay``. The transposed-table ``[[fault]]`` of ``signoff/zarc.toml`` leaves 18 points without a value, and the stages bench then prints ``csm_delay_ratio`` as failed.
   * - L5
     - low
     - An XSPICE ``table2D`` file is read through a model parameter, so a deck keeps its hash after its table changes.
     - The hash covers every file a deck reads, table files included, followed through nested includes.
     - ``tests/test_runner.py::test_editing_a_table_file_changes_the_key``, ``test_editing_an_included_file_changes_the_key``, ``test_editing_a_nested_include_changes_the_key``. The export names each table file by a hash of its contents: ``tests/test_export.py::test_changed_table_changes_the_file_name_and_the_deck_key`` and ``test_missing_table_file_fails``.
   * - B1
     - high
     - NLDM and an ODE-based capacitance fit on 2 cores took about 111 minutes against a 60-minute CI.
     - Many points share one model load. The capacitance fit is linear least squares on node currents, in ``csm/fit.py``.
     - the CI time of every landing, given in its closing note
   * - B2
     - medium
     - A stage solve with a general interpolator at tight tolerances took about 1 s.
     - Own bilinear lookup with an exact Jacobian, rtol 1e-4 and atol 1e-5 V.
     - ``tests/test_csm_solve.py::test_jacobian_matches_finite_difference``, ``test_crossings_hold_at_tighter_tolerance``; ``tests/test_csm_solve_models.py``, which holds every arc's stage delay against the scipy integration that the own Radau stepper replaced; ``tests/benchmark_solve.py`` and the median solve CPU time that the stages bench prints against the 0.1 s budget.
   * - B3
     - medium
     - An ideal middle driving dlxbn_1's output stage gives a slew error past the bound before any fit error.
     - The stage that drives the driver's gate is always a channel-connected component. The chain refuses a middle that would drive it.
     - ``tests/test_csm_stages.py::test_middle_driving_the_driver_fails``, and the stage cases of dlxbn_1 D to Q_N and of dfxtp_4 at a small far-end load (50 um of li1) and a large one (1500 um of met3), at a 2 ps maximum step.
   * - B4
     - low
     - The ring prediction cannot reach a 20-fold speed-up, and laps of opposite edges never agree within 0.1 ps.
     - The speed ratio is reported, not gated. Convergence compares laps n and n+2.
     - ``tests/test_ring.py::test_a_lap_time_that_keeps_moving_fails`` and ``test_a_lap_time_that_settles_just_under_the_limit_passes``. The rings bench prints each ring's predictor time, ngspice's analysis time and their ratio.
   * - B5
     - low
     - ngspice 45 skips every ``.meas`` under ``-b`` with a raw file and still exits 0.
     - Decks carry no ``.meas``. The runner refuses a deck that has one.
     - ``tests/test_runner.py::test_measure_line_is_refused``
   * - S1
     - high
     - The locked specification had no ``[[spec]]`` row and only the tt corner, so a ring period 30% off or an ss library 20% off could still end in SIGNOFF PASS.
     - The locked files hold every bench row from the start, ``zarc.limits.toml`` at tt and ``zarc_corners.limits.toml`` at ss and ff. A row whose bench is not built stands in ``signoff/pending`` as ``zarc:spec:ROW`` or ``zarc_corners:spec:ROW``.
     - ``signoff run`` of both CI configurations. ``tests/test_pending.py::test_committed_rows_parse_and_hold`` and ``test_spec_row_of_a_built_bench_fails``. The transposed-table ``[[fault]]`` names ``spec:csm_stage_delay``, and the pi-swap ``[[fault]]`` names ``spec:pi_stage_delay``.
   * - S2
     - high
     - dlclkp_1 with GATE falling 111 to 115 ps before CLK rises gives a GCLK runt of up to 0.86 V that returns low, so a final-value criterion accepts too short a setup.
     - Constraint bisection passes an offset only where GCLK stays within 10% of its old rail for the whole run. For dlxbn_1, setup bounds the rise in D-to-output delay.
     - ``tests/test_review_cases.py::test_gate_runt`` shows the runt. The check is not built yet: ``constraints:sky130_fd_sc_hd__dlclkp_1``
   * - S3
     - high
     - A class of arcs missing by 8% could be given a doubled bound and ship.
     - No bound is widened. A cell or arc that misses is left out only where ``signoff/pending`` names it with its measured error. Any other miss fails the build, and no library is written.
     - No configuration in ``signoff/`` sets ``wider``. ``tests/test_pending.py::test_build_fails_on_an_unlisted_miss``, ``test_build_leaves_out_a_listed_arc``, ``test_build_leaves_out_a_listed_cell``
   * - S4
     - medium
     - The budget counted tt only, while CI was also to build ss and ff, and the first build showed the NLDM estimate was 3 times low.
     - CI builds a fixed sample: dlclkp_1, dlxbn_1 and dfxtp_4 at tt, and dlclkp_1 at ss and ff. ``make release`` builds every cell at every corner.
     - the 2-core CI time of every landing, given in its closing note. dlxbn_1 and dfxtp_4 are not built yet: ``zarc:liberty:sky130_fd_sc_hd__dlxbn_1/tt/present``, ``zarc:liberty:sky130_fd_sc_hd__dfxtp_4/tt/present``
   * - S5
     - medium
     - A ring of four dlclkp_1 and one dlxbn_1 with arc D to Q has no net inversion, yet counting dlxbn_1 stages accepts it.
     - D to Q is non-inverting. The predictor counts inversions from each stage's arc and refuses an even count.
     - ``tests/test_review_cases.py::test_dlxbn_d_to_q_sense`` shows Q follows D. ``tests/test_ring.py::test_read_ring_refuses`` (the 3-stage ring with D to Q in place of D to Q_N has no inversion and is refused) and ``test_read_ring_names_the_ring_of_an_even_count``
   * - V1
     - high
     - The kit's dfxtp_4 setup row (D falling) reaches 615 ps, so a 200 ps bracket around a neighbour ends short. A rule that the output must not change fails every point of a clock gate's GATE-falling hold, whose right answer is a full GCLK pulse.
     - Each constraint point first runs a reference at a 2 ns offset that fixes what the cell must do. Brackets start 16 ps either side of the committed last result and double up to 2 ns.
     - not built yet: ``constraints:sky130_fd_sc_hd__dfxtp_4``, ``constraints:sky130_fd_sc_hd__dlclkp_1``
   * - V2
     - high
     - Constraints of every cell and ss and ff with three cells pushed CI past 66 minutes.
     - The CI sample is dlclkp_1, dlxbn_1 and dfxtp_4 at tt and dlclkp_1 at ss and ff. It is written once, as the cells of ``signoff/zarc.toml`` and ``signoff/zarc_corners.toml``, and ``zarc lib --config`` builds what a configuration names.
     - ``tests/test_pending.py::test_configurations_build_the_sample``, and the 2-core CI time in every closing note
   * - V3
     - medium
     - The CI sample and ``make run`` wrote the same library path, so one of them always failed signoff's ``present`` or ``listed`` items, and a release file could not include both locked files.
     - CI writes ``build/ci/liberty/``. ``make run`` and ``make release`` write ``build/liberty/``. The release has its own locked file and configuration, ``signoff/zarc_full.toml``.
     - ``tests/test_pending.py::test_configurations_build_the_sample``, and ``signoff run`` of each CI configuration
   * - V4
     - high
     - With misses left out automatically, the pi-swap copy drops the 300 um li1 case and passes, so neither the fault nor a real regression could fail.
     - A cell, arc or case is left out only where ``signoff/pending`` names it. The build and every bench read that list, and any other miss fails with its error.
     - ``tests/test_pending.py::test_left_out_arc_missing_from_the_list_fails``, ``test_build_fails_on_an_unlisted_miss``. The stages bench leaves an arc out only where ``signoff/pending`` lists ``csm:CELL/CORNER/ARC``, and the transposed-table ``[[fault]]`` fails ``spec:csm_stage_delay`` in ``signoff run``. The wires bench leaves out the same arcs, and an arc that ``signoff/pending`` lists as ``wires:CELL/CORNER/ARC`` with its measured error, and the pi-swap ``[[fault]]`` fails ``spec:pi_stage_delay``. ``tests/test_wire_bench.py::test_wires_bench_leaves_out_an_arc_by_either_key`` and ``test_wires_row_without_its_error_fails_the_bench``.
   * - V5
     - high
     - The ratio of the worst absolute error to its bound passes a 40 ps stage 10 ps off beside a 600 ps stage 25 ps off. A printed 0 or a negative value also passes a max-only row.
     - Each ratio is the largest per-point ratio of absolute error to that point's own bound. A bench fails on no points or a point with no value.
     - ``tests/test_stage_bench.py::test_bound_ratio_share_arm``, ``test_bound_ratio_fixed_arm``, ``test_worst_ratio_takes_largest``, ``test_worst_ratio_refuses_missing_figure``, ``test_bound_ratio_refuses_nan``. A failed point leaves the stages bench's figure without a value.
   * - W1
     - high
     - OpenSTA on the opened 3-stage ring (dlclkp_1, dlclkp_4, dlxbn_1 through Q_N) with an SDF whose rise and fall differ annotated 6 of 11 arcs and paired a rising D with a rising Q_N, so the arrival at the output was 1.380 ns against the sum of 1.420 ns over the right edges. A check that every arc is annotated and that the arrival equals the sum could never pass.
     - The round trip checks that exactly the arcs that the SDF writes are annotated, that arrivals up to the latch's D pin equal the SDF's sums, and that D to Q_N and the wire after it carry their own annotated value for each edge. Arrivals are read after ``report_checks``.
     - ``tests/test_ring_sta.py::test_sdf_of_a_synthetic_ring_reads_back_as_written`` (the 3-stage ring with unequal rise and fall: the arrival at the latch's D pin, the latch arc and the last wire), ``test_sdf_of_a_ring_starting_at_a_latch_reads_back_as_written`` (a 5-stage ring whose stage 0 is dlxbn_1 D to Q_N: the arrival at every later stage's input is the sum of the written delays, which needs the latches open before stage 0's input arrives), ``test_sdf_with_rise_and_fall_swapped_fails_the_check`` and ``test_sdf_check_names_an_arc_written_but_not_annotated``. The rings bench reads every ring's SDF back with the same check in every CI run, and fails when it misses.
   * - W2
     - high
     - A ring reference of 12 periods gives the last stage its 24th crossing only shortly before the end of the run, so a prediction 1% fast sets a run that ends at 23 crossings, and the deck fails.
     - The reference runs 15 predicted periods plus one lap, keeps the rule of 24 crossings, and reports a run that is too short under its own message.
     - ``tests/test_ring_reference.py::test_ring3_li1_run_set_short_fails_as_too_short`` (the 3-stage ring set to stop on the whole ns before its last 24th crossing fails with the short-run message), and the rings bench at every corner of CI
   * - W3
     - medium
     - A stage case ending at dlxbn_1's GATE_N cannot be modelled, because no arc starts at GATE_N, and the bench needs the receiver stage of a modelled arc. The same holds for GATE, SCE, RESET_B and the flip-flops' D. A case ending at a flip-flop's CLK was refused, because its arc needs D.
     - A receiver is any input pin that starts a modelled arc: CLK of the five clocked cells and D of dlxbn_1. A case's ``[receiver]`` gives ``side_pins`` where the arc has more than one side state. The receiver's instance in the reference holds them with the stored values that go with them, and its first stage in the model is the flip-flop's front fitted in that state.
     - ``tests/test_stage_cases.py::test_read_case_refuses_receiver_side_states`` (GATE_N, a missing, an unknown and a wrong side pin), ``test_receiver_reference_ties_and_sets_its_side_state``, ``test_receiver_pin_against_a_plain_charge_measurement``, ``tests/test_stage_bench.py::test_receiver_model_takes_the_front_of_the_case_state``, and the eight stage cases that end at the CLK pins of dfxtp_4 and dfrtp_2 in the stages and wires benches at tt.
   * - W4
     - medium
     - With only dlclkp_1, dlxbn_1 and dfxtp_4 in the library, Yosys prints "Latch inferred" for any latch written in Verilog, ``check`` warns of undriven cells unless the library is read with ``-lib``, and a reset register leaves ``$_DFF_PN0_`` unmapped. A mapping of the planned design with no warning always fails.
     - The latch is instantiated as ``$_DLATCH_N_`` under ``read_verilog -icells``, the library is read with ``read_liberty -lib``, and the CI design has no reset register, because dfrtp_2 is not in the CI library.
     - the Yosys step of ``make ci``, which maps the latch of ``tests/cases/yosys/ci_latch.v`` onto the CI library with no warning, ``make yosys``, which maps the whole ``ci_design.v`` onto the library of ``make run`` (and mapped it onto the CI library of 6539e9c, which still held dfxtp_4), and ``tests/test_yosys.py`` (a latch written in Verilog fails on its warning, and a foreign cell, an unmapped ``$_DFF_P_`` and a missing library each fail with a message).
   * - W5
     - low
     - A constraint point takes 7 runs, so 108 points cost about 6.2 minutes on 2 cores against 5, and the projected CI time came to about 54 minutes before the ring and playback benches.
     - The budget enters constraints at 6.5 minutes and sign-off at its measured figure plus the new benches, and the drop rule is applied to that projection before constraints land.
     - the 2-core CI time in every closing note. The CI runs of 6539e9c and 6bb73c6, with the latch and flip-flop Liberty, the rings and the playback, took 44.7 and 47.4 minutes on 2 cores. The second passes the 45 at which the drop rule takes dfxtp_4 out of the CI sample's Liberty at tt, and it left. Constraints are not built yet: ``constraints:sky130_fd_sc_hd__dlclkp_1`` and the rows of the other cells.
   * - X1
     - high
     - netgen counts the 88 capacitors of dlclkp_1's extracted netlist as devices (108 against 20) and reports that the netlists do not match, so every extracted cell would fail the build. ``ext2spice`` writes no ``.subckt`` line for the top cell, which signoff needs, since it includes the file as it is.
     - netgen matches a copy with the capacitor lines removed, a test holds that the two files differ only in those lines, and zarc wraps the simulated netlist in a ``.subckt`` with the kit's port order.
     - not built yet: ``extracted:magic``. The extraction tests and the extracted configuration in CI will cover it.
   * - X2
     - medium
     - The first resistive case of each arc is a ``q_fall`` case for both flip-flops, so a subcircuit whose middle has its rise and fall delays swapped passed CI's playback.
     - CI plays back one case for each arc and output edge, nine cases, the first in name order on a resistive wire, or a flip-flop's case of the largest upstream capacitance. ``make release`` plays back every case.
     - ``tests/test_export.py::test_edge_sample_holds_both_edges_of_each_flip_flop`` (the sample of the committed cases is nine cases, every arc plays back both output edges, and each flip-flop takes a ``q_rise`` and a ``q_fall`` case), ``test_edge_sample_takes_the_first_case_in_name_order_in_either_order`` and ``test_edge_sample_without_a_case_of_a_flip_flop_edge_fails``. The playback bench of ``signoff/zarc.toml`` runs this sample in every CI run.
   * - X3
     - medium
     - The 1.00 V ring runs 16.7 ns a period, so its reference at 2 ps takes about 114 s of analysis, and the fitting ramps run about 7 times longer there. At 75 s an arc, twelve model builds cost 900 core-seconds, and the total passed 60 minutes with no rule to cut it.
     - Supply references take a step scaled with the predicted period, checked at 1.00 V by halving it. The model build must reach 20 s an arc at 1.80 V in a 2-core CI run before the sweep enters CI, and a third drop rule takes dlclkp_1's Liberty at ff out of CI.
     - not built yet: ``supply:sweep`` and ``zarc:spec:supply_ring_period``. The step test at 1.00 V will cover the step. ``make ci-models`` prints the model build's core-seconds for each arc and writes them to ``build/csm/tt/report.json``, which ``tests/test_csm_build.py::test_build_report_counts_every_deck_once`` and ``test_cost_text_by_hand`` cover. The 2-core CI time in every closing note covers the budget.
   * - X4
     - medium
     - signoff runs the supply bench once a supply in an emptied folder, so no run could write the table of period against supply, and the power check at 1.80 V, which is not in the ``at`` list, never ran.
     - Each signoff run prints its own supply's error. ``zarc supply`` writes the table and plot over every supply, and the power check of the 3-stage ring at 1.80 V is a test.
     - not built yet: ``supply:sweep``. ``make supply`` and the power test will cover it.
   * - X5
     - low
     - The plan said that the playback must run 3 times faster than the transistor level but held it in a printed-only row, so a measured 0.68 would have passed.
     - ``playback_speed`` is a locked row with a minimum of 3. The playback bench prints ``speed_ratio``, the lowest ratio of analysis CPU times over the pairs of transistor-level and playback decks of the same cases in one run (see Y1).
     - ``tests/test_export.py::test_speed_ratio_is_the_lowest_pair_of_analysis_times_in_either_order`` and ``test_speed_ratio_without_both_times_of_every_pair_fails``. The row is held in every CI run by the playback bench of ``signoff/zarc.toml``.
   * - Y1
     - high
     - ngspice 45's "Total analysis time" is elapsed time. Two copies of the dlclkp_1_li1_300 reference on one core moved it from 1.05 to 2.04 s with the same 7.1 s of CPU, and one busy loop beside CI's nine playback decks took their ratio from 5.6 to 2.87, below 3, with the same model. Once the row passed, CI would gate on the machine's load.
     - Each deck's time is the CPU time of its ngspice process, taken from the operating system when the runner reaps it, less that of the same deck with its analysis and write commands removed. CPU time still moved between 1.21 and 2.10 s for one playback deck on this project's shared host, so each timed deck and its copy run three times and the least time of each counts. ``speed_ratio`` is the lowest ratio of any pair of decks. The rings bench times its references in the same way, once, against the predictor's process time.
     - ``tests/test_export.py::test_timed_runs_take_each_deck_s_least_time_in_either_order``, ``tests/test_runner.py::test_timer_charges_cpu_time_and_not_waiting`` (a stand-in that sleeps for a second is charged less than 0.1 s, one that computes for a second between 0.8 and 1.2 s), ``test_deck_cpu_time_against_the_operating_system_s_count_of_its_children`` (one deck's time within 20% of this process's reaped children), ``test_deck_without_analysis_reads_its_circuit_and_runs_nothing``, and ``tests/test_ring.py::test_reference_times_take_the_runs_of_this_call_less_their_model_load``.
   * - Y2
     - medium
     - A known hash returns the cached folder, whose old log still gives an analysis time, so a second ``zarc playback`` printed a ratio with nothing simulated, and after an export change the playback time was divided by a reference time from another run. CI's nine-case sample also chunks its references differently from the stages bench, so one reference run did not serve both benches.
     - The playback bench runs its references and its playback decks fresh in every invocation, never from the cache and never cached, and the playback decks hold the references' cases in the same order. A ring reference that comes from the cache gives no speed ratio, and the ring's report says that it was not timed.
     - ``tests/test_export.py::test_run_playback_of_one_case_runs_its_timed_decks_again_on_a_warm_cache`` (an ngspice on PATH that counts its processes sees four in each of two runs on one build), ``tests/test_runner.py::test_fresh_run_neither_reads_nor_writes_the_cache`` and ``tests/test_ring.py::test_ring_text_prints_a_slow_ring_with_a_positive_error``.
   * - Y3
     - high
     - With the subcircuit driven by a PWL at its own input pin, dlclkp_1_li1_300 gave the same fall stage delay (554.18 ps) with the exported Cin multiplied by 0 and by 4, so a deck without transistors driven at the pin would stop checking the pin capacitance that shapes the wire tail.
     - The wave that the reference recorded at the upstream driver's output pin drives the near end of the upstream ladder as a PWL, thinned to 1 mV, so the subcircuit's input pin loads that wire, and the input slew is a playback figure against ngspice and against zarc's solver of the same wire. The far end is loaded by a receiver subcircuit of the receiving arc's first stage.
     - ``tests/test_export.py::test_input_capacitance_scaled_by_four_moves_the_playback_past_its_bound`` (the file as written passes, and a copy with Cin multiplied by 4 moves the fall stage delay by 7.28% and the input slew by 36%), ``test_recorded_drive_keeps_every_point_past_its_tolerance`` and ``test_receiver_subcircuit_against_zarc_s_receiver`` (a dlxbn_1 D and a dfxtp_4 CLK receiver within 1% of zarc's solver in far-end delay).
   * - Z1
     - high
     - Exported flip-flops held their middle delays at one slew, so dfxtp_4_q_fall_met1_900 played back 7.7% fast.
     - The subcircuit times its CLK stage's slew and reads the middle table there.
     - ``test_flip_flop_middle_follows_its_clock_stage_slew``, CI's playback sample and its fault.
   * - Z2
     - medium
     - The release library at ss held dlxbn_1 and dfxtp_4, which no run had judged there, at a kit median of 28.64%.
     - Each cell that misses at ss is left out by its row.
     - signoff's reference item of ``signoff/zarc_full.toml``, run by ``make release`` only.
   * - Z3
     - low
     - Subcircuits named tables by absolute path, and exported ring7_met3 at ss found no operating point from ``.ic``.
     - Tables are named without a folder. Internal table nodes leak 1 Gohm to VGND.
     - ``test_every_written_subcircuit_names_its_tables_beside_it``, ``test_exported_ring7_met3_at_ss_starts_from_its_initial_condition``.
