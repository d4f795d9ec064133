# The inventory of the brief: every item shared/mission.md asks for, and what proves it built.
# Loaded only through flow/inventory.py (one-line errors naming this file and the key); the
# unmet list spec/unmet.yaml is DERIVED from it (python -m flow.inventory --write ...).
#
#   id        rows: the spec row id; views: <block>.<view>; others free (lower case)
#   kind      row | block | view | matrix | milestone | fault | next_release
#   mission   the item of mission.md's list, verbatim and whole (tests/test_inventory.py holds
#             every list item to exactly one entry: a reworded or renamed one fails); views
#             name `block` and `view` (schematic benches layout symbol lef model) instead
#   proof     what exists: {row: id} (met in the main job's verdicts), {test: node id} (exists,
#             and did not fail in this session), {file: repository path}; a list needs all;
#             null: not built
#   missing   what of the item is not built (required with proof: null; with a proof the item
#             is built in part and stays unmet). Strict: a view or block that exists only in
#             part is unmet with that reason
items:
  # ---- rows: the user's binding table (rows 1 to 6) -----------------------------------------
  - id: inl
    kind: row
    mission: "|INL| <= 0.5 LSB after calibration."
    proof: {row: inl}
    missing: no DAC yet; the calibrated 8-bit subsystem bench (M2) does not exist
  - id: dnl
    kind: row
    mission: "|DNL| <= 0.5 LSB after calibration."
    proof: {row: dnl}
    missing: no DAC yet; the calibrated 8-bit subsystem bench (M2) does not exist
  - id: trim_range
    kind: row
    mission: "Per-cell trim range >= 3x the Monte-Carlo sigma of MSB-cell error."
    proof: {row: trim_range}
  - id: cmp_error
    kind: row
    mission: "Comparator decision error <= 0.25 LSB, 3 sigma, including trnoise sized from .noise."
    proof: {row: cmp_error}
  - id: pw_leak
    kind: row
    mission: "Forward-biased p-well leakage <= 1% of I_LSB at 85 C."
    proof: {row: pw_leak}
  - id: area
    kind: row
    mission: "Matrix plus trim area <= 0.03 mm2."
    proof: {row: area}
    missing: >-
      only the M1 area model's estimate (dacmodel/area.py, ~0.0083 mm2); of the matrix only the
      unary cells' row tile is drawn (blocks/unary_cell), the binary segment, the calibration
      unit, the ladder and the muxes (blocks/trim) are not, so nothing drawn can be measured
  # ---- rows: stretch (measured and printed, gate nothing) -------------------------------------
  - id: sfdr
    kind: row
    mission: "static SFDR from a coherent FFT"
    proof: {row: sfdr}
    missing: never measured; a coherent FFT needs the whole DAC (the M2 top-level bench)
  - id: fs_accuracy
    kind: row
    mission: "full-scale current accuracy"
    proof: {row: fs_accuracy}
  - id: cal_time
    kind: row
    mission: "calibration time"
    proof: {row: cal_time}

  # ---- the five blocks --------------------------------------------------------------------------
  - id: cell_matrix
    kind: block
    mission: "the current-cell matrix with cascodes and steering switches;"
    proof:
      - {test: "tests/test_benches.py::test_schematic_rows_met"}
      - {test: "tests/test_layout_signoff.py::test_lvs[nominal]"}
      - {test: "tests/test_layout_signoff.py::test_lvs[row_15_cells]"}
      - {test: "tests/test_matrix.py::test_netlist_is_the_lvs_reference"}
      - {test: "tests/test_matrix.py::test_untrimmed_against_the_model"}
    missing: >-
      built in part: the whole matrix at transistor level (blocks/matrix: 15 cells, binary
      segment, calibration unit, bias, drivers; benches and model); of its layout only the unary
      row tile is drawn (15 cells as a layout case), so the matrix has no DRC, LVS or extraction
  - id: ref_cal_bias
    kind: block
    mission: "the reference/calibration unit and cascode bias;"
    proof:
      - {test: "tests/test_refbias.py::test_netlist_is_the_lvs_reference"}
      - {test: "tests/test_refbias.py::test_copies_inside_the_mirrors_allowance"}
    missing: built in part (template, benches and model, blocks/refbias); no layout, so no DRC, LVS or extraction
  - id: comparator
    kind: block
    mission: >-
      a switched-capacitor comparator on cap_mim_m3_1 that cancels its own offset by
      differencing two phases, with preamp and Schmitt latch after the on-chip DNL-estimation
      comparator in the second reference;
    proof:
      - {test: "tests/test_comparator.py::test_row4_against_the_users_limit_and_the_budgets_target"}
      - {test: "tests/test_comparator.py::test_netlist_is_the_lvs_reference"}
    missing: built in part (template, benches and model, blocks/comparator); no layout, so no DRC, LVS or extraction
  - id: trim_path
    kind: block
    mission: "a res_xhigh_po ladder spanning a small forward/reverse body range, with a 16:1 transmission-gate mux per cell;"
    proof:
      - {test: "tests/test_trim_parts.py::test_rows_met_at_the_spec_conditions"}
      - {test: "tests/test_trim_path.py::test_trim_rows_met_at_every_condition"}
    missing: built in part (template and benches, blocks/trim); no layout, so no DRC, LVS or extraction
  - id: cal_fsm
    kind: block
    mission: "a walking-bit calibration FSM in Verilog, synthesised by Yosys to sky130_fd_sc_hd and co-simulated as XSPICE digital."
    proof:
      - {test: "tests/test_digital_rtl.py::test_decoder_and_calibration_match_the_model"}
      - {test: "tests/test_digital_sta.py::test_rows_are_filled_and_met"}
      - {test: "tests/test_digital_cosim.py::test_cosim_stores_the_models_codes"}
    missing: built in part (RTL, synthesis, STA, co-simulation, blocks/digital); no layout, so no DRC, LVS or extraction

  # ---- each block's views ---------------------------------------------------------------------
  - id: cell_matrix.schematic
    kind: view
    block: cell_matrix
    view: schematic
    proof:
      - {test: "tests/test_lvs_tolerance.py::test_nominal_netlist_is_the_design"}
      - {test: "tests/test_matrix.py::test_netlist_is_the_lvs_reference"}
  - id: cell_matrix.benches
    kind: view
    block: cell_matrix
    view: benches
    proof:
      - {test: "tests/test_benches.py::test_schematic_rows_met"}
      - {test: "tests/test_matrix.py::test_untrimmed_against_the_model"}
      - {test: "tests/test_matrix.py::test_real_trim_path_at_the_reference_code"}
  - id: cell_matrix.layout
    kind: view
    block: cell_matrix
    view: layout
    proof:
      - {test: "tests/test_layout_signoff.py::test_lvs[nominal]"}
      - {test: "tests/test_layout_signoff.py::test_magic_drc[row_15_cells]"}
    missing: the unary row tile only (3 cells; 15 as a layout case); the binary segment is not drawn, the matrix not laid out whole
  - id: cell_matrix.symbol
    kind: view
    block: cell_matrix
    view: symbol
    proof: null
    missing: no xschem symbol
  - id: cell_matrix.lef
    kind: view
    block: cell_matrix
    view: lef
    proof: null
    missing: no LEF
  - id: cell_matrix.model
    kind: view
    block: cell_matrix
    view: model
    proof: null
    missing: "no behavioural Verilog-A (the numpy model is the design model, not a view)"
  - id: ref_cal_bias.schematic
    kind: view
    block: ref_cal_bias
    view: schematic
    proof: {test: "tests/test_refbias.py::test_netlist_is_the_lvs_reference"}
  - id: ref_cal_bias.benches
    kind: view
    block: ref_cal_bias
    view: benches
    proof:
      - {test: "tests/test_refbias.py::test_copies_inside_the_mirrors_allowance"}
      - {test: "tests/test_refbias.py::test_lines_ratio_is_the_cells_not_the_copies"}
      - {test: "tests/test_refbias.py::test_a_deck_without_a_fixed_seed_fails_its_row"}
  - id: ref_cal_bias.layout
    kind: view
    block: ref_cal_bias
    view: layout
    proof: null
    missing: the bias and the calibration unit are not drawn (with the matrix layout, M3)
  - id: ref_cal_bias.symbol
    kind: view
    block: ref_cal_bias
    view: symbol
    proof: null
    missing: no xschem symbol
  - id: ref_cal_bias.lef
    kind: view
    block: ref_cal_bias
    view: lef
    proof: null
    missing: no LEF
  - id: ref_cal_bias.model
    kind: view
    block: ref_cal_bias
    view: model
    proof: null
    missing: "no behavioural Verilog-A (the numpy model is the design model, not a view)"
  - id: comparator.schematic
    kind: view
    block: comparator
    view: schematic
    proof: {test: "tests/test_comparator.py::test_netlist_is_the_lvs_reference"}
  - id: comparator.benches
    kind: view
    block: comparator
    view: benches
    proof:
      - {test: "tests/test_comparator.py::test_row4_against_the_users_limit_and_the_budgets_target"}
      - {test: "tests/test_comparator.py::test_trnoise_is_the_rule_from_noise"}
      - {test: "tests/test_comparator.py::test_the_sense_is_the_fsms"}
  - id: comparator.layout
    kind: view
    block: comparator
    view: layout
    proof: null
    missing: "the comparator is not drawn (MIM caps on the capm grid, common-centroid pairs: a later issue)"
  - id: comparator.symbol
    kind: view
    block: comparator
    view: symbol
    proof: null
    missing: no xschem symbol
  - id: comparator.lef
    kind: view
    block: comparator
    view: lef
    proof: null
    missing: no LEF
  - id: comparator.model
    kind: view
    block: comparator
    view: model
    proof: null
    missing: "no behavioural Verilog-A (the numpy model is the design model, not a view)"
  - id: trim_path.schematic
    kind: view
    block: trim_path
    view: schematic
    proof: {test: "tests/test_trim_parts.py::test_benches_ran_what_the_spec_says"}
  - id: trim_path.benches
    kind: view
    block: trim_path
    view: benches
    proof:
      - {test: "tests/test_trim_parts.py::test_rows_met_at_the_spec_conditions"}
      - {test: "tests/test_trim_path.py::test_trim_rows_met_at_every_condition"}
  - id: trim_path.layout
    kind: view
    block: trim_path
    view: layout
    proof: null
    missing: the ladder and the muxes are not drawn
  - id: trim_path.symbol
    kind: view
    block: trim_path
    view: symbol
    proof: null
    missing: no xschem symbol
  - id: trim_path.lef
    kind: view
    block: trim_path
    view: lef
    proof: null
    missing: no LEF
  - id: trim_path.model
    kind: view
    block: trim_path
    view: model
    proof: null
    missing: no behavioural Verilog-A
  - id: cal_fsm.schematic
    kind: view
    block: cal_fsm
    view: schematic
    proof: {test: "tests/test_digital_synth.py::test_netlist_is_kit_cells_only"}
  - id: cal_fsm.benches
    kind: view
    block: cal_fsm
    view: benches
    proof:
      - {test: "tests/test_digital_rtl.py::test_decoder_and_calibration_match_the_model"}
      - {test: "tests/test_digital_cosim.py::test_cosim_stores_the_models_codes"}
      - {test: "tests/test_digital_sta.py::test_rows_are_filled_and_met"}
  - id: cal_fsm.layout
    kind: view
    block: cal_fsm
    view: layout
    proof: null
    missing: no place and route of the synthesised netlist
  - id: cal_fsm.symbol
    kind: view
    block: cal_fsm
    view: symbol
    proof: null
    missing: no xschem symbol
  - id: cal_fsm.lef
    kind: view
    block: cal_fsm
    view: lef
    proof: null
    missing: no LEF
  # a digital block's behavioural model is its RTL (what the co-simulation runs), held to the
  # M1 model's search decision by decision
  - id: cal_fsm.model
    kind: view
    block: cal_fsm
    view: model
    proof: {test: "tests/test_digital_rtl.py::test_decoder_and_calibration_match_the_model"}

  # ---- the full matrix (the segmentation) -------------------------------------------------------
  - id: full_matrix
    kind: matrix
    mission: "The segmentation is 4+4: 15 unary cells plus a binary segment, with a 2 uA LSB."
    proof:
      - {test: "tests/test_layout_signoff.py::test_lvs[row_15_cells]"}
      - {test: "tests/test_matrix.py::test_netlist_is_the_lvs_reference"}
      - {test: "tests/test_matrix.py::test_untrimmed_against_the_model"}
    missing: >-
      the matrix is built and simulated whole (blocks/matrix) but drawn only as a 15-cell row of
      unary cells (a layout case); the binary segment, the calibration unit and the bias are not
      drawn

  # ---- milestones: each one's proof -------------------------------------------------------------
  - id: m1
    kind: milestone
    mission: "M1: sizing scripts, templates and the Python calibration model. Proof: the model matches a transistor-level single-cell trim sweep."
    proof:
      - {row: model_trim_err}
      - {test: "tests/test_benches.py::test_model_tolerance_catches_gross_errors"}
      - {test: "tests/test_budget.py::test_every_model_row_met"}
      - {test: "tests/test_frozen.py::test_binding_rows_are_the_frozen_table"}
  - id: m2
    kind: milestone
    mission: "M2: the whole subsystem calibrates in a top-level bench at tt/ss/ff, plus 30 fixed-seed Monte Carlo runs with small unit sources. Proof: rows 1 to 4 against the model."
    proof: null
    missing: >-
      no top-level calibration bench of the subsystem at tt/ss/ff and no 30-seed Monte Carlo
      of it, so rows 1 to 4 are not held against the model
  - id: m3
    kind: milestone
    mission: >-
      M3: generated layout is DRC-clean and LVS-clean with the body nets kept distinct, and
      still meets the rows after extraction. A layout check confirms every isolated p-well is
      ringed by n-well on deep n-well.
    proof:
      - {test: "tests/test_layout_signoff.py::test_lvs[nominal]"}
      - {test: "tests/test_layout_signoff.py::test_ring_check[nominal]"}
      - {test: "tests/test_layout_signoff.py::test_bodies_distinct"}
      - {test: "tests/test_layout_signoff.py::test_post_layout[nominal]"}
    missing: >-
      the unary row tile alone is laid out, checked and extracted; no layout of the trim
      ladder and muxes, the reference/bias, the comparator, the digital block or the whole
      matrix, so the subsystem's rows are not met after extraction
  - id: m4
    kind: milestone
    mission: "M4: symbol, LEF, behavioural Verilog-A and datasheet."
    proof: null
    missing: >-
      no symbol, LEF or behavioural Verilog-A of any block; the main job's datasheet covers
      the built blocks' rows, not the DAC's

  # ---- planted faults that must fail ----------------------------------------------------------
  - id: fault_unit_x1p5
    kind: fault
    mission: "one unit source scaled by 1.5, beyond trim range;"
    proof:
      - {test: "tests/test_faults_schematic.py::test_schematic_fault[unit_source_x1p5]"}
      - {test: "tests/test_matrix.py::test_planted_fault[unit_source_x1p5]"}
  - id: fault_pwell_strap
    kind: fault
    mission: "one p-well strapped to substrate, which LVS and the trim-range row must catch;"
    proof:
      - {test: "tests/test_layout_signoff.py::test_lvs[strap_b1_to_sub]"}
      - {test: "tests/test_layout_signoff.py::test_post_layout[strap_b1_to_sub]"}
  - id: fault_taps_shorted
    kind: fault
    mission: "two ladder taps shorted;"
    proof:
      - {test: "tests/test_trim_parts.py::test_shorted_taps_fail_model_tap_err_by_name"}
      - {test: "tests/test_trim_path.py::test_planted_shorted_taps_fail_and_name_the_code"}
  - id: fault_cmp_phase1
    kind: fault
    mission: "the comparator's first sampling phase removed;"
    proof: {test: "tests/test_comparator.py::test_planted_fault[phase1_removed]"}
  - id: fault_dnw_spacing
    kind: fault
    mission: "a deep-n-well spacing cut."
    proof:
      - {test: "tests/test_layout_signoff.py::test_magic_drc[dnw_neighbour_short]"}
      - {test: "tests/test_layout_signoff.py::test_klayout_drc[dnw_neighbour_short]"}

  # ---- the next release -------------------------------------------------------------------------
  - id: next_sort_swap
    kind: next_release
    mission: "the second reference's sort-and-swap reordering as an option for residual INL"
    proof: null
    missing: not built
  - id: next_ptat_bias
    kind: next_release
    mission: "a pnp_05v5 PTAT bias"
    proof: null
    missing: not built
  - id: next_10bit
    kind: next_release
    mission: "a 10-bit variant"
    proof: null
    missing: not built (the M1 model quotes its area only, dac.ten_bit)

# Why spec rows outside the mission's table stand unmet (the derivation lists every row not met)
row_notes:
  ref_line_sigma: >-
    design target: the lines' ratio as the cells see it (pfet copies and both replicas) against
    the mirrors' allowance alone; the replicas' mismatch is the larger part, and within ref_supply
    the model's least ratio is 1.5 x the target (blocks/refbias/README.md); the M1 model draws the
    replicas, so its yield already counts them
  ref_line_reach: >-
    design target: the worst of the lines' ratio as the cells see it against three times the
    mirrors' allowance over the window's reach; out of reach within ref_supply as ref_line_sigma
    (blocks/refbias/README.md)
  area_ratio: the premise (trimmed smaller than untrimmed at intrinsic accuracy) does not hold in the M1 area model; stretch, printed, gates nothing
