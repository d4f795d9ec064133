about: The first cell of every table row the main job's report and datasheet printed before the block
  interface (issue 15; commit 4f917b3). tests/test_signoff.py holds the new report and datasheet to keep
  every one of them.
report:
- row
- inl
- dnl
- trim_range
- cmp_error
- pw_leak
- area
- sfdr
- fs_accuracy
- cal_time
- cell_trim_ratio
- cell_trim_reach
- cell_nominal_err
- cell_leak
- cell_steer_off
- model_trim_err
- model_leak_ratio
- model_sigma_ratio
- post_layout_err
- post_leak_ratio
- tap_sys_err
- model_tap_err
- ladder_mc_ratio
- tap_mc_budget
- mux_ron_ratio
- mux_fwd
- trim_step_min
- trim_step_max
- model_code_err
- mux_settle
- model_settle_ratio
- dig_setup_slack
- dig_hold_slack
- dig_gate_equiv
- dig_cosim_codes
- dig_timing_ratio
- m1_yield
- m1_window_yield
- m1_trim_ratio
- m1_leak
- m1_char_sigma
- m1_char_body
- m1_char_trim
- m1_char_leak
- m1_hand_quant
- m1_hand_untrimmed
- m1_hand_binary_dnl
- cmp_target
- area_ratio
- drc_magic
- drc_klayout
- lvs
- pwell_ring
- condition
- tt -40C
- tt 27C
- tt 85C
- ss -40C
- ss 27C
- ss 85C
- ff -40C
- ff 27C
- ff 85C
- tt -40C post
- tt 27C post
- tt 85C post
- ss -40C post
- ss 27C post
- ss 85C post
- ff -40C post
- ff 27C post
- ff 85C post
- tap
- '0'
- '1'
- '2'
- '3'
- '4'
- '5'
- '6'
- '7'
- '8'
- '9'
- '10'
- '11'
- '12'
- '13'
- '14'
- '15'
- quantity
- cell pitch, um
- tile width, um
- tile height, um
- tile area, um2
- area per cell, um2
- isolated p-well per cell, um2 (perimeter um)
- 'overhead: tile - gate area, um2'
- code
- process corner
- tt
- ss
- ff
- ckq_r
- ckq_f
- setup_r
- setup_f
- step
- layout (Magic)
- DRC Magic drc(full)
- DRC KLayout sky130A_mr
- LVS (Magic extract + Netgen)
- isolated p-well ring check
- RC extraction
- C extraction (pex)
- DC benches (schematic)
- Monte Carlo (schematic)
- M1 budget model (numpy, no search)
- post-layout DC bench (RC)
- numpy model and figures
- 'trim: ladder taps, Monte Carlo and mux (parts)'
- 'trim: every code into the row''s cells'
- 'trim: settling (extracted row)'
- 'digital: synthesis'
- 'digital: gate-level testbench'
- 'digital: static timing'
- 'digital: pin timing vs ngspice'
- 'digital: co-simulation (gate, ngspice d_cosim + Icarus)'
- sum of steps
- job wall time (steps overlap)
datasheet:
- row
- inl
- dnl
- trim_range
- cmp_error
- pw_leak
- area
- cmp_target
- cell_trim_ratio
- cell_trim_reach
- cell_nominal_err
- cell_leak
- cell_steer_off
- model_trim_err
- model_leak_ratio
- model_sigma_ratio
- post_layout_err
- post_leak_ratio
- drc_magic
- drc_klayout
- lvs
- pwell_ring
- tap_sys_err
- model_tap_err
- ladder_mc_ratio
- tap_mc_budget
- mux_ron_ratio
- mux_fwd
- trim_step_min
- trim_step_max
- model_code_err
- mux_settle
- model_settle_ratio
- dig_setup_slack
- dig_hold_slack
- dig_gate_equiv
- dig_cosim_codes
- dig_timing_ratio
- m1_yield
- m1_window_yield
- m1_trim_ratio
- m1_leak
- m1_char_sigma
- m1_char_body
- m1_char_trim
- m1_char_leak
- m1_hand_quant
- m1_hand_untrimmed
- m1_hand_binary_dnl
- sfdr
- fs_accuracy
- cal_time
- area_ratio
