# Schematic-level planted faults and limit-edge cases. Each case renders the pair
# (netlist knobs) under the spec (overrides), runs the DC bench at `conditions`,
# and expects each named row's verdict.
cases:
  # planted (mission): one unit source -- MSB cell 1's unit devices -- scaled by 1.5:
  # 12 % more current than the window's reverse end can take back
  - name: unit_source_x1p5
    netlist: {unit_w_scale: [1.0, 1.5]}
    conditions: [[tt, 27], [ss, -40], [ff, 85]]
    expect: {cell_trim_reach: miss}
  # the other side of the same gate: too weak for the window's forward end
  - name: unit_source_x0p7
    netlist: {unit_w_scale: [1.0, 0.7]}
    conditions: [[tt, 27], [ff, 85]]
    expect: {cell_trim_reach: miss}
  # just inside: a 20 % strong cell is still trimmed to target
  - name: unit_source_x1p2
    netlist: {unit_w_scale: [1.0, 1.2]}
    conditions: [[tt, 27], [ss, -40], [ff, 85]]
    expect: {cell_trim_reach: met}
  # leakage gate: forward end moved past the point where the drawn junctions' 85 C
  # current reaches 1 % I_LSB (21.0 nA at +0.34 V) ...
  - name: window_fwd_0p34
    spec: {design: {window: {vmax: {value: 0.34, unit: V}, points: 35}}}   # 10 mV steps: vref stays a point
    conditions: [[tt, 85], [ss, 85], [ff, 85]]
    expect: {cell_leak: miss}
  # ... and just inside it (16.4 nA at +0.33 V)
  - name: window_fwd_0p33
    spec: {design: {window: {vmax: {value: 0.33, unit: V}, points: 34}}}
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
