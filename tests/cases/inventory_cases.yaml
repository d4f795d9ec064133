# Planted inventories (tests/test_inventory.py): each case edits spec/inventory.yaml and must
# fail with a message holding `expect`. Edits: drop (item ids), add (items), set ({id: {key:
# value}}, null deletes the key), rename ({old id: new id}), raw (the whole file's text).
# `check` names where it must fail: load (a one-line error naming the file and the key),
# proofs (a proof names what does not exist), coverage (against mission.md's lists), unmet
# (the committed spec/unmet.yaml differs from the derivation).
cases:
  # ---- against the mission's lists: missing, extra, reworded, renamed ---------------------------
  - name: fault_item_missing
    drop: [fault_cmp_phase1]
    check: coverage
    expect: "mission faults item has no inventory entry: \"the comparator's first sampling phase removed\""
  - name: next_release_item_missing
    drop: [next_10bit]
    check: coverage
    expect: "mission next_release item has no inventory entry: 'a 10-bit variant'"
  - name: view_missing
    drop: [trim_path.lef]
    check: coverage
    expect: "block trim_path: 0 entries for view lef"
  - name: extra_item
    add: [{id: fault_cascode_short, kind: fault, mission: "one cascode shorted", proof: null, missing: not built}]
    check: coverage
    expect: "items.fault_cascode_short.mission: not an item of the mission's lists"
  - name: item_quoted_twice
    add: [{id: fault_taps_again, kind: fault, mission: "two ladder taps shorted;", proof: null, missing: again}]
    check: coverage
    expect: "is quoted by 2 entries (fault_taps_shorted, fault_taps_again)"
  - name: quote_reworded
    set: {m4: {mission: "M4: symbol, LEF and datasheet."}}
    check: coverage
    expect: "mission milestones item has no inventory entry: 'M4: symbol, LEF, behavioural Verilog-A and datasheet'"
  - name: quote_shortened                 # a part of the item is not the item
    set: {comparator: {mission: "a switched-capacitor comparator on cap_mim_m3_1"}}
    check: coverage
    expect: "items.comparator.mission: not an item of the mission's lists"
  - name: quote_renamed                   # the fault renamed to something softer
    set: {fault_cmp_phase1: {mission: "the comparator's sampling phases checked"}}
    check: coverage
    expect: "mission faults item has no inventory entry"
  - name: kind_changed
    set: {fault_cmp_phase1: {kind: next_release}}
    check: coverage
    expect: "items.fault_cmp_phase1: kind next_release, but it quotes a faults item (kind fault)"
  - name: unmet_item_renamed              # a renamed entry leaves the committed list behind
    rename: {next_sort_swap: next_sort_and_swap}
    check: unmet
    expect: "'next_sort_and_swap' is not met but missing from the unmet list"
  - name: unmet_item_proof_added          # claimed built without regenerating the list
    set: {m4: {proof: {test: "tests/test_inventory.py::test_proofs_exist"}, missing: null}}
    check: unmet
    expect: "'m4' is on the unmet list but the derivation does not list it"
  # ---- proofs that name what does not exist --------------------------------------------------------
  - name: proof_test_function_missing
    set: {fault_unit_x1p5: {proof: {test: "tests/test_faults_schematic.py::test_schematic_fault_gone"}}}
    check: proofs
    expect: "items.fault_unit_x1p5.proof: 'tests/test_faults_schematic.py' has no test 'test_schematic_fault_gone'"
  - name: proof_test_param_missing
    set: {fault_unit_x1p5: {proof: {test: "tests/test_faults_schematic.py::test_schematic_fault[unit_source_x9]"}}}
    check: proofs
    expect: "no parameter 'unit_source_x9'"
  - name: proof_test_file_missing
    set: {fault_dnw_spacing: {proof: {test: "tests/test_dnw.py::test_spacing"}}}
    check: proofs
    expect: "test file 'tests/test_dnw.py' does not exist"
  - name: proof_row_missing
    set: {m1: {proof: [{row: model_trim_error}]}}
    check: proofs
    expect: "row 'model_trim_error' is not a row of"
  - name: proof_file_missing
    set: {trim_path.layout: {proof: {file: blocks/trim/layout.py}, missing: null}}
    check: proofs
    expect: "file 'blocks/trim/layout.py' does not exist"
  - name: row_note_for_no_row
    set_notes: {cmp_goal: "no such row"}
    check: proofs
    expect: "row_notes.cmp_goal: not a row of"
  # ---- malformed input: one line naming the file and the key ---------------------------------------
  - name: unknown_kind
    set: {fault_unit_x1p5: {kind: hazard}}
    check: load
    expect: "items.fault_unit_x1p5.kind: unknown kind 'hazard'"
  - name: unknown_key
    set: {m1: {owner: lead}}
    check: load
    expect: "items.m1.owner: unknown key"
  - name: no_proof_key
    set: {m2: {proof: "<delete>"}}
    check: load
    expect: "items.m2.proof: missing"
  - name: not_built_without_reason
    set: {m2: {missing: null}}
    check: load
    expect: "items.m2.missing: an item without a proof needs `missing`"
  - name: bad_proof_form
    set: {m1: {proof: {pytest: "tests/test_budget.py::test_every_model_row_met"}}}
    check: load
    expect: "items.m1.proof: expected one of"
  - name: proof_test_not_a_node_id
    set: {m1: {proof: {test: "test_budget::test_every_model_row_met"}}}
    check: load
    expect: "items.m1.proof.test: 'test_budget::test_every_model_row_met' is not a node id"
  - name: generated_file_as_proof
    set: {m4: {proof: {file: build/signoff/datasheet.md}}}
    check: load
    expect: "items.m4.proof.file: 'build/signoff/datasheet.md' is not a path inside the repository"
  - name: row_item_by_another_row
    set: {inl: {proof: {row: dnl}}}
    check: load
    expect: "items.inl.proof: a row item is proved by its own spec row"
  - name: view_of_no_block
    set: {trim_path.lef: {block: trim}}
    check: load
    expect: "items.trim_path.lef.id: a view's id is <block>.<view>"
  - name: view_unknown
    set: {trim_path.lef: {view: gds}}
    check: load
    expect: "items.trim_path.lef.view: unknown view 'gds'"
  - name: duplicate_id
    add: [{id: m1, kind: milestone, mission: "M1 again", proof: null, missing: x}]
    check: load
    expect: "items.m1: duplicate id"
  - name: not_yaml
    raw: "items: [\n  - id: x\n"
    check: load
    expect: "not valid YAML"
  - name: not_a_mapping
    raw: "- id: x\n"
    check: load
    expect: "(top): expected a mapping"
