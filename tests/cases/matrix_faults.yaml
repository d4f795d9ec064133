# Planted faults at matrix level (blocks/matrix): damage to a copy of the rendered matrix
# netlist (tests/test_matrix.damage: unary cell `cell`, instance XU<cell> of dactrim_matrix,
# pointed at a copy of the cell subckt whose devices matching `device`, a regex on the
# instance name, have W and L scaled by w and l), the conditions the short form runs, and the
# rows that must fail (with the text each one's reason must hold at every condition; null: any)
# while the other cells hold.
cases:
  # the mission's fault: one unit source (cell 6's 16 units) scaled by 1.5, beyond the trim
  # range. The untrimmed transfer shows it (INL), the window check names the cell (row 3)
  - name: unit_source_x1p5
    damage: {cell: 6, device: 'XU\d+', w: 1.5}
    conditions: [[tt, 27], [ss, 85]]
    fail: {mat_window: "[6]", mat_inl_nom: null, mat_dnl_nom: null}
  # a cascode bias low enough to push one cell into triode: cell 3's cascode eight times long
  # (its VGS up, its unit sources' VDS down under VDSAT). The headroom row names it
  - name: cell3_cascode_triode
    damage: {cell: 3, device: XC, l: 8.0}
    conditions: [[tt, 27], [ss, 85]]
    fail: {mat_headroom: "cell 3 unit"}
