# Limits and their tests

This file lists every numeric limit in `wacor/` that code compares a value against:
each one's name, where it applies, its value, and the tests that try it just inside
(the case passes) and just past (the case fails). Issue 7, item 1, asks for a case on each
side (above and below) where a limit has two sides. Where a limit has a relative and an
absolute term, it asks for a case for each term.

The sign-off gates live in `wacor/core/gates.py`. Their accuracy limits are the
specification's: `spec/accuracy.toml` holds them (each with where it comes from) and
gates.py reads it when imported; a file that cannot give every limit (missing,
unreadable, not TOML, a key missing or unknown, a value that is not a number or lies
outside its sane range) is `gates.AccuracySpecError`, bad input, exit 2.
`tests/test_accuracy_spec.py` holds gates.py's constants to the file, read on its own.
Every cell is held to them on every arc, table and corner: no cell or arc has a wider
bound. The other limits are checks on tool output and inputs, not gates. Each one is a
named constant beside the check that uses it. A few are still written as a plain
number in the code (marked *inline*). Those are mirrored by a named constant in the
test that tries them, so changing the value in the code makes that test fail.

How the tests in `tests/test_limits.py` pick their cases:

- **The hair.** A case sits a hair from the limit. The hair is computed from the
  constant itself (`near`): 1e-3 of the limit, or 64 ulps of the value being bounded,
  whichever is larger.
- **Zero limits.** A limit of zero is tried at the limit itself and at the next float
  past it.
- **Case ids.** Each parametrised test runs once as `inside-True` and once as
  `past-False`. Where a limit has two sides, each test also runs as `above` and `below`.
- **A check on this file.** `test_limits_table_values_are_the_constants` checks that
  every value in this table that names a constant equals that constant.

Older tests have the same shape:

- `tests/test_gates.py`, `tests/test_tolerances.py` and `tests/test_tolerances_ref.py`
  write the documented values out by hand (a hair of about 1e-3 to 1e-2).
- `tests/test_corners.py`, `tests/test_cellorder.py` and `tests/test_char.py` do the
  same for a few limits.

In the table, "both sides" means a limit with two sides was tried on each. "One side"
means the limit is a ceiling or a floor, so only one side can fail.

## Sign-off gates (`wacor/core/gates.py`)

| limit | where | value | kind, sides | just inside / just past |
|---|---|---|---|---|
| `wacor.core.gates.RADIUS_TOL` | `gates.radius`: \|x\| − `RADIUS_TARGET` (3.0, `spec/accuracy.toml` [radius] target); value from `spec/accuracy.toml` [radius] tol | 1e-9 | absolute, both sides | test_gates `test_radius_inside_and_just_past_both_sides`; test_limits `test_radius_gate` |
| `wacor.core.gates.PLAYBACK_REL_TOL` | `gates.playback` (ion_a, beta); value from `spec/accuracy.toml` [playback] rel_tol | 0.01 | relative, both sides | test_gates `test_playback_relative_both_sides` |
| `wacor.core.gates.PLAYBACK_VT_TOL_V` | `gates.playback` (vt_v); value from `spec/accuracy.toml` [playback] vt_tol_v | 0.002 | absolute (V), both sides | test_gates `test_playback_vt_absolute_both_sides` |
| `wacor.core.gates.KIT_MEDIAN_EXTRACTED` | `gates.kit_median` (extracted netlists: pooled and per cell, every cell alike) and `gates.kit_median_constraints` (a flop's timing checks: setup, hold, min_pulse_width); value from `spec/accuracy.toml` [kit_median] extracted | 0.10 | relative median, both sides | test_gates `test_kit_median_both_sides`, `test_kit_median_is_the_same_for_every_cell`, `test_timing_check_median_just_inside_and_just_past`; test_flop `test_kit_median_of_timing_checks_just_inside_and_just_past`, `test_kit_median_of_the_flop_is_the_specifications_on_both_kinds` |
| `wacor.core.gates.KIT_MEDIAN_PLAIN` | `gates.kit_median` and `gates.kit_median_constraints` (plain netlists; the flops alike); value from `spec/accuracy.toml` [kit_median] plain | 0.25 | relative median, both sides | test_gates `test_kit_median_both_sides`, `test_kit_median_is_the_same_for_every_cell`, `test_timing_check_median_just_inside_and_just_past`; test_flop `test_kit_median_of_timing_checks_just_inside_and_just_past`, `test_kit_median_of_the_flop_is_the_specifications_on_both_kinds` |
| `wacor.core.gates.POINT_REL_TOL` | `gates.point` and `gates.interpolated` (the off-grid direct-run check, every arc); value from `spec/accuracy.toml` [point] rel_tol | 0.05 | relative term, both sides | test_gates `test_point_relative_bound_both_sides`, `test_interpolated_is_the_point_bound_both_sides_and_terms` |
| `wacor.core.gates.POINT_ABS_TOL_NS` | `gates.point` and `gates.interpolated`; value from `spec/accuracy.toml` [point] abs_tol_ns | 0.002 | absolute term (ns), both sides | test_gates `test_point_absolute_bound_both_sides`, `test_interpolated_is_the_point_bound_both_sides_and_terms` |
| `wacor.core.gates.PATH_REL_TOL` | `gates.path`; value from `spec/accuracy.toml` [path] rel_tol | 0.10 | relative, both sides | test_gates `test_path_both_sides` |
| `wacor.core.gates.CAP_REL_TOL` | `gates.capacitance`; value from `spec/accuracy.toml` [capacitance] rel_tol | 0.05 | relative, both sides | test_limits `test_capacitance_gate` |
| `wacor.core.gates.PROJECTION_TOL` | `gates.projection`, `corners.check_projection` | 1e-9 | absolute, both sides | test_gates `test_projection_both_sides`; test_corners `test_projection_gate_just_past_limit` |
| `wacor.core.gates.SLACK_MIN_NS` | `gates.slack` (setup and hold), `>=` | 0.0 | one side (a floor) | test_limits `test_slack_gate_at_zero` (setup, hold); test_gates `test_slack_just_past_zero` |
| `wacor.core.gates.DERATE_RATIO_TOL` | `gates.derate_ratio` (early and late, with the spec's derates) | 1e-3 | absolute, both sides | test_limits `test_derate_ratio_gate_with_the_spec_derates`; test_gates `test_derate_ratio_both_sides` |
| `wacor.core.gates.ORDER_MARGIN` | `gates.corner_order`, strictly `>` | 0.0 | one side | test_cellorder `test_order_gate_just_inside_and_just_past` |
| `wacor.core.gates.ORDER_MIN_TT_DELAY_NS` | `cellorder`: the points compared (`tt > 5 ps`) | 0.005 | one side (a floor) | test_cellorder `test_points_at_or_below_5ps_are_not_compared` |
| `wacor.core.gates.ORDER_MIN_TRANSITION_RATIO` | `cellorder.drive_set`: the points compared (tt's output transition ≥ it × the input slew) | 1.0 | relative, one side (a floor) | test_cellorder `test_only_points_whose_delay_the_drive_sets_are_compared` |
| `gates.zero_count` | no Warning/Error lines, no violators, no flop SDF line missing (`sdf_flop_lines`), no register that no clock reaches (`unclocked_registers`) | 0 (a count) | one side | test_gates `test_zero_count`; test_timing `test_a_register_no_clock_reaches_misses_the_gate`; test_sdf `test_a_missing_setup_line_is_named_and_unannotated` |
| `wacor.core.gates.CAPTURE_DEGRADE` | `gates.capture_ratio` (refflop's search: a trial captures when its CLK->Q is at most (1 + it) × the far-D CLK->Q); `refflop._worst`: a Q that stayed counts only when the run went on past that | 0.10 | relative, one side (a ceiling) | test_refflop `test_capture_ratio_at_the_limit`, `test_capture_degrade_through_the_search`, `test_a_stay_counts_only_past_the_degraded_far_delay` |
| `wacor.signoff.refs.refflop.SEARCH_RESOLUTION_NS` | `refflop.search_constraints`: the reference's own value of each setup_rising, hold_rising and min_pulse_width entry in each state, to within it (a tenth of the point bound's 2 ps term, issue 27); the verdict is `gates.point` against it | 0.0002 | absolute (ns), one side (its bracket's passing end) | test_refflop `test_the_search_finds_the_true_value_to_its_resolution`, `test_the_verdict_is_the_point_bound_on_each_side_and_term` |

## Statistics (`wacor/stats`)

| limit | where | value | kind, sides | just inside / just past |
|---|---|---|---|---|
| `wacor.stats.measure.STEP_REL_TOL` | `measure._uniform_step` (via `gm_curve`, `triode`): each gate step vs the mean step | 1e-6 | relative term, both sides | test_limits `test_uniform_gate_step[relative-…]` |
| `wacor.stats.measure.STEP_ABS_TOL_V` | same check | 1e-12 | absolute term (V), both sides | test_limits `test_uniform_gate_step[absolute-…]` |
| `wacor.stats.corners.K_SLACK` | `corners.select_k`: cumulative variance ≥ threshold − slack | 1e-12 | one side | test_limits `test_k_slack` |
| `wacor.stats.corners.EQ3_TIE_TOL` | `corners.choose`: Eq. (3) objectives within it are a tie (broken by levels) | 1e-9 | one side | test_limits `test_eq3_tie_tol` |
| `wacor.stats.corners.ZERO_VAR_REL_TOL` | `corners.figure_matrix`: std must lie above it × \|mean\| | 1e-9 | relative, one side (a floor) | test_limits `test_zero_variance_guard` |
| `wacor.stats.corners.LABEL_BAND` | `corners.letter`, `label_of`, `grid_labels` (T within it, else F/S) | 0.005 | relative, both sides, each device | test_corners `test_label_from_short_wide_ion`; test_limits `test_label_band_on_the_grid` |
| `1e-9` *inline* (`PCA_SIGN_TIE` in the test) | `corners.pca`: a component's sign balance within it is a tie (its largest entry decides) | 1e-9 | absolute, both sides | test_limits `test_pca_sign_balance_tie` |
| `1e-12` *inline* (`SKEW_VAR_FLOOR` in the test) | `corners.skew_explained`: no NMOS/PMOS mismatch variance at or below it | 1e-12 | one side (a floor) | test_limits `test_skew_variance_floor` |
| `wacor.stats.fit.STOP_FRACTION` | `fit.fit_device`: stop when every residual lies within it (in gate units) | 0.05 | relative (ion/beta) and absolute (VT) residuals, both sides | test_limits `test_fit_stop_fraction` |

## Characterisation (`wacor/char`)

| limit | where | value | kind, sides | just inside / just past |
|---|---|---|---|---|
| `wacor.char.modelbins.EDGE_TOL_M` | `modelbins.uncovered`: a device W or L inside a model bin (ngspice's bin rule: between the edges or within this of one) | 1e-09 | absolute (m), both edges, both sides | test_hdll_netlists `test_bin_edges`, `test_bin_edge_rule_on_a_hand_card` |
| `wacor.char.waveform.SETTLE_FRAC` | `runner._measure` (end level), `waveform.edge_from_levels` | 0.01 | × VDD, both sides, both rails | test_tolerances `test_settle_frac_end_level`, `test_stored_levels_just_inside_and_past`, `test_rail_limit_itself_is_inside` |
| `wacor.char.waveform.START_FRAC` | `waveform.rail` (start level), `edge_from_levels` | 0.10 | × VDD, both sides, both rails | test_tolerances `test_start_frac_start_level`, `test_stored_levels_just_inside_and_past`, `test_rail_limit_itself_is_inside` |
| `wacor.char.runner.RAMP_TOL` | `runner._measure`: measured input slew vs request (+ `1e-6` inline absolute) | 1e-3 | relative and absolute terms, both sides | test_tolerances `test_ramp_tol`, `test_ramp_tol_absolute_term_is_the_same_at_both_ends_of_the_grid` |
| `1e-6` *inline* (`RUNNER_TSTOP_REL` in the test) | `runner._measure`, `runner._raw_complete`: the run reached tstop × (1 − it) | 1e-6 | relative, one side | test_limits `test_transient_reached_tstop` |
| `2e-5` *inline* (+ `1e-24` F) | `runner._run_chunk`: load and ramp end that ngspice echoes back vs the request | 2e-5 | relative and absolute terms, both sides | test_tolerances `test_applied_relative`, `test_applied_absolute_floor_at_zero_load` |
| `2e-5` *inline* (+ `1e-15` s or V, `1e-21` F) | `floppack.check_applied`: each packed instance's clock and data PWL (times and levels) and load that ngspice echoes back vs its trial | 2e-5 | relative and absolute terms, both sides, each vector | test_flop_pack `test_an_echo_just_inside_its_allowance_passes_and_just_past_is_a_named_error` |
| `wacor.char.constraint.DEGRADE_PCT` | `constraint.passes`: a flop trial passes when captured with CLK->Q at most (1 + it / 100) × the far trial's | 10.0 | relative (%), one side (a ceiling) | test_flop `test_the_criterion_just_inside_and_just_past_the_degrade` |
| `wacor.char.constraint.RESOLUTION_NS` | `constraint.Search`: the search's final bracket is at most it (its failing end run) | 0.001 | absolute (ns), one side | test_flop `test_search_ends_on_the_passing_side_within_the_resolution`, test_constraint_search |
| `wacor.char.flop.BEFORE_FRAC` | `flop.measure_trial`: Q within it × VDD of its first rail when the measured clock edge starts | 0.02 | × VDD, one side | test_flop `test_q_must_be_at_its_rail_within_before_frac_when_the_edge_starts` |

## Liberty (`wacor/liberty`)

| limit | where | value | kind, sides | just inside / just past |
|---|---|---|---|---|
| `wacor.liberty.reader.RECORDS_REL_TOL` | `reader.records_equal` (the round trip of `liberty/stage.py`) | 1e-9 | relative term, both sides | test_limits `test_records_equal[relative-…]` |
| `wacor.liberty.reader.RECORDS_ABS_TOL` | same | 1e-15 | absolute term, both sides | test_limits `test_records_equal[absolute-…]` |
| `wacor.liberty.writer.MIN_TRANSITION_NS` | `writer`: every transition must lie above it | 0.0 | one side (a floor) | test_char `test_writer_refuses_a_non_positive_transition` |

## Sign-off (`wacor/signoff`)

| limit | where | value | kind, sides | just inside / just past |
|---|---|---|---|---|
| `wacor.signoff.compare.GRID_REL_TOL` | `compare.compare_table`: our index equals a kit index | 1e-4 | relative (isclose), both sides | test_tolerances `test_grid_rel_tol`, `test_grid_match_is_relative_to_the_larger_value` |
| `wacor.signoff.offgrid.OFFGRID_MARGIN` | `offgrid.offgrid_points`: share of the log gap kept from each grid point | 0.05 | a floor the placement keeps: each unseen point sits on an odd 32nd of its interval, 3/32 to 29/32 (`offgrid.snap`); the fixed fractions and the review points alike | test_tolerances `test_offgrid_margin` |
| `wacor.signoff.offgrid.PROBE_REL` | `offgrid`: a point this close (relative) to a grid point, or to a probe of the adaptive index, is on it | 1e-4 | refused (a slip in the fractions or the review points; a point on a probe) | test_tolerances `test_offgrid_on_a_grid_point_of_a_review_point`, `test_offgrid_fraction_on_a_grid_point`; test_unseen `test_a_point_on_a_recorded_probe_is_refused` |
| `wacor.char.refine.REFINE_FRACTION` | the adaptive index: a probe above this share of the point bound splits its cell | 0.75 | a characterisation setting, not an accuracy bound (sign-off's unseen points hold the specification's) | test_refine `test_judge_at_the_fraction_each_term_and_side` |
| `wacor.signoff.pathfiles.SPEF_CAP_REL_TOL` | `pathfiles.read_spef`: a D_NET's caps sum to its total (× max(total, 1 pF)) | 1e-6 | relative term (above 1 pF) and a 1e-6 pF floor below, both sides | test_limits `test_spef_cap_sum` |
| `wacor.signoff.pathfiles.SPEF_CAP_ABS_TOL_PF` | same | 1e-9 | absolute (pF), added to the above | test_limits `test_spef_cap_sum` |
| `wacor.signoff.pathfiles.SHORT_MIN_OHM` | `pathfiles.load_network`, `pathspice.fix_path_deck`: a smaller resistor is raised to it | 1e-3 | one side (a floor) | test_limits `test_short_min_ohm` |
| `wacor.signoff.sdf.SDF_ROUND_TRIP_TOL_NS` | `sdf.compare_edges` (every arc and sense read back from the SDF against OpenSTA's delays before writing) and `sdf.write_both_senses` (which IOPATH line is which sense) | 1.5e-6 | absolute ns, both sides | test_sdf `test_compare_edges_at_the_tolerance_both_sides`, `test_value_matching_holds_to_the_round_trip_tolerance` |
| `wacor.signoff.twins.TWIN_SHIFT_LIMIT` | `twins.shift_gate`: per ep corner, the worst over hd/hdll twin tables of the median \|shift_hdll / shift_hd − 1\| (shift = ep / tt); sign-off section `twins` (issue 10) | 0.03 | relative, both sides (d above and below zero) | test_twins `test_gate_just_inside_and_just_past_on_each_side` |
| `wacor.signoff.pathspice.INIT_LEVEL_TOL` | `pathspice.check_initialised`: the launch flop's Q sits within it × VDD of the level its first clock pulse set, when the measured edge starts (CLK->Q arc decks and the register write_path_spice deck) | 0.1 | × VDD, both sides of both rails | test_pathcheck `test_an_initialised_flop_sits_within_its_tolerance_of_the_rail` |
| `wacor.signoff.pathspice.LEVEL_TOL_V` | `pathspice.check_deck_sides`: a side source of the write_path_spice deck sits on a rail | 1e-6 | absolute V, both sides of both rails | test_pathcheck `test_a_side_source_must_sit_on_a_rail` |
| `wacor.signoff.pathspice.ARC_STOP_TRIES` | `pathspice.run_arc`: a path arc deck that trips "Timestep too small" at its stop time is run again with the stop one grid step later; the last try raises | 3 | count of runs (never seconds); one side | test_pathcheck `test_a_run_that_trips_at_its_stop_is_run_again_later` (three runs, then the named error) |
| `wacor.signoff.pathspice.ARC_STEP_TRIES` | `pathspice.run_arc`: one that trips inside the window is run again with the maximum step halved; then the error | 2 | count of halvings (never seconds); one side | test_pathcheck `test_a_run_that_trips_at_its_stop_is_run_again_later` (the steps m, m/2, m/4, then the named error) |
| `1e-12` *inline* (`TIME_UNIT_TOL` in the test) | `pathcheck._prepare`: the Liberty time unit is 1 ns | 1e-12 | relative, both sides | test_limits `test_liberty_time_unit_is_1ns` |
| `wacor.signoff.timing.SLACK_AGREE_NS` | `timing.signoff_timing`: worst_slack vs the worst path's slack; `mcmm.parse_results` (each corner); `mcmm._single_corner_gates` (gate) | 1e-6 | absolute (ns), both sides, setup and hold | test_limits `test_slack_agree`, `test_mcmm_results_agree[…-path-…]`, `test_single_corner_gate` |
| `wacor.signoff.timing.LISTED_WORST_TOL` | `timing._limit_counts`: the listing's worst check slack vs the API's | 1e-8 | absolute, both sides, max_slew and max_capacitance | test_limits `test_listed_worst_agrees_with_the_api` |
| `wacor.signoff.timing.CHECK_ROW_DIGITS_TOL` | `timing.parse_check_types`: slack = limit − value, in units of the last printed digit | 1.5 | absolute term, both sides | test_limits `test_check_row_slack_is_limit_minus_value[digits-…]` |
| `wacor.signoff.timing.CHECK_ROW_REL_TOL` | same, relative to the larger of limit and value | 1e-6 | relative term, both sides | test_limits `test_check_row_slack_is_limit_minus_value[relative-…]` |
| `0` *inline* | `timing.parse_violators` (a listed violator's slack ≤ 0); `LimitCheck.violated` (< 0) | 0.0 | one side each | test_limits `test_violator_slack_at_zero` |
| `1e-12` *inline* (`MCMM_ALL_AGREE_NS` in the test) | `mcmm.parse_results`: worst over all corners = the worst corner's | 1e-12 | absolute (ns), both sides | test_limits `test_mcmm_results_agree[…-all-…]` |
| `wacor.signoff.refs.reference.START_FRAC` | `reference.simulate_edge`: output starts near a rail | 0.10 | × VDD, both sides | test_tolerances_ref `test_start_frac`, `test_level_limits_to_the_float` |
| `wacor.signoff.refs.reference.SETTLE_FRAC` | `reference.simulate_edge`: output ends near the other rail; no crossing near the start rail | 0.01 | × VDD, both sides | test_tolerances_ref `test_settle_frac_end_level`, `test_no_crossing_at_start_rail`, `test_level_limits_to_the_float` |
| `wacor.signoff.refs.reference.RAMP_TOL` | `reference.simulate_edge`: measured ramp vs slew × derate | 1e-3 | relative, both sides | test_tolerances_ref `test_ramp_tol`, `test_ramp_limit_itself_is_inside` |
| `wacor.signoff.refs.reference.MAX_RUNS` | `reference.simulate_edge`: runs of an unsettled point (window × `WINDOW_GROWTH`) | 4 | a count, one side | test_tolerances_ref `test_max_runs_and_window_growth` |
| `1e-9` *inline* | `reference._stop_time`: grid units of float noise before rounding up to `STOP_GRID_S` | 1e-9 | one side per grid point | test_tolerances_ref `test_stop_time_noise_allowance` |
| `wacor.signoff.refs.refflop_deck.START_FRAC` | `refflop_deck.classify`: Q at the zone start near the rail D held (else the deck failed) | 0.10 | × VDD, both sides, both rails | test_refflop `test_deck_start_frac` |
| `wacor.signoff.refs.refflop_deck.SETTLE_FRAC` | `refflop_deck.classify`: Q at the end near the new rail (captured) or the old one (it stayed) | 0.01 | × VDD, one side per rail | test_refflop `test_deck_settle_frac` |
| `wacor.signoff.refs.refflop_deck.RAMP_TOL` | `refflop_deck.classify`: the capture edge's measured slew-threshold time vs slew × derate | 1e-3 | relative, both sides | test_refflop `test_deck_ramp_tol` |
| `wacor.signoff.refs.refflop_deck.MAX_RUNS` | `refflop_deck.run_trials`: windows of an unsettled trial (× `WINDOW_GROWTH`), then a failed capture | 3 | a count, one side | test_refflop `test_unsettled_trial_runs_again_with_a_longer_window` |
| `wacor.signoff.refs.refflop_deck.ABORT_TRIES` | `refflop_deck.run_trials`: runs of a trial whose transient ngspice stopped early (maximum step × `STEP_RETRY` each), then SpiceError | 3 | a count, one side | test_refflop `test_early_stop_is_run_again_with_a_shorter_step` |
| `wacor.signoff.refs.devref.VG_STEP_V` | `devref.figures`: gm peak strictly inside the sweep (`VG_STEP_V` .. `VG_SPAN_V` − step) | 0.001 | both ends | test_tolerances_ref `test_gm_peak_inside_sweep` |

## Not numeric tolerances (left out of the table)

- **Sign checks.** ION, beta and gm must be > 0. Vds and the ION of `measure` must be
  > 0. Writer indices must be ≥ 0. The derate ratio is taken only where the underated
  delay is > 0. `test_tolerances_ref` `test_ion_beta_positive` tries the devref ones at
  the smallest float.
- **Counts and guards.** `MAX_K`, `MAX_EXTENSIONS`, `MAX_NFEV`, the 7-point minimum of a
  gate sweep, and the hierarchy depth of `extract`.
- **Input ranges of the job and the spec.** `n_dies` must be 50..200,
  `variance_threshold` in (0, 1], grid positions 0..6, `seed` and `workers` ≥ 0, and
  `derate_early` ≤ 1 ≤ `derate_late`. `tests/test_config.py` tries them at and past each
  bound. Each value of `spec/accuracy.toml` must lie in (0, ceiling], the ceiling in
  `gates.ACCURACY_KEYS` (0.5 for a relative bound, 1.0 for a median, 0.1 ns, 0.1 V, 10
  for the radius, 1e-3 for its tolerance): a typo, not a choice.
  `tests/test_accuracy_spec.py` `test_each_sane_range_at_its_ends` tries each at its
  ceiling, at the smallest positive float, one float past the ceiling and at zero.
- **Exact comparisons.** A threshold crossing in `waveform`, a timing sense, and
  `corner_order`'s `expect`.
