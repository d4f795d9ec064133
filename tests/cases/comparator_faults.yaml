# Planted faults of the calibration comparator (blocks/comparator) and the cases just inside
# them. Each case runs the short form of the decide bench for `decks` [kind, corner, temp] with
# `count` instances, its `damage` done by tests/test_comparator.py to copies of what the
# product renders, and expects each named row's verdict; `raw_row4` judges the raw
# (one-phase) decision error against row 4's limit. Damage:
#   load_length: [p, n]   the netlist's load resistors' model length L times p (XRLP) and n
#                         (XRLN), in the reference and in every per-temperature copy
#   outputs_crossed       the netlist's level shifter gates swapped (XM11 on QM, XM12 on QP)
#   phi1_low              the decide decks' PHI1 source a constant 0 V
#   drop_lines: [...]     the decide decks' lines holding any of these left out
cases:
  # mission: the comparator's first sampling phase removed. PHI1 never rises: nothing is
  # sampled or stored, the strobe decides on the step from the parked steering alone
  - name: phase1_removed
    damage: {phi1_low: true}
    decks: [[mc, tt, 27]]
    count: 4
    expect: {cmp_error: miss, cmp_target: miss}
  # a load resistor 5 % long: the two-phase difference cancels it ...
  - name: load_5pct_two_phase
    damage: {load_length: [1.05, 1.0]}
    decks: [[mc, tt, 27]]
    count: 6
    expect: {cmp_error: met, cmp_target: met, cmp_sense: met}
  # ... one phase against the comparator's own zero does not (5 % of 256 uA: 6.4 LSB)
  - name: load_5pct_raw
    damage: {load_length: [1.05, 1.0]}
    decks: [[raw, tt, 27]]
    count: 4
    raw_row4: miss
  # the latch's outputs crossed into the level shifter: every decision the wrong way
  - name: outputs_crossed
    damage: {outputs_crossed: true}
    decks: [[mc, tt, 27]]
    count: 3
    expect: {cmp_sense: miss, cmp_error: miss}
  # the seed left out: the draw is not repeatable, the seed row counts the deck
  - name: no_setseed
    damage: {drop_lines: [setseed]}
    decks: [[mc, tt, 27]]
    count: 2
    expect: {cmp_mc_seed: miss}
  # the design itself, short: every row the deck feeds is met
  - name: nominal
    decks: [[mc, tt, 27]]
    count: 6
    expect: {cmp_error: met, cmp_target: met, cmp_sense: met, cmp_mc_seed: met}
