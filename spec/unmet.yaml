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
  - id: trim_range
    reason: predicted by the M1 model (m1_trim_ratio, flow/budget.py) at the chosen W=L=0.8 unit; measured only on the spine pair at W=L=1 (cell_trim_ratio) until the resized cell (M1 proof) and the DAC bench (M2)
  - id: cmp_error
    reason: the switched-capacitor comparator block does not exist yet
  - id: pw_leak
    reason: predicted by the M1 model and the ngspice characterisation at the window top (m1_leak); measured only on the spine pair (cell_leak); the ladder that sets the DAC's body window does not exist yet
  - id: area
    reason: estimated by the M1 area model (flow/area.py) at ~0.0104 mm2; only the cell pair is laid out, matrix plus trim ladders and muxes not drawn
  - id: cmp_target
    reason: design target set by the M1 budget (3 sigma 0.06 LSB); the switched-capacitor comparator block does not exist yet
