# Netgen LVS at the spec's signoff.lvs_tolerance (0.1 %, relative) through flow/netgen_tight.tcl
# (tests/test_lvs_tolerance.py). Netgen's test, measured: |a - b| <= t * (a + b) / 2, the same
# for W and L and for either circuit. Against the drawn value the limit is therefore +0.10005 %
# (wide) and -0.09995 % (narrow): the at-limit cases are x1.001 and x0.999001, and x0.999
# (0.10005 % of the mean) is the narrow side's case just past the limit.
# expect: match   the verdict (flow/netgen.judge)
#         prop    property name(s) the JSON's property errors must include (lower case; any one)
#         merged  devices per side after Netgen's parallel merge (57 are read: 3 cells x 19)
# tolerance: passed to flow/netgen.lvs instead of the spec's value.
# damage: a copy of the rendered reference damaged (tests/test_lvs_tolerance.damage): each cell
#         listed (cell: an index or a list) pointed at its own copy of the cell subckt whose
#         devices matching `device` (a regex on the instance name: XU3, XC, XSP, 'XU\d+') have
#         W and L scaled by w and l (default 1; S/D area and perimeter follow W as drawn) and,
#         with m, that multiplier written on them.
schematic:   # damage to the rendered reference, against the nominal layout's extraction
  - {name: nominal, expect: {match: true, merged: 12}}
  # one unit source of MSB cell 1, W
  - {name: unit_w_wide_0p1pct, damage: {cell: 1, device: XU3, w: 1.001}, expect: {match: true}}
  - {name: unit_w_wide_0p11pct, damage: {cell: 1, device: XU3, w: 1.0011}, expect: {match: false, prop: w}}
  - {name: unit_w_wide_0p15pct, damage: {cell: 1, device: XU3, w: 1.0015}, expect: {match: false, prop: w}}
  - {name: unit_w_wide_0p2pct, damage: {cell: 1, device: XU3, w: 1.002}, expect: {match: false, prop: w}}
  - {name: unit_w_narrow_0p0999pct, damage: {cell: 1, device: XU3, w: 0.999001}, expect: {match: true}}
  - {name: unit_w_narrow_0p1pct, damage: {cell: 1, device: XU3, w: 0.999}, expect: {match: false, prop: w}}
  - {name: unit_w_narrow_0p2pct, damage: {cell: 1, device: XU3, w: 0.998}, expect: {match: false, prop: w}}
  # ... L
  - {name: unit_l_long_0p1pct, damage: {cell: 1, device: XU3, l: 1.001}, expect: {match: true}}
  - {name: unit_l_long_0p11pct, damage: {cell: 1, device: XU3, l: 1.0011}, expect: {match: false, prop: l}}
  - {name: unit_l_long_0p2pct, damage: {cell: 1, device: XU3, l: 1.002}, expect: {match: false, prop: l}}
  - {name: unit_l_short_0p0999pct, damage: {cell: 1, device: XU3, l: 0.999001}, expect: {match: true}}
  - {name: unit_l_short_0p1pct, damage: {cell: 1, device: XU3, l: 0.999}, expect: {match: false, prop: l}}
  - {name: unit_l_short_0p2pct, damage: {cell: 1, device: XU3, l: 0.998}, expect: {match: false, prop: l}}
  # the other cell, the cascode and a switch
  - {name: cell0_unit_w_wide_0p2pct, damage: {cell: 0, device: XU3, w: 1.002}, expect: {match: false, prop: w}}
  - {name: cascode_w_wide_0p1pct, damage: {cell: 1, device: XC, w: 1.001}, expect: {match: true}}
  - {name: cascode_w_wide_0p2pct, damage: {cell: 1, device: XC, w: 1.002}, expect: {match: false, prop: w}}
  - {name: cascode_w_narrow_0p2pct, damage: {cell: 1, device: XC, w: 0.998}, expect: {match: false, prop: w}}
  - {name: switch_l_long_0p2pct, damage: {cell: 1, device: XSP, l: 1.002}, expect: {match: false, prop: l}}
  # m: 17 units in the schematic against 16 drawn (Netgen counts parallel devices in M, exactly)
  - {name: unit_m2, damage: {cell: 1, device: XU3, m: 2}, expect: {match: false, prop: m}}
  # a whole cell's unit sources scaled (the check test_layout_signoff.py keeps) still reads as a property error
  - {name: cell1_units_w_x1p1, damage: {cell: 1, device: 'XU\d+', w: 1.1}, expect: {match: false, prop: w}}
  # the tolerance argument is what Netgen applies: 0.15 % passes at 0.2 %
  - {name: unit_w_wide_0p15pct_tol_0p2pct, damage: {cell: 1, device: XU3, w: 1.0015}, tolerance: 0.002,
     expect: {match: true}}

layout:      # layout_spec: spec overrides seen by the layout generator only (it draws every cell alike);
             # damage: as above, on the reference
  - name: unit_w_drawn_1p25pct_wide            # one grid step (5 nm) on 0.8 um
    layout_spec: {design: {unit: {w: 0.81}}, dac: {unary: [0.81, 0.8]}}   # one size in every view
    expect: {match: false, prop: w}
  - name: unit_w_drawn_1p25pct_wide_vs_sch     # the same drawing against its own sizes: clean
    layout_spec: {design: {unit: {w: 0.81}}, dac: {unary: [0.81, 0.8]}}   # one size in every view
    damage: {cell: [0, 1, 2], device: 'XU\d+', w: 1.0125}   # 0.81 um
    expect: {match: true}

synthetic:   # device classes later blocks bring, in a netlist written here for both sides
  netlist: |
    .subckt top a b c sub
    XR1 a m sub sky130_fd_pr__res_xhigh_po W={r_w} L={r_l}
    XR2 m b sub sky130_fd_pr__res_xhigh_po W=0.69 L=10
    XC1 a c sky130_fd_pr__cap_mim_m3_1 W={c_w} L={c_l}
    XC2 a c sky130_fd_pr__cap_mim_m3_1 W=10 L=10
    XP1 a b c sub sky130_fd_pr__pfet_01v8 W={p_w} L={p_l}{p_extra}
    XP2 a b c sub sky130_fd_pr__pfet_01v8 W=1 L=1
    {extra}
    .ends top
  nominal: {r_w: 0.69, r_l: 10, c_w: 10, c_l: 10, p_w: 1, p_l: 1, p_extra: "", extra: "*"}
  # scale: {field: factor} on the schematic; text: {field: text} on the schematic; both: on both.
  # A device outside the tolerance in a parallel pair can read as a count error (M) only.
  cases:
    - {name: pfet_w_wide_0p1pct, scale: {p_w: 1.001}, expect: {match: true}}
    - {name: pfet_w_wide_0p2pct, scale: {p_w: 1.002}, expect: {match: false, prop: [w, m]}}
    - {name: pfet_w_narrow_0p2pct, scale: {p_w: 0.998}, expect: {match: false, prop: [w, m]}}
    - {name: pfet_l_long_0p1pct, scale: {p_l: 1.001}, expect: {match: true}}
    - {name: pfet_l_long_0p2pct, scale: {p_l: 1.002}, expect: {match: false, prop: [l, m]}}
    - {name: pfet_l_short_0p2pct, scale: {p_l: 0.998}, expect: {match: false, prop: [l, m]}}
    - {name: res_w_wide_0p1pct, scale: {r_w: 1.001}, expect: {match: true}}
    - {name: res_w_wide_0p2pct, scale: {r_w: 1.002}, expect: {match: false, prop: w}}
    - {name: res_w_narrow_0p2pct, scale: {r_w: 0.998}, expect: {match: false, prop: w}}
    - {name: res_l_long_0p1pct, scale: {r_l: 1.001}, expect: {match: true}}      # one of two in series
    - {name: res_l_long_0p2pct, scale: {r_l: 1.002}, expect: {match: false, prop: l}}
    - {name: res_l_short_0p2pct, scale: {r_l: 0.998}, expect: {match: false, prop: l}}
    - {name: cap_w_wide_0p1pct, scale: {c_w: 1.001}, expect: {match: true}}
    - {name: cap_w_wide_0p2pct, scale: {c_w: 1.002}, expect: {match: false, prop: [w, m]}}
    - {name: cap_w_narrow_0p2pct, scale: {c_w: 0.998}, expect: {match: false, prop: [w, m]}}
    - {name: cap_l_long_0p1pct, scale: {c_l: 1.001}, expect: {match: true}}
    - {name: cap_l_long_0p2pct, scale: {c_l: 1.002}, expect: {match: false, prop: [l, m]}}
    - {name: cap_l_short_0p2pct, scale: {c_l: 0.998}, expect: {match: false, prop: [l, m]}}
    - {name: pfet_m2, text: {p_extra: " m=2"}, expect: {match: false, prop: m}}
    # the kit drops mult; the project's Tcl compares it again
    - {name: pfet_mult2, text: {p_extra: " mult=2"}, expect: {match: false, prop: [mult, m]}}
    # a kit class netgen_tight.tcl does not name would keep the kit's 1 %: the run fails
    - {name: untightened_class, both: {extra: "XL1 a b c sub sky130_fd_pr__nfet_01v8_lvt W=1 L=1"},
       expect: {match: false, setup: "sky130_fd_pr__nfet_01v8_lvt"}}

# a failing line in the project's Tcl: Netgen goes on ("(ignoring)"); flow/netgen.lvs must not
broken_tcl: |
  error "planted: the project's setup fails"
