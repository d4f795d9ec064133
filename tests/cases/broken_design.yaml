# Broken designs through the main job (short form: the conditions below only).
# Each must give rc 1, a written report and results.json, and every row named under
# `miss` failing with a one-line reason that contains the given text; no traceback.
# The breakage is the test's, on copies (tests/plants); the product takes no fault.
#   spec:   overrides deep-merged into the spec;
#   patch:  {name, subs}: tests/plants/<name>.patch (a deliberate test bug) applied to a copy
#           of the code it names (the layout generator, the KLayout DRC runner), its @KEY@
#           placeholders given by subs;
#   drop:   lines left out of the decks a unary cell schematic bench renders
#           ({dc|mc: [substring, ...]}); each substring must be in every such deck
cases:
  # the two output buses shorted in the layout: LVS fails, and the extracted netlist has
  # one output port, so the post-layout sweep reads the whole row (or nothing) for a cell
  - name: outputs_shorted
    patch: {name: unary_layout_short_nets, subs: {A: OUTP, B: OUTN}}
    spec: {montecarlo: {count: 4}}
    conditions: [[tt, 27]]
    miss:
      lvs: ""
      cell_trim_reach: ""
  # the KLayout DRC runner leaves a section of the kit's deck off: its reading of the report
  # fails the step, and the drc_klayout row with it (one item fewer is never a pass)
  - name: klayout_beol_off
    patch: {name: kdrc_beol_off}
    spec: {montecarlo: {count: 4}}
    conditions: [[tt, 27]]
    miss:
      drc_klayout: "deck section(s) not run: beol (0 of its"
  - name: klayout_offgrid_off
    patch: {name: kdrc_offgrid_off}
    spec: {montecarlo: {count: 4}}
    conditions: [[tt, 27]]
    miss:
      drc_klayout: "deck section(s) not run: offgrid (0 of its"
  # the Monte Carlo reads the nominal section: no mismatch is drawn, zero spread
  - name: zero_mc_spread
    spec: {corners: {tt: {mc_lib: tt}}, montecarlo: {count: 4}}
    conditions: [[tt, 27]]
    miss:
      cell_trim_ratio: "no mismatch was drawn"
      model_sigma_ratio: "no mismatch was drawn"
  # the DC bench writes no trim curve
  - name: no_vector
    drop: {dc: ["wrdata trim"]}
    spec: {montecarlo: {count: 4}}
    conditions: [[tt, 27]]
    miss:
      cell_trim_reach: "the bench wrote no trim0.txt"
      model_trim_err: "wrote no trim0.txt"
      cell_trim_ratio: "no trim curve"
      post_layout_err: "no schematic trim curve"
  # the Monte Carlo's seed option left out (the draw then changes run to run, its figures
  # inside their bands): the seed ngspice reports is none, and the row that reads it back fails
  - name: mc_seed_not_fixed
    drop: {mc: [".option seed"]}
    spec: {montecarlo: {count: 4}}
    conditions: [[tt, 27]]
    miss:
      cell_mc_seed: "ngspice reported no seed"
