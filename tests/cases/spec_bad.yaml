# Malformed specs: each must give a one-line SpecError naming the file and `key`.
# merge: deep-merged into the real spec; set: [path, value]; delete: [path].
cases:
  - {name: unknown_top_key, merge: {colour: blue}, key: colour}
  - {name: missing_montecarlo, delete: [[montecarlo]], key: montecarlo}
  - {name: unknown_corner_in_row, set: [[[rows, 0, corners], [tt, sf]]], key: rows.inl.corners}
  - {name: missing_limit, delete: [[rows, 0, max]], key: rows.inl}
  - {name: unknown_unit, set: [[[rows, 2, unit], furlong]], key: rows.trim_range.unit}
  - {name: unknown_row_key, set: [[[rows, 1, maxx], 0.5]], key: rows.dnl.maxx}
  - {name: unknown_bench, set: [[[rows, 3, bench], bogus]], key: rows.cmp_error.bench}
  - {name: unknown_kind, set: [[[rows, 4, kind], optional]], key: rows.pw_leak.kind}
  - {name: limit_not_number, set: [[[rows, 5, max], small]], key: rows.area.max}
  - {name: min_above_max, set: [[[rows, 15, min], 2.0]], key: rows.model_leak_ratio}
  - {name: temp_out_of_range, set: [[[rows, 0, temps], [27, 400]]], key: rows.inl.temps}
  - {name: unknown_design_unit, set: [[[design, bias, vcas, unit], volts]], key: design.bias.vcas.unit}
  - {name: window_top_at_vss, set: [[[dac, window, vtop], 0.0]], key: dac.window.vtop}
  - {name: window_top_past_leakage, set: [[[dac, window, vtop], 0.45]], key: dac.window.vtop}
  - {name: window_given_twice, set: [[[design, window, vmin], {value: 0.0, unit: V}]], key: design.window}
  - {name: window_two_points, set: [[[design, window, points], 2]], key: design.window.points}
  - {name: unit_not_the_m1_size, set: [[[design, unit, w], 1.0]], key: design.unit}
  - {name: unit_rows_odd_fingers, set: [[[design, unit, rows], 3]], key: design.unit}
  - {name: tile_of_one_cell, set: [[[design, tile, cells], 1]], key: design.tile.cells}
  - {name: corner_without_mc_lib, delete: [[corners, ss, mc_lib]], key: corners.ss}
  - {name: mc_count_zero, set: [[[montecarlo, count], 0]], key: montecarlo.count}
  - {name: duplicate_row, set: [[[rows, 1, id], inl]], key: rows.inl}
  - {name: not_yaml, raw_text: "rows: [unclosed\n", key: "line"}
  - {name: taps_one, set: [[[design, trim, taps], 1]], key: design.trim.taps}
  - {name: missing_signoff, delete: [[signoff]], key: signoff}
  - {name: lvs_tolerance_kit_loose, set: [[[signoff, lvs_tolerance, value], 0.01]], key: signoff.lvs_tolerance}
  - {name: lvs_tolerance_zero, set: [[[signoff, lvs_tolerance, value], 0.0]], key: signoff.lvs_tolerance}
  # the comparator (issue 8)
  - {name: comparator_unknown_device, set: [[[comparator, devices, rin], [0.35, 14.0]]], key: comparator.devices}
  - {name: comparator_fet_too_short, set: [[[comparator, devices, sw], [0.84, 0.1]]], key: comparator.devices.sw}
  - {name: comparator_mim_too_small, set: [[[comparator, devices, ci], [1.0, 22.2]]], key: comparator.devices.ci}
  - {name: comparator_resistor_width, set: [[[comparator, resistors, load, w], 5.0]], key: comparator.resistors.load.w}
  - {name: comparator_search_steps, set: [[[comparator, search, steps], 0]], key: comparator.search.steps}
  - {name: comparator_ibias_unit, set: [[[comparator, ibias, unit], V]], key: comparator}
  - {name: comparator_noise_band, set: [[[comparator, noise, fmax], 1000.0]], key: comparator.noise.fmax}
  - {name: liberty_of_unknown_corner, set: [[[digital, liberty, xx], sky130_fd_sc_hd__xx_025C_1v80]], key: digital.liberty}
  - {name: digital_row_without_liberty, delete: [[digital, liberty, ff]], key: rows.dig_setup_slack.corners}
  - {name: liberty_of_another_corner, set: [[[digital, liberty, ss], sky130_fd_sc_hd__ff_n40C_1v95]], key: digital.liberty.ss}
  # the reference/bias block and the matrix (issue 16)
  - {name: refbias_missing_units, delete: [[refbias, units]], key: refbias}
  - {name: refbias_iref_in_volts, set: [[[refbias, iref, unit], V]], key: refbias.iref}
  - {name: refbias_units_zero, set: [[[refbias, units, binary], 0]], key: refbias.units.binary}
  - {name: refbias_pmirror_too_short, set: [[[refbias, pmirror], [2.0, 0.1]]], key: refbias.pmirror}
  - {name: refbias_unknown_device, set: [[[refbias, devices, spare_fet], [1.0, 1.0]]], key: refbias.devices}
  - {name: matrix_compliance_upside_down, set: [[[matrix, compliance], {lo: 1.8, hi: 0.7}]], key: matrix.compliance}
  - {name: matrix_mc_without_per_deck, delete: [[matrix, mc, per_deck]], key: matrix.mc}
