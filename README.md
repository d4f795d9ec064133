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
co-simulated in ngspice (XSPICE) to the M1 model's codes; and the **M1 budget** (issue 6): a
unit-size characterisation in ngspice, a numpy model of the whole calibrated 4+4 DAC, the
error budget, least-area sizing, an area model and the frozen specification. The other blocks
(reference/calibration unit, comparator) and the DAC-level figures are still on the unmet list.

**M1 verdict: the premise fails at 8 bits.** The model's least-area calibrated design
(unary units W = L = 0.8 um, binary units 3 um, a 0 .. 66 mV body window from VSS with
16 even-current taps, a comparator at 0.06 LSB 3 sigma) meets |INL|, |DNL| <= 0.5 LSB at
99.5 % model yield over tt/ss/ff and -40/27/85 C, in about 10,400 um2 of matrix plus trim.
An untrimmed matrix at intrinsic accuracy (W = L = 3.1 um) meets the same rows at the same
yield in about 9,200 um2: ratio **1.13**. The trim's own area (15 muxes with their code
latches ~3,700 um2, the isolated wells, the body routing) costs more than shrinking the
unary units saves. At **10 bits** (4+6) the ratio is **0.44**: there the premise holds.
Numbers, reasons and the frozen table: `make model` -> `build/model/report.md`.

## Two commands

On a fresh machine with the kit in `$PDK_ROOT` (sky130A) and ngspice, Magic, Netgen,
KLayout, Yosys, Icarus (iverilog, vvp) and OpenSTA (`sta`) on `PATH` (each command makes the
pinned Python venv `.venv` first):

    make signoff    # main job: sign-off of the spine, the trim path, the digital block and the M1 budget -> build/signoff/report.md, datasheet.md
    make test       # the test suite (kit tests skip with a 'nokit' reason when the kit is missing)

Two more targets re-run what the main job reads: `make model` (the M1 budget with its
candidate search, numpy only, ~4 minutes on 4 cores -> `build/model/report.md`) and
`make char` (the unit-size characterisation in ngspice, ~1 minute on 6 workers; its tables
are committed in `blocks/unary_cell/char/` with the commit stamp).

`make` alone lists every target. CI runs `bash .ci/run`: it installs what is missing
(apt, then pip into `.venv`), runs `make test`, and prints the unmet list
(`spec/unmet.yaml`) on every run. Nothing writes into `HOME`; all output goes to `build/`.

The main job takes about 4.4 minutes on 2 cores (measured 263 s with `taskset -c 6,7`,
`--jobs 2`, the test suite running beside it; 187 s on 4 jobs): the spine's Monte Carlo, the
M1 budget model (10,000 dies x 9 conditions, numpy, one thread beside the benches) and the
trim path's 16 codes x 3 cells at 9 conditions take most of it; synthesis, timing and the
co-simulation of the digital block take under a minute. Its report lists the wall time of
every step and the peak memory (1.1 GB, one ngspice Monte Carlo process).

## Layout of the repository

    spec/dactrim.yaml        the spec as data: binding rows (the user's table, frozen at M1
                             with the user's figure beside each), stretch, spine, M1 model and
                             design-target rows, corners, design knobs, the characterisation
                             sizes, the DAC's M1 sizing (`dac:`), Monte Carlo count and seed
    spec/unmet.yaml          the one list of figures not yet met (CI prints it)
    flow/                    the small flow package
      spec.py                  the one validator (one-line errors naming file and key)
      netlist.py               Jinja2 rendering of block netlists
      ngspice.py               batch ngspice runs, one thread, one run folder each
      model.py                 numpy hand-analysis model (body effect, Pelgrom), no ngspice
      calmodel.py              numpy model of the calibrated DAC: gate lines, window and taps,
                               dies, SAR calibration with comparator error, INL/DNL
      budget.py                the M1 job (make model): budget, search, hand checks, report
      area.py                  area from the drawn row tile's pitches, the kit's rules and LEF sizes
      figures.py               what every block's benches share: figures per row, one-line failures
      layout.py                layout primitives (arrays, tap/well rings, DNW with its n-well ring
                               and strips, routing, pins, the Magic paint script)
      magic.py netgen.py       Magic paint, drc(full), extraction (lvs, pex, rc); Netgen LVS
      netgen_tight.tcl         the project's LVS tolerance, sourced after the kit's setup
      kdrc.py ringcheck.py     KLayout sky130A_mr.drc; isolated-p-well ring check (klayout.db)
      signoff.py               the main job (make signoff): every block's benches, one report
      gates.py report.py       figures against rows; reports stamped with the commit
      unmet.py kit.py          print the unmet list; where the kit and tools are
    blocks/unary_cell/       the MSB unary cell and its row tile, the spine (see its README)
    blocks/trim/             the trim ladder and the per-cell 16:1 mux (see its README)
    blocks/digital/          calibration FSM, trim registers, decoder: RTL to gates (see its README)
    tests/                   pytest (make test)
      test_spec.py             validator errors; binding rows = the user's table
      test_frozen.py           the frozen table; a revision past 2x or a moved limit fails
      test_char.py             characterisation tables cover the spec; a re-run reproduces them
      test_calmodel.py         transfer/INL/DNL sense, SAR and walk, taps, centring; the model's
                               drawn units against the spine's 60-cell Monte Carlo
      test_budget.py           the M1 rows met, the report complete, the choice's neighbour fails
      test_area.py             area model against the generated spine layout and the kit
      test_limits.py           every spine limit re-derived from its written reason; row
                               corners/temperatures against a typed table
      test_gates.py            every row fails 1 % (or one count) past each limit, passes at it
      test_model.py            numpy model against the measured kit facts
      test_benches.py          what the benches ran = the spec; schematic rows met; MC repeatable
      test_faults_schematic.py planted unit-source x1.5 (and x0.9, x1.05), leakage window,
                               steering-driver edges, a plain-diode bias replica
      test_lvs_tolerance.py    one device just inside / just past the LVS tolerance, W, L, m
      test_broken_design.py    shorted outputs, zero MC spread, a bench with no vector: failing
                               rows with one-line reasons, report still written, rc 1
      test_layout_signoff.py   the generated layout and its planted faults through Magic and
                               KLayout DRC, the ring check, LVS, extraction, post-layout sweep
      test_kdrc_ringcheck.py   KLayout DRC runner and ring check on synthetic GDS
      test_trim_parts.py       the ladder and the mux alone: taps, Monte Carlo, R_on, junctions,
                               planted shorted taps, swapped/doubled models, a window below VSS
      test_trim_path.py        every code into the cells; planted shorted taps and stuck bits;
                               settling against its model
      test_digital_rtl.py      the RTL in Icarus: decoder, the model's codes, wrong sense, majority
      test_digital_synth.py    synthesis, the gate netlist against the RTL (planted broken gates)
      test_digital_sta.py      SDC against the spec, slack per corner, a clock 1 % too fast, pins
      test_digital_cosim.py    the co-simulation: done, the model's codes, wrong sense, cal_time
      test_signoff.py          the main job: rows met, report complete, unmet list consistent
      cases/                   inputs the project writes (faults, edges, malformed specs)
    .ci/run                  CI entry point

## Conventions

- One canonical cell name across views: `dactrim_unary_cell`, `dactrim_unary_row`.
- The rendered netlist is both the simulation netlist and the LVS reference; ideal sources
  live only in the benches (`blocks/*/benches/`).
- Fixed seeds (`.option seed=N`), `set num_threads=1`, limits by count, one run folder per
  worker under `build/`.
- GDS, .mag, extraction, waveforms and logs are generated under `build/` and never committed.
- Every package the project imports is served by PyPI and pinned in `requirements.txt`;
  no substitute was needed.
