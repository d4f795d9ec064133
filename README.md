# twinwell-dactrim

A self-calibrating 8-bit current-steering DAC on SKY130 1.8 V devices, built for least
area: unit current sources far below intrinsic-accuracy size, linearity recovered by
trimming the back-gate of each MSB unary cell. Each MSB cell is an `nfet_01v8` source in
its own isolated p-well on deep n-well; that p-well's voltage is the trim knob, so each
body stays a distinct net in the netlist, the layout, extraction and LVS.

Status: the **spine** (issues 2, 5, 7): the MSB unary cell at the M1 size (W = L = 0.8 um
units) drawn as the tile the matrix repeats, a row of three cells whose isolated p-wells
share one deep n-well, carried through every sign-off step with the body window as the DAC
realises it (VSS .. 66 mV, 16 taps, the bias replica on tap 7) and the M1 model matching its
trim sweep point by point, on the schematic and after extraction; the **trim path** (issue
10): the res_xhigh_po ladder over that window and a 16:1 transmission-gate mux per cell, every
code driven into the row's cells, so rows 3 and 5 of the user's table are measured on the real
path and met; the **digital block** (issue 9): the calibration FSM, trim registers and decoder
in Verilog, synthesised by Yosys to sky130_fd_sc_hd, timed by OpenSTA at three corners and
co-simulated in ngspice (XSPICE) to the M1 model's codes; the **comparator** (issue 8): the
switched-capacitor calibration comparator on cap_mim_m3_1 that differences two phases, with a
two-stage preamplifier with output offset storage and a Schmitt-trigger latch, whose decision
error (row 4) is measured over a 30-instance Monte Carlo with trnoise sized from .noise at
tt/ss/ff and -40/85 C and held to its own numpy model; the **reference/calibration unit and
cascode bias** and the **full 4+4 matrix** at transistor level (issue 16): the gate lines from
one pfet diode through cascoded replicas on the reference tap, a transistor cascode bias, the
calibration unit, the 15 unary cells, the binary segment and the steering drivers, with full
scale, the lines' error, headroom over the output compliance range, the window check and the
untrimmed 256-code transfer over 30 Monte Carlo dies held to the M1 model die by die (the gate
lines' ratio as the cells see it, pfet copies and both replicas, misses the bias block's two
design targets `ref_line_sigma` and `ref_line_reach`, written from the mirrors' allowance alone
and out of reach within the bias supply; the M1 model draws the replicas and its yield already
counts them: `blocks/refbias/README.md`); and the **M1 budget** (issue 6): a
unit-size characterisation in ngspice, a numpy model of the whole calibrated 4+4 DAC, the
error budget, least-area sizing, an area model and the frozen specification. Since issue 15 the
main job walks these blocks through one interface (`flow/blockapi.py`, `signoff/`), and the
unmet list is derived from an inventory of the whole brief (`spec/inventory.yaml`): the
layouts of every block but the row tile, the M2 to M4 proofs, the views and the next release
are still on it, with the DAC-level figures.

**M1 verdict: the premise fails at 8 bits and holds at 10 bits.** The model's least-area
calibrated design (unary units W = L = 0.8 um, binary units 3 um, a 0 .. 66 mV body window
from VSS with 16 even-current taps, a comparator at 0.06 LSB 3 sigma) meets |INL|, |DNL| <=
0.5 LSB at 99.5 % model yield over tt/ss/ff and -40/27/85 C in 8,700 um2 of matrix plus
trim. The untrimmed matrix that meets the same rows at the same yield sits at intrinsic
accuracy (W = L = 3.08 um; 5.94 um at 10 bits) and is priced on equal terms: the same
primitives, a floorplan searched over unit and tile rows as the trimmed side's, its own
reference diode: 8,015 um2. A drawn slice of it (`blocks/untrimmed_slice`, two cells, DRC
clean) holds that model within 2 %. Trimmed / untrimmed (issue 15):

| trimmed / untrimmed | 8 bits | 10 bits |
|---|---|---|
| matrix + trim (row 6's definition, `area_ratio`) | 1.09 | 0.43 |
| + code storage (the digital block's 60 trim flops) | 1.56 | 0.49 |
| whole calibrated subsystem (+ FSM and comparator, estimates) | 2.17 | 0.58 |
| dense trimmed tile, against an untrimmed matrix drawn as densely | 1.10 | 0.47 |

At 8 bits the trim (muxes, isolated wells, body routing, ladder) costs what shrinking the
unary units saves, and the code storage, the FSM and the comparator double the subsystem.
The dense tile the matrix layout should aim for (one multi-finger device per cell, one
body-tap strip, the body tracks on met3: 6,515 um2, 0.81 of the untrimmed matrix as drawn)
does not change that against an untrimmed matrix drawn as densely; `area_ratio` stays on the
unmet list. At **10 bits** (4+6) the premise holds on every ratio. Numbers, the lever table,
reasons and the frozen table: `make model` -> `build/model/report.md`. The ratios and areas
here are `budget.area_verdict`'s, run on this tree, with the ladder as its temperature rule
sizes it (`blocks/trim/README.md`, Over temperature): 741 um2 of ladder, 369 um2 before.

## Measured

<!-- measured: generated by `make readme` from build/signoff/results.json; do not edit -->
The user's table (binding rows) from the main job (`make signoff`) at commit `d074ca25912b`;
the full report is `build/signoff/report.md`.

| row | quantity | user | frozen | value | worst at | status |
|---|---|---|---|---|---|---|
| inl | \|INL\| after calibration | max 0.5 LSB | <= 0.5 LSB | - | - | unmeasured |
| dnl | \|DNL\| after calibration | max 0.5 LSB | <= 0.5 LSB | - | - | unmeasured |
| trim_range | per-cell trim range / MC sigma of MSB-cell error | min 3 ratio | >= 3 ratio | 4.563 | ss 27C | met |
| cmp_error | comparator decision error, 3 sigma, with trnoise | max 0.25 LSB | <= 0.25 LSB | 0.02263 | tt 27C | met |
| pw_leak | forward-biased p-well leakage at 85 C | max 2e-08 A | <= 2e-08 A | 1.271e-11 | ss 85C | met |
| area | matrix plus trim area | max 0.03 mm2 | <= 0.015 mm2 | - | - | unmeasured |

Blocks (each README lists its rows):

- `unary_cell` (the unary cell row tile (dactrim_unary_row)): 15 rows, 15 met
- `m1_budget` (the M1 budget (numpy model of the calibrated DAC)): 12 rows, 11 met, 1 miss
- `trim` (the trim path: res_xhigh_po ladder and 16:1 mux per cell): 15 rows, 15 met
- `refbias` (the reference/calibration unit and cascode bias): 13 rows, 11 met, 2 miss
- `matrix` (the full 4+4 matrix: unary cells, binary segment, calibration unit, bias): 17 rows, 17 met
- `digital` (the digital block: calibration FSM, trim registers, decoder): 8 rows, 8 met
- `comparator` (the calibration comparator: switched-capacitor, two-phase offset cancellation): 16 rows, 16 met
- no block yet: inl, dnl, area, sfdr (the DAC-level rows: see the unmet list)
<!-- end measured -->

## Two commands

On a fresh machine with the kit in `$PDK_ROOT` (sky130A) and ngspice, Magic, Netgen,
KLayout, Yosys, Icarus (iverilog, vvp) and OpenSTA (`sta`) on `PATH` (each command makes the
pinned Python venv `.venv` first):

    make signoff    # main job: sign-off of every block in spec signoff.blocks -> build/signoff/report.md, datasheet.md
    make test       # the test suite (a missing kit or tool fails its tests with a one-line 'nokit' reason; nothing is skipped)

Two more targets re-run what the main job reads: `make model` (the M1 budget with its
candidate search, numpy only, ~4 minutes on 4 cores -> `build/model/report.md`) and
`make char` (the unit-size characterisation in ngspice, ~1 minute on 6 workers; its tables
are committed in `blocks/unary_cell/char/` with the commit stamp). After `make signoff`,
`make readme` rewrites the READMEs' measured sections (between the `measured` markers) from
`build/signoff/results.json`; figures quoted in their prose are held to the same results by
`tests/test_readme.py` (`tests/cases/readme_figures.yaml`).

`make` alone lists every target. CI runs `bash .ci/run`: it installs what is missing
(apt, then pip into `.venv`), runs `make test`, and prints the unmet list
(`spec/unmet.yaml`, grouped by kind with counts: rows, blocks, views, faults, milestones, next
release) on every run. The list is derived from the inventory of the brief
(`spec/inventory.yaml`); after the main job's verdicts or the inventory change, regenerate it
with `make unmet-write` (after `make signoff`). Nothing writes into `HOME`; all output goes to `build/`.

The main job takes about 19 minutes on 2 cores (a benchmark, not a test: 1108 s inside the
clean-clone CI run at commit 9db17ed, `taskset -c 0,1`, `--jobs 2`; 630 s on 4 jobs at 0cd5f23),
peak memory 1.5 GB in one ngspice process. The comparator takes the largest share (its eight
30-instance Monte Carlo decks of 12 transients each, 302 s, and its decision-time runs at 1 ns
steps, 128 s); then the matrix (30 Monte Carlo dies of 256 codes each, the real trim path and
the DC bench at 9 conditions, all in one pool, 166 s), the trim path's 16 codes x 3 cells at 9
conditions (125 s), the M1 budget model (10,000 dies x 9 conditions, numpy, one thread beside
the benches), the spine's Monte Carlo and the bias block (92 s, a third of it the loads bench
that reads the lines as the cells see them); synthesis, timing and the co-simulation of the
digital block take under a minute. Its report lists the wall time of every step and the peak memory.

The whole CI run (`bash .ci/run` on a clean clone, empty `HOME`, `taskset -c 0,1`) took 32:59 at
df5e37c, but 1:19:44 at 009f031 on a slower machine, over the hour CI is meant to end within.
That run passed (1610 tests) and its main job took 1818 s. One ngspice process that only loads
the kit's tt section and solves one operating point takes 11.7 s of CPU on that machine; that
run's build folder holds 267 ngspice decks that ran (a log beside each), 260 of them loading the
kit. Nothing has been shortened for it yet: on a machine of that speed, CI running past the hour
is an open fault.

## Layout of the repository

    spec/dactrim.yaml        the spec as data: binding rows (the user's table, frozen at M1
                             with the user's figure beside each), stretch, spine, M1 model and
                             design-target rows, corners, design knobs, the characterisation
                             sizes, the DAC's M1 sizing (`dac:`), Monte Carlo count and seed
    spec/inventory.yaml      every item of the mission (rows, blocks and their views, the full
                             matrix, milestones, planted faults, next release) and its proof
    spec/unmet.yaml          the one unmet list, derived from the inventory (CI prints it)
    flow/                    room 1: tool runners and layout primitives (imports nothing above)
      spec.py                  the one validator (one-line errors naming file and key)
      blockapi.py              the one block interface the main job walks (Context, Result)
      netlist.py               Jinja2 rendering of the cell and row netlists
      ngspice.py               batch ngspice runs, one thread, one run folder each
      figures.py               what every block's benches share: figures per row, one-line failures
      layout.py                layout primitives (arrays, the current-cell frame, tap/well rings,
                               DNW with its n-well ring and strips, routing, pins, Magic paint)
      magic.py netgen.py       Magic paint, drc(full), extraction (lvs, pex, rc); Netgen LVS
      netgen_tight.tcl         the project's LVS tolerance, sourced after the kit's setup
      kdrc.py ringcheck.py     KLayout sky130A_mr.drc; isolated-p-well ring check (klayout.db)
      gates.py report.py       figures against rows; reports and datasheet stamped with the commit
      inventory.py             the inventory's validator; the unmet list derived from it
      unmet.py kit.py          print the unmet list; where the kit and tools are
    dacmodel/                room 2: the DAC's numpy model (no simulator; imports flow/ only)
      model.py                 hand-analysis model (body effect, Pelgrom) from the kit card
      calmodel.py              the calibrated DAC: gate lines, window and taps, dies, SAR with
                               comparator error, INL/DNL
      sizing.py                the trim ladder's segment lengths from the window
      fet.py                   any 1.8 V fet in BSIM4's long-channel forms (the blocks' hand models)
      area.py                  area from the drawn pitches, the kit's rules and LEF sizes
      budget.py                the M1 job (make model): budget, search, hand checks, area, report
    blocks/unary_cell/       the MSB unary cell and its row tile, the spine (see its README)
    blocks/trim/             the trim ladder and the per-cell 16:1 mux (see its README)
    blocks/digital/          calibration FSM, trim registers, decoder: RTL to gates (see its README)
    blocks/comparator/       the switched-capacitor calibration comparator (see its README)
    blocks/refbias/          the reference/calibration unit and cascode bias (see its README)
    blocks/matrix/           the full 4+4 matrix: cells, binary segment, C, bias, drivers (see its README)
    blocks/m1_budget/        the M1 budget in the main job (an adapter of dacmodel/budget.py)
    blocks/untrimmed_slice/  two cells of the untrimmed baseline, drawn: the area model's anchor
                             (not a DAC block; python -m blocks.untrimmed_slice, see its README)
    blocks/*/block.py        room 3: each block's entry for the main job (flow/blockapi.py)
    signoff/                 room 4: the main job (make signoff): walks spec signoff.blocks in
                             order, each in its own run folder, one report and datasheet
      readme.py                the READMEs' measured sections from results.json (make readme)
    tests/                   pytest (make test)
      test_spec.py             validator errors; binding rows = the user's table
      test_frozen.py           the frozen table; a revision past 2x or a moved limit fails
      test_char.py             characterisation tables cover the spec; a re-run reproduces them
      test_calmodel.py         transfer/INL/DNL sense, SAR and walk, taps, centring; the model's
                               drawn units against the spine's 60-cell Monte Carlo
      test_budget.py           the M1 rows met, the report complete, the choice's neighbour fails
      test_area.py             area model against the generated spine layout, the drawn
                               untrimmed slice, the kit's generator and rules, Yosys's synthesis
      test_limits.py           every spine limit re-derived from its written reason; row
                               corners/temperatures against a typed table
      test_gates.py            every row fails 1 % (or one count) past each limit, passes at it
      test_model.py            numpy model against the measured kit facts
      test_benches.py          what the benches ran = the spec; schematic rows met; MC repeatable
      test_faults_schematic.py planted unit-source x1.5 (and x0.9, x1.05), leakage window,
                               steering-driver edges, a plain-diode bias replica
      test_lvs_tolerance.py    one device just inside / just past the LVS tolerance, W, L, m
      test_broken_design.py    shorted outputs, zero MC spread, a bench with no vector, a KLayout
                               deck section left off: failing rows with one-line reasons,
                               report still written, rc 1
      test_layout_signoff.py   the generated layout and its planted faults through Magic and
                               KLayout DRC, the ring check, LVS, extraction, post-layout sweep
      test_kdrc_ringcheck.py   KLayout DRC runner and ring check on synthetic GDS; the deck's
                               sections read from its text and from a report (garbled deck or
                               report, a section absent or cut short, another deck's report)
      test_trim_parts.py       the ladder and the mux alone: taps, Monte Carlo, R_on, junctions,
                               planted shorted taps, swapped/doubled models, a window below VSS
      test_trim_tc.py          the ladder over temperature: the benches' copies carry the kit's
                               body TC (refused at another temperature), the job's taps against
                               an independent deck, copies with the TC dropped or inverted, the
                               budget-length ladder's miss at -40 C, the sizing rule
      test_trim_path.py        every code into the cells; planted shorted taps and stuck bits;
                               settling against its model; row 3 reduced from the job's readings
                               and each cell's weaker side against the spine's own sweep; row 5
                               reduced from them, against an independent deck, and its reading
                               planted wrong in copies of the bench
      test_digital_rtl.py      the RTL in Icarus: decoder, the model's codes, wrong sense, majority
      test_digital_synth.py    synthesis, the gate netlist against the RTL (planted broken gates)
      test_digital_sta.py      SDC against the spec, slack per corner, a clock 1 % too fast, pins
      test_digital_cosim.py    the co-simulation: done, the model's codes, wrong sense, cal_time
      test_refbias.py          the bias block: lines, VCAS, C and supply against its model, the
                               netlist as the LVS reference, an unfixed Monte Carlo seed; the
                               lines' ratio read at the cells (not the copies), its worst either
                               side, a loads bench that cannot run; the targets' analysis
      test_case_lines_ratio.py the handed-over case c-lines-ratio: its own two decks (Monte Carlo
                               lines on nominal cells and bit-8 elements, three seeds) against
                               the main job's lines' ratio, worst and copies' sigma
      test_case_nan_worst.py   the handed-over case c-nan-worst: a NaN reading in the trim
                               path's worst values, every variant; then a NaN in every cell,
                               vector and code of a path result whose rows are met
      test_case_lvs_port_swap.py the handed-over case c-lvs-port-swap: two ports swapped in a
                               .subckt line of a copy of each LVS'd design's reference (the main
                               job's row, the 15-cell row): LVS fails, DRC and the ring check
                               stay clean; every pair in the cell's line, the row's own line
                               (port order), the kit's setup alone, planted reader faults
      test_case_kdrc_sections.py the handed-over case c-kdrc-sections: met1 shapes that only the
                               kit deck's back-end (m1.2) and off-grid sections flag, drawn from
                               its tables; the deck run directly gives its table; the chain's
                               KLayout step flags both and reads every section from its report;
                               a copy with a section off fails, and the case sees it when the
                               runner's own reading is gone too
      test_case_cmp_load_tc.py the handed-over case c-cmp-load-tc: the comparator's output load
                               at -40 / 27 / 85 C from its own decks (the kit's body TC put back
                               by hand); every resistor of every comparator deck the main job
                               ran, at its temperature, against that (0.1 %); copies of the
                               bench and netlist code with the TC dropped or inverted fail
      test_worst_values.py     worst values with a NaN in every position and order (helpers,
                               unary cell, matrix, bias, comparator, pins, M1); the scan for
                               built-in min()/max() where figures are taken
      test_sides.py            every worst, least or greatest value on unequal inputs in both
                               orders (checks in sides/, one file per area); then each such
                               reduction in the modules that take, judge or report figures is
                               turned to the other side in a copy (a deliberate test bug), and
                               a check must fail on it
      test_matrix.py           the matrix: rows at every condition, 30 dies against the model and
                               die by die (a swapped bit, a doubled bit, a flipped sense fail),
                               planted x1.5 unit source and a cell's cascode into triode
      test_signoff_checks.py   the job's own checks: an unfixed Monte Carlo seed, a doubled SDC
                               period and swapped decoder lines each fail a named row
      test_signoff.py          the main job: rows met, report complete
      test_readme.py           READMEs' measured sections = the main job's; prose figures held to
                               its results; a figure moved 2 % fails; bad results: one line, exit 2
      test_inventory.py        the inventory against mission.md's lists (missing, extra, reworded
                               entries fail), proofs exist, the unmet list is the derived one
      test_no_skip.py          nothing is skipped: a called skip, a skip mark, an importorskip and
                               a missing tool each fail with their one-line reason
      test_plants.py           the planted faults' own checks: each patch's header and files, a
                               patch that does not apply, a damage that finds no target or
                               changes nothing; no product function takes a fault argument
      kitres.py                the suite's own reading of the kit's res_xhigh_po (body and head
                               TC, the body's lost length) for the tests that put the body TC
                               back by hand (no product reader)
      plants/                  the planted faults: patches (deliberate test bugs) applied to
                               copies, and the damage functions for rendered netlists and decks
      cases/                   inputs the project writes (faults, edges, malformed specs)
      fixtures/                files from elsewhere (mission.md and the handed-over cases in
                               cases/, held equal to shared/'s)
    .ci/run                  CI entry point

## Conventions

- One canonical cell name across views: `dactrim_unary_cell`, `dactrim_unary_row`.
- The rendered netlist is both the simulation netlist and the LVS reference; ideal sources
  live only in the benches (`blocks/*/benches/`).
- Fixed seeds (`.option seed=N`), `set num_threads=1`, limits by count, one run folder per
  worker under `build/`.
- A figure that cannot be computed is NaN with a one-line reason and never meets a limit. A
  worst, least or greatest value over cells, codes, conditions or terms is taken with
  `flow/figures.py` (`greatest`, `least`, `worst_by`, `farthest`), where a NaN is the worst of
  all: Python's `max()`/`min()` return a finite item that depends on where a NaN sits. A
  bench result holding a reading that is not a number (or one reading short) fails the rows it
  feeds, naming the cell, vector and code. `tests/test_worst_values.py` plants a NaN in every
  position of those reductions and scans the modules that take or report figures for the
  built-in `min()`/`max()` (a short list of uses over counts, sizes and worker numbers, each
  with its reason, stands apart).
- Each of those values takes the side its row or column names, held on inputs whose sides
  differ, in both orders (a cell 7 % down and 10 % up, and one 10 % down and 7 % up, both
  give 7 %): `tests/test_sides.py` finds every reduction (min/max, greatest/least, farthest,
  worst_by, numpy's min/max/argmin/argmax) in the modules that take, judge or report figures,
  turns each to the other side in a copy of its module, and requires a check's assertion (or
  the row's own one-line verdict) to fail on it; a crash of the copy does not count. A
  reduction that takes no worst of measured items (a worker count, a cap on a sample count, a
  floor against a division by 0) stands in its check file's `EQUIVALENT` list, saying what
  its swap does. Row 3 is also held against the main job's own readings
  (each cell's weaker side, reduced in the test) and against the spine's independent DC sweep
  of the same cells (`tests/test_trim_path.py`).
- Row 5 is the current each p-well passes through its forward-biased junctions at the window
  top on the real trim path, the greatest cell. It is not what the ladder's top tap supplies:
  the mux's own junctions feed that node too. Row model_pw_leak_ratio holds it against the
  junction model at the bench's top-tap voltage, within 0.95 .. 1.05. `tests/test_trim_path.py`
  also holds it against an independent deck written in the test (the row tile alone, each
  p-well on an ideal source at the job's window-top voltage), within 1 %. Copies of the trim
  bench with the reading planted at another code, of the other sign, halved, doubled or on
  the tap's supply must each fail model_pw_leak_ratio on the job's own readings.
- Planted faults are the tests', never the product's: no generator, renderer, bench or the
  main job takes a fault argument. A test plants a fault on a copy, in its own run folder:
  a patch (`tests/plants/*.patch`, a unified diff whose first lines say it is a deliberate
  test bug) applied with `git apply` to copies of the product files it names and loaded in
  place of the product's modules for that test; or damage to text the product rendered (a
  netlist, a bench deck on its way to ngspice, an SDC, a gate netlist). A patch that does
  not apply, or a damage whose target is not in the text, fails the test
  (`tests/test_plants.py`, which also scans the product for a fault argument or a word of
  planting).
- GDS, .mag, extraction, waveforms and logs are generated under `build/` and never committed.
- Every package the project imports is served by PyPI and pinned in `requirements.txt`;
  no substitute was needed.
