# Layout cases: the generated row tile (dactrim_unary_row, design.tile.cells cells in one DNW)
# and its planted faults, through every sign-off check.
# plant: {patch: <name>, KEY: value, ...}: the deliberate test bug tests/plants/<name>.patch,
# applied to copies of the layout code with each @KEY@ given its value; the case's tile is
# built by the patched copies (the checks then run on that GDS with the product's code).
# layout_spec: design overrides seen by the layout only (the schematic keeps the spec); spec:
# overrides of the spec itself, seen by layout and schematic alike (validated like any spec
# file). A case with neither plant nor layout_spec is drawn as designed. `expect` per check (a
# check not named is not run for that case):
#   drc / drc_min / drc_rule      Magic drc(full): exact count, at least, a message substring
#   kdrc / kdrc_min / kdrc_rule   KLayout sky130A_mr.drc (all its sections): items, at least, a rule
#   ring / ring_min / ring_kind   isolated-p-well ring check: violations, at least, a prefix
#                                 (a kind of flow/ringcheck.py: ring ptap ntap vdnw body shared pin vsub)
#   lvs_match / lvs_min_count     Netgen verdict against netlist.write_row, at least this many errors
#   distinct                      nets that stay separate ports in the lvs and pex extractions
#   shorted                       the two ports Magic must report "electrically shorted"
#   post                          {row: verdict} from the post-layout (RC) trim sweep at tt 27 C
#                                 (the main job runs the nominal's at every post-layout condition;
#                                 a case of another cell count gets its own schematic sweep)
cases:
  - name: nominal
    expect: {drc: 0, kdrc: 0, ring: 0, lvs_match: true, distinct: [B0, B1, B2, VSUB],
             post: {post_layout_err: met, cell_trim_ratio: met, cell_trim_reach: met}}
  - name: row_15_cells             # the matrix's row: 15 cells in one DNW, 14 strips, VSS fed
    spec: {design: {tile: {cells: 15}}}   # from one end of its met3 rail (0.19 % at tt 27 C)
    expect: {drc: 0, kdrc: 0, ring: 0, lvs_match: true, post: {post_layout_err: met}}
  - name: strap_b1_to_sub          # planted: cell 1's p-well strapped to the substrate tap (T1)
    plant: {patch: unary_layout_strap_body_to_sub, CELL: 1}
    expect: {lvs_match: false, lvs_min_count: 1, shorted: [VSUB, B1], ring: 1, ring_kind: vsub,
             post: {cell_trim_ratio: miss}}
  # the DNW spacing cut: the next block's DNW (3 um, n-well over it, n-tap on VDNW) right of
  # the tile's one DNW, one grid step closer than dnwell.3 (KLayout calls the rule dnwell.2)
  - name: dnw_neighbour_short
    plant: {patch: unary_layout_dnw_neighbour, GAP: 6.295}
    expect: {drc: 1, drc_rule: "dnwell.3", kdrc: 1, kdrc_rule: "dnwell.2", ring: 0}
  - name: dnw_neighbour_edge       # exactly at the rule: clean
    plant: {patch: unary_layout_dnw_neighbour, GAP: 6.3}
    expect: {drc: 0, kdrc: 0, ring: 0, lvs_match: true}
  # a back-end rule on the tile: another block's met1 wire right of the VDNW pad, one grid
  # step under m1.2 (met1 spacing, 0.14 um); no front-end rule sees it
  - name: met1_neighbour_short
    plant: {patch: unary_layout_met1_neighbour, GAP: 0.135}
    expect: {drc_min: 1, drc_rule: "(met1.2)", kdrc: 1, kdrc_rule: "m1.2", ring: 0}
  - name: met1_neighbour_edge      # exactly at the rule: clean
    plant: {patch: unary_layout_met1_neighbour, GAP: 0.14}
    expect: {drc: 0, kdrc: 0, ring: 0}
  # the strip spacing cut: the n-well strip between two p-wells one grid step under nwell.1
  - name: strip_narrow
    plant: {patch: unary_layout_strip_w, W: 0.835}
    expect: {drc_min: 1, drc_rule: "nwell.1", kdrc_min: 1, kdrc_rule: "nwell.1", ring: 0}
  - name: strip_edge               # exactly the kit minimum, as the row is drawn: clean
    expect: {drc: 0, kdrc: 0, ring: 0, lvs_match: true}
  # a gap in the strip between cells 0 and 1: their p-wells are one. At >= 1.27 um (nwell.2a)
  # no DRC deck sees it; the ring check, extraction and LVS do
  - name: strip_gap
    plant: {patch: unary_layout_strip_gap, GAP: 2.0}
    expect: {drc: 0, kdrc: 0, ring: 1, ring_kind: shared, lvs_match: false, shorted: [B0, B1]}
  - name: strip_gap_narrow         # under 1.27 um the strip's two ends also break nwell.2a
    plant: {patch: unary_layout_strip_gap, GAP: 1.0}
    expect: {drc_min: 1, drc_rule: "nwell.2a", ring: 1, ring_kind: shared}
  - name: open_ns                  # LVS one net off: cell 1's array drains cut from its cascode
    plant: {patch: unary_layout_open_net, NET: NS}
    expect: {lvs_match: false, lvs_min_count: 1}
  # planted: gap (1 um) in the n-well ring's top side, over cell 1. The gapped p-well still
  # extracts as its own body, so LVS matches: Magic drc(full) and the ring check are the guards
  - name: ring_gap
    plant: {patch: unary_layout_ring_gap, GAP: 1.0}
    expect: {drc_min: 1, drc_rule: "nwell.5a", ring: 1, ring_kind: "ring", lvs_match: true}
  # Unit size drawn off in EVERY cell: a common shift (each cell moves alike, the replica drawn
  # from the same unit with them), which post_layout_err (cell against cell) does not see and
  # is not meant to; LVS holds device sizes at 0.1 % and is the gate for these two.
  - name: unit_w_drawn_3pct_wide   # planted (CI): key device mis-sized in the layout (0.825 vs 0.8)
    layout_spec: {design: {unit: {w: 0.825}}}
    expect: {lvs_match: false}
  - name: unit_w_drawn_1step_narrow   # one grid step narrow (0.795 vs 0.8, 0.6 %): LVS fails on W
    layout_spec: {design: {unit: {w: 0.795}}}
    expect: {lvs_match: false}
  # post_layout_err's just-past case: cell 1's units one grid step narrow, the others at the
  # spec's W. Cell 1 then sits 0.61 % under the others at tt 27 C (limit 0.54 %, half the
  # smallest trim step): cell to cell, so the row must miss; LVS fails on W too
  - name: cell1_unit_w_1step_narrow
    plant: {patch: unary_layout_cell_unit_w, CELL: 1, W: 0.795}
    expect: {drc: 0, kdrc: 0, ring: 0, lvs_match: false, post: {post_layout_err: miss}}
  - name: ring_tap_cut             # planted: the ring's n-tap off the VDNW pin (bridge left off);
                                   # LVS still matches (VDNW carries no device): only the ring check sees it
    plant: {patch: unary_layout_cut_ring_tap}
    expect: {drc: 0, kdrc: 0, ring: 1, ring_kind: vdnw, lvs_match: true}
  - name: ptap_cut                 # planted: cell 1's p-tap cut from its body pin B1 (no via)
    plant: {patch: unary_layout_open_net, NET: B}
    expect: {drc: 0, kdrc: 0, ring: 2, ring_kind: body, lvs_match: false}
  - name: bodies_joined            # planted: B0 and B1 joined by a met2 bar over both body rings
    plant: {patch: unary_layout_join_bodies, I: 0, J: 1}
    expect: {drc: 0, kdrc: 0, ring: 1, ring_kind: shared, lvs_match: false, shorted: [B0, B1]}
  - name: bodies_joined_12         # the same between cells 1 and 2
    plant: {patch: unary_layout_join_bodies, I: 1, J: 2}
    expect: {ring: 1, ring_kind: shared, shorted: [B1, B2]}
  - name: outputs_shorted          # planted: OUTP and OUTN buses shorted by met1
    plant: {patch: unary_layout_short_nets, A: OUTP, B: OUTN}
    expect: {drc: 0, kdrc: 0, ring: 0, lvs_match: false, shorted: [OUTP, OUTN]}
