# Layout sign-off cases for tests/test_layout_signoff.py.
# kwargs go to blocks/unary_cell/layout.py (via flow.magic.build); `expect` lists the
# outcome per check (a check not named is not asserted for that case).
#   drc: exact Magic drc(full) count        drc_min: at least this many errors
#   drc_rule: a substring of one error message
#   lvs_match: Netgen verdict               lvs_min_count: at least this many LVS errors
#   distinct: nets that must stay separate nets (and ports) in the lvs and pex extractions
#   shorted: the two ports Magic must report as "electrically shorted"
cases:
  - name: nominal
    kwargs: {}
    expect: {drc: 0, lvs_match: true, distinct: [B0, B1, VSUB]}
  - name: strap_b1_to_sub          # planted: cell 1's p-well strapped to the substrate tap
    kwargs: {strap_body_to_sub: 1}
    expect: {lvs_match: false, lvs_min_count: 1, shorted: [VSUB, B1]}
  - name: dnw_gap_short            # planted: DNW-DNW spacing one grid step below 6.3 um
    kwargs: {dnw_gap: 6.295}
    expect: {drc_min: 1, drc_rule: "dnwell.3"}
  - name: dnw_gap_edge             # exactly at the rule: clean
    kwargs: {dnw_gap: 6.3}
    expect: {drc: 0, lvs_match: true}
  - name: open_ns                  # LVS one net off: cell 1's array drains cut from its cascode
    kwargs: {open_net: NS}
    expect: {lvs_match: false, lvs_min_count: 1}
  - name: ring_gap                 # n-well ring opened (1 um) on cell 1: only DRC sees it
    kwargs: {ring_gap: 1.0}
    expect: {drc_min: 1, drc_rule: "nwell.5a"}
