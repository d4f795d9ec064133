# Planted faults of the main job's own checks (tests/test_signoff_checks.py). Each must fail
# its named row, and the design as it is must pass it. Each is the test's damage to a copy
# (tests/plants), never a product switch.
#
# mc_seed: damage to the rendered Monte Carlo decks (the row's ss 27 C deck; the ladder's one
# deck) before ngspice reads them: (old, new) substrings replaced, each of which must be in the
# deck ({seed}: the spec's seed of that Monte Carlo, {other}: another). `why`: text the row's
# reason must hold.
mc_seed:
  # the seed moved into the control block: set after the netlist's draws, the run not repeatable
  - name: set_rndseed_instead_of_option
    replace: [[".option seed={seed}\n", "* seed option left out\n"],
              ["set num_threads=1\n", "set num_threads=1\nset rndseed={seed}\n"]]
    why: "reported no seed"
  # a fixed seed, but not the spec's
  - name: another_seed
    replace: [[".option seed={seed}\n", ".option seed={other}\n"]]
    why: "drew with seed {other}"
  # the seed fixed but not reported: nothing to hold against the spec, so it counts
  - name: seed_not_reported
    replace: [[".option seedinfo\n", "* seedinfo left out\n"]]
    why: "reported no seed"

# sdc: one entry of the SDC the job wrote changed; `line`: the command (and flag) whose line
# is changed; scale: its first number times this; drop_port: one port left out of it;
# delete: the line left out; append: a command added. `entry`: the one entry that differs.
sdc:
  - {name: period_doubled, line: create_clock, scale: 2.0, entry: clock}
  - {name: uncertainty_halved, line: set_clock_uncertainty, scale: 0.5, entry: clock_uncertainty}
  - {name: clock_transition_doubled, line: set_clock_transition, scale: 2.0, entry: clock_transition}
  - {name: input_transition_halved, line: set_input_transition, scale: 0.5, entry: input_transition}
  - {name: input_delay_doubled, line: set_input_delay, scale: 2.0, entry: input_delay}
  - {name: output_delay_halved, line: set_output_delay, scale: 0.5, entry: output_delay}
  - {name: output_load_doubled, line: set_load, scale: 2.0, entry: load}
  - {name: early_derate_1pct_up, line: "set_timing_derate -early", scale: 1.01, entry: derate_early}
  - {name: late_derate_1pct_down, line: "set_timing_derate -late", scale: 0.99, entry: derate_late}
  - {name: max_transition_doubled, line: set_max_transition, scale: 2.0, entry: max_transition}
  - {name: max_capacitance_doubled, line: set_max_capacitance, scale: 2.0, entry: max_capacitance}
  - {name: input_delay_port_left_out, line: set_input_delay, drop_port: "din[4]", entry: input_delay}
  - {name: load_port_left_out, line: set_load, drop_port: "sw[3]", entry: load}
  - {name: max_capacitance_left_out, line: set_max_capacitance, delete: true, entry: max_capacitance}
  - {name: false_path_added, append: "set_false_path -from [get_ports rst_n]", entry: "line "}   # entry: its line

# decoder: RTL copies (written to the test's run folder and synthesised) whose decoder is
# wrong; `count` din codes must differ on the gate netlist, `spans` named in the reason.
decoder:
  - name: thermometer_lines_5_6_swapped
    old: "therm[k] = (k < m);"
    new: "therm[k] = ((k == 5 ? 6 : k == 6 ? 5 : k) < m);"
    count: 16
    spans: "96..111"
  - name: thermometer_one_line_too_many
    old: "therm[k] = (k < m);"
    new: "therm[k] = (k <= m);"
    count: 240
    spans: "0..239"
  - name: binary_bits_0_1_swapped
    old: "bsw <= din[3:0];"
    new: "bsw <= {din[3:2], din[0], din[1]};"
    count: 128
