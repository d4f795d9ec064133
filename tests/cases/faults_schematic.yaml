# Schematic-level planted faults and limit-edge cases. Each case renders the row tile under
# the spec (overrides), runs the DC bench at `conditions`, and expects each named row's
# verdict. A planted fault is the test's damage to a copy (tests/plants), never a product knob:
#   damage.unit_w_scale: one factor per cell; each cell whose factor is not 1 is pointed at a
#                        copy of the cell subckt with its unit sources' W scaled by it
#   damage.replica: plain: the rendered DC decks' replica with its cascode taken out
cases:
  # planted (mission): one unit source -- MSB cell 1's unit devices -- scaled by 1.5:
  # 50 % more current than the window's reverse end (~9 % below nominal) can take back
  - name: unit_source_x1p5
    damage: {unit_w_scale: [1.0, 1.5, 1.0]}
    conditions: [[tt, 27], [ss, -40], [ff, 85]]
    expect: {cell_trim_reach: miss}
  # the other side of the same gate: too weak for the window's forward end
  - name: unit_source_x0p9
    damage: {unit_w_scale: [1.0, 1.0, 0.9]}
    conditions: [[tt, 27], [ff, 85]]
    expect: {cell_trim_reach: miss}
  # just inside: a 5 % strong cell is still trimmed to target (reach margin ~8 %)
  - name: unit_source_x1p05
    damage: {unit_w_scale: [1.0, 1.05, 1.0]}
    conditions: [[tt, 27], [ss, -40], [ff, 85]]
    expect: {cell_trim_reach: met}
  # leakage gate: the window's top moved past the point where a cell's junctions at 85 C
  # pass 1 % I_LSB (row 5, 20 nA; the model says 18.6 nA at +0.34 V, 23.9 nA at +0.35 V) ...
  - name: window_fwd_0p35
    spec: {dac: {window: {vtop: 0.35}}, design: {window: {points: 351}}}
    conditions: [[tt, 85], [ss, 85], [ff, 85]]
    expect: {cell_leak: miss}
  # ... and just inside it
  - name: window_fwd_0p34
    spec: {dac: {window: {vtop: 0.34}}, design: {window: {points: 341}}}
    conditions: [[tt, 85], [ss, 85], [ff, 85]]
    expect: {cell_leak: met}
  # steering gate: a driver whose low level sits at 1.4 V leaves the off switch
  # conducting: 7.4e-4 of the cell at ff 85 C, past 0.1 LSB / 255 (3.9e-4) ...
  - name: switch_low_1p4
    spec: {design: {bias: {vsw_lo: {value: 1.4, unit: V}}}}
    conditions: [[tt, 27], [ff, 85]]
    expect: {cell_steer_off: miss}
  # ... and at 1.3 V it is 7.8e-5: inside
  - name: switch_low_1p3
    spec: {design: {bias: {vsw_lo: {value: 1.3, unit: V}}}}
    conditions: [[tt, 27], [ff, 85]]
    expect: {cell_steer_off: met}
  # the bias replica's systematic error: a plain diode (no cascode: the replica's units at
  # VDS = VGS against the cells' 0.34 V) misses the replica row, the cascoded one meets it
  - name: replica_plain_diode
    damage: {replica: plain}
    conditions: [[tt, 27], [ss, -40], [ff, 85]]
    expect: {cell_nominal_err: miss}
