# Planted layout faults through every sign-off check the mission names.
# kwargs go to the layout generator; `expect` per check:
#   kdrc_min / kdrc: KLayout sky130A_mr.drc items   ring_min / ring: ring-check violations
#   ring_kind: prefix of one ring violation         lvs_match: Netgen verdict
#   post: {row: verdict} from the post-layout trim sweep (tt 27 C)
# layout_spec: spec overrides seen by the layout generator only (the schematic keeps the spec)
cases:
  - name: nominal
    kwargs: {}
    expect: {kdrc: 0, ring: 0, lvs_match: true,
             post: {post_layout_err: met, cell_trim_ratio: met, cell_trim_reach: met}}
  - name: strap_b1_to_sub          # planted: p-well strapped to substrate
    kwargs: {strap_body_to_sub: 1}
    expect: {lvs_match: false, ring_min: 1, ring_kind: "vsub", post: {cell_trim_ratio: miss}}
  - name: dnw_gap_short            # planted: DNW spacing cut one grid step below 6.3 um
    kwargs: {dnw_gap: 6.295}
    expect: {kdrc_min: 1, kdrc_rule: "dnwell.2"}
  - name: dnw_gap_edge             # at the rule: clean
    kwargs: {dnw_gap: 6.3}
    expect: {kdrc: 0, ring: 0}
  - name: ring_gap                 # gap in cell 1's n-well ring
    kwargs: {ring_gap: 1.0}
    expect: {ring_min: 1, ring_kind: "ring"}
  - name: unit_w_drawn_3pct_wide    # planted (CI): key device mis-sized in the layout,
    layout_spec: {design: {unit: {w: 1.03}}}   # just past LVS's 1 % W tolerance and the 2 % post-layout limit
    kwargs: {}
    expect: {lvs_match: false, post: {post_layout_err: miss}}
