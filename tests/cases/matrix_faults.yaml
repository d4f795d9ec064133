# Planted faults at matrix level (blocks/matrix): the netlist knobs of
# blocks/matrix/netlist.matrix_netlist, the conditions the short form runs, and the rows that
# must fail (each naming `names`) while the others hold.
cases:
  # the mission's fault: one unit source (cell 6's 16 units) scaled by 1.5, beyond the trim
  # range. The untrimmed transfer shows it (INL), the window check names the cell (row 3)
  - name: unit_source_x1p5
    netlist: {unit_w_scale: [1, 1, 1, 1, 1, 1, 1.5, 1, 1, 1, 1, 1, 1, 1, 1]}
    conditions: [[tt, 27], [ss, 85]]
    fail: {mat_window: "[6]", mat_inl_nom: null, mat_dnl_nom: null}
  # a cascode bias low enough to push one cell into triode: cell 3's cascode eight times long
  # (its VGS up, its unit sources' VDS down under VDSAT). The headroom row names it
  - name: cell3_cascode_triode
    netlist: {device_scale: {cell: 3, device: XC, l: 8.0}}
    conditions: [[tt, 27], [ss, 85]]
    fail: {mat_headroom: "cell 3 unit"}
