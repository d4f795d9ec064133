# The one unmet list: every figure not met and every item of the mission not yet built.
# DERIVED from spec/inventory.yaml and the main job's verdicts by flow/inventory.py; do not
# edit by hand. Regenerate with
#   python -m flow.inventory --write --results build/signoff/results.json
# (without --results the rows keep the statuses this file gives them). CI prints it on every
# run (make unmet); no release is cut while it holds an entry. tests/test_inventory.py holds
# it against the derivation.
unmet:
- id: inl
  kind: row
  reason: no DAC yet; the calibrated 8-bit subsystem bench (M2) does not exist; row inl (binding) not
    measured
- id: dnl
  kind: row
  reason: no DAC yet; the calibrated 8-bit subsystem bench (M2) does not exist; row dnl (binding) not
    measured
- id: area
  kind: row
  reason: only the M1 area model's estimate (dacmodel/area.py, ~0.0083 mm2); of the matrix only the unary
    cells' row tile is drawn (blocks/unary_cell), the binary segment, the calibration unit, the ladder
    and the muxes (blocks/trim) are not, so nothing drawn can be measured; row area (binding) not measured
- id: sfdr
  kind: row
  reason: never measured; a coherent FFT needs the whole DAC (the M2 top-level bench); row sfdr (stretch)
    not measured
- id: cell_matrix
  kind: block
  reason: 'built in part: the whole matrix at transistor level (blocks/matrix: 15 cells, binary segment,
    calibration unit, bias, drivers; benches and model); of its layout only the unary row tile is drawn
    (15 cells as a layout case), so the matrix has no DRC, LVS or extraction'
- id: ref_cal_bias
  kind: block
  reason: built in part (template, benches and model, blocks/refbias); no layout, so no DRC, LVS or extraction
- id: comparator
  kind: block
  reason: built in part (template, benches and model, blocks/comparator); no layout, so no DRC, LVS or
    extraction
- id: trim_path
  kind: block
  reason: built in part (template and benches, blocks/trim); no layout, so no DRC, LVS or extraction
- id: cal_fsm
  kind: block
  reason: built in part (RTL, synthesis, STA, co-simulation, blocks/digital); no layout, so no DRC, LVS
    or extraction
- id: cell_matrix.layout
  kind: view
  reason: the unary row tile only (3 cells; 15 as a layout case); the binary segment is not drawn, the
    matrix not laid out whole
- id: cell_matrix.symbol
  kind: view
  reason: no xschem symbol
- id: cell_matrix.lef
  kind: view
  reason: no LEF
- id: cell_matrix.model
  kind: view
  reason: no behavioural Verilog-A (the numpy model is the design model, not a view)
- id: ref_cal_bias.layout
  kind: view
  reason: the bias and the calibration unit are not drawn (with the matrix layout, M3)
- id: ref_cal_bias.symbol
  kind: view
  reason: no xschem symbol
- id: ref_cal_bias.lef
  kind: view
  reason: no LEF
- id: ref_cal_bias.model
  kind: view
  reason: no behavioural Verilog-A (the numpy model is the design model, not a view)
- id: comparator.layout
  kind: view
  reason: 'the comparator is not drawn (MIM caps on the capm grid, common-centroid pairs: a later issue)'
- id: comparator.symbol
  kind: view
  reason: no xschem symbol
- id: comparator.lef
  kind: view
  reason: no LEF
- id: comparator.model
  kind: view
  reason: no behavioural Verilog-A (the numpy model is the design model, not a view)
- id: trim_path.layout
  kind: view
  reason: the ladder and the muxes are not drawn
- id: trim_path.symbol
  kind: view
  reason: no xschem symbol
- id: trim_path.lef
  kind: view
  reason: no LEF
- id: trim_path.model
  kind: view
  reason: no behavioural Verilog-A
- id: cal_fsm.layout
  kind: view
  reason: no place and route of the synthesised netlist
- id: cal_fsm.symbol
  kind: view
  reason: no xschem symbol
- id: cal_fsm.lef
  kind: view
  reason: no LEF
- id: full_matrix
  kind: matrix
  reason: the matrix is built and simulated whole (blocks/matrix) but drawn only as a 15-cell row of unary
    cells (a layout case); the binary segment, the calibration unit and the bias are not drawn
- id: m2
  kind: milestone
  reason: no top-level calibration bench of the subsystem at tt/ss/ff and no 30-seed Monte Carlo of it,
    so rows 1 to 4 are not held against the model
- id: m3
  kind: milestone
  reason: the unary row tile alone is laid out, checked and extracted; no layout of the trim ladder and
    muxes, the reference/bias, the comparator, the digital block or the whole matrix, so the subsystem's
    rows are not met after extraction
- id: m4
  kind: milestone
  reason: no symbol, LEF or behavioural Verilog-A of any block; the main job's datasheet covers the built
    blocks' rows, not the DAC's
- id: next_sort_swap
  kind: next_release
  reason: not built
- id: next_ptat_bias
  kind: next_release
  reason: not built
- id: next_10bit
  kind: next_release
  reason: not built (the M1 model quotes its area only, dac.ten_bit)
- id: ref_line_sigma
  kind: row
  reason: 'design target: the lines'' ratio as the cells see it (pfet copies and both replicas) against
    the mirrors'' allowance alone; the replicas'' mismatch is the larger part, and within ref_supply the
    model''s least ratio is 1.5 x the target (blocks/refbias/README.md); the M1 model draws the replicas,
    so its yield already counts them; row ref_line_sigma (target) misses <= 1 ratio'
  value: 1.6606641344274322
  where: tt 27C
- id: ref_line_reach
  kind: row
  reason: 'design target: the worst of the lines'' ratio as the cells see it against three times the mirrors''
    allowance over the window''s reach; out of reach within ref_supply as ref_line_sigma (blocks/refbias/README.md);
    row ref_line_reach (target) misses <= 0.24 ratio'
  value: 0.2464375589792269
  where: tt 27C
- id: area_ratio
  kind: row
  reason: the premise (trimmed smaller than untrimmed at intrinsic accuracy) does not hold in the M1 area
    model; stretch, printed, gates nothing; row area_ratio (stretch) misses <= 1 ratio
  value: 1.0854942727861123
  where: tt 27C
