# The one list of figures not yet met. CI prints it on every run; no release is
# cut while it holds a row. A row leaves only when a test measures it met
# (tests/test_signoff.py::test_unmet_list_matches_measurements holds this file
# against the measured verdicts; tests/test_gates.py::test_unmet_list_cites_what_exists
# holds every path it names).
unmet:
  - id: inl
    reason: no DAC yet; the calibrated 8-bit subsystem bench (M2) does not exist
  - id: dnl
    reason: no DAC yet; the calibrated 8-bit subsystem bench (M2) does not exist
  - id: cmp_error
    reason: the switched-capacitor comparator block does not exist yet
  - id: area
    reason: estimated by the M1 area model (flow/area.py) at ~0.0104 mm2; only the unary cells' row tile is laid out (blocks/unary_cell), the matrix, the trim ladder and muxes (blocks/trim) not drawn
  - id: cmp_target
    reason: design target set by the M1 budget (3 sigma 0.06 LSB); the switched-capacitor comparator block does not exist yet
