# Planted faults of the calibration comparator (blocks/comparator) and the cases just inside
# them. Each case renders the comparator (netlist knobs: rl_scale, crossed), runs the short
# form of the decide bench (bench knobs: phase1, drop) for `decks` [kind, corner, temp] with
# `count` instances, and expects each named row's verdict; `raw_row4` judges the raw (one-phase)
# decision error against row 4's limit.
cases:
  # mission: the comparator's first sampling phase removed. PHI1 never rises: nothing is
  # sampled or stored, the strobe decides on the step from the parked steering alone
  - name: phase1_removed
    bench: {phase1: false}
    decks: [[mc, tt, 27]]
    count: 4
    expect: {cmp_error: miss, cmp_target: miss}
  # a load resistor 5 % long: the two-phase difference cancels it ...
  - name: load_5pct_two_phase
    netlist: {rl_scale: [1.05, 1.0]}
    decks: [[mc, tt, 27]]
    count: 6
    expect: {cmp_error: met, cmp_target: met, cmp_sense: met}
  # ... one phase against the comparator's own zero does not (5 % of 256 uA: 6.4 LSB)
  - name: load_5pct_raw
    netlist: {rl_scale: [1.05, 1.0]}
    decks: [[raw, tt, 27]]
    count: 4
    raw_row4: miss
  # the latch's outputs crossed into the level shifter: every decision the wrong way
  - name: outputs_crossed
    netlist: {crossed: true}
    decks: [[mc, tt, 27]]
    count: 3
    expect: {cmp_sense: miss, cmp_error: miss}
  # the seed left out: the draw is not repeatable, the seed row counts the deck
  - name: no_setseed
    bench: {drop: [setseed]}
    decks: [[mc, tt, 27]]
    count: 2
    expect: {cmp_mc_seed: miss}
  # the design itself, short: every row the deck feeds is met
  - name: nominal
    decks: [[mc, tt, 27]]
    count: 6
    expect: {cmp_error: met, cmp_target: met, cmp_sense: met, cmp_mc_seed: met}
