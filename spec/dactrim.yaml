# twinwell-dactrim specification: the one source of limits, conditions and design knobs.
# Loaded only through flow/spec.py (unknown keys, units or corners are errors).
# Rows marked `binding` are the user's table (mission.md), frozen after M1;
# `stretch` rows are measured and printed but gate nothing;
# `spine` rows gate the body-trimmed unary cell pair (issue 2) and fail CI on a miss.

name: twinwell-dactrim
kit:
  pdk: sky130A
  lib: libs.tech/combined/sky130.lib.spice   # read where it lies, under $PDK_ROOT

# Process corners known to the benches: nominal section and its mismatch twin.
corners:
  tt: {lib: tt, mc_lib: tt_mm}
  ss: {lib: ss, mc_lib: ss_mm}
  ff: {lib: ff, mc_lib: ff_mm}

constants:
  i_lsb: {value: 2.0e-6, unit: A}
  bits_msb: {value: 4, unit: count}
  bits_lsb: {value: 4, unit: count}
  vdd: {value: 1.8, unit: V}

# Design knobs of the unary cell (sizes in um). The same values feed the
# netlist template, the layout generator, the benches and the numpy model.
design:
  # the M1 size (= dac.unary, checked): 16 units per MSB cell (16 x I_LSB), drawn as
  # `rows` rows of count/rows fingers with shared S/D. W/L = 1 as before, so the unit's
  # current density, VGS and VDSAT stay those the cascode and switches were sized for.
  unit: {w: 0.8, l: 0.8, count: 16, rows: 2}
  # the tile: `cells` unary cells in a row, their p-wells in one deep n-well split by
  # n-well strips (M1: the shared DNW); the matrix is this row with 15 cells
  tile: {cells: 3}
  cascode: {w: 4.0, l: 0.5}
  switch: {w: 2.0, l: 0.15}
  bias:
    i_cell: {value: 32.0e-6, unit: A}      # 16 * I_LSB: the cell's target
    vcas: {value: 1.2, unit: V}            # unit-source VDS ~0.34 V > VDSAT ~0.13 V
    vout: {value: 1.2, unit: V}            # output compliance node held by the bench
    vsw_hi: {value: 1.8, unit: V}
    vsw_lo: {value: 0.0, unit: V}          # steering gate low level (a driver that fails to reach it leaks)
    vdnw: {value: 1.8, unit: V}            # deep n-well / n-well ring bias
  # isolated p-well of one cell as drawn (feeds the bench-only p-well/DNW diode;
  # the layout test holds it against the generated GDS)
  pwell: {area: {value: 84.57, unit: um2}, perim: {value: 39.02, unit: um}}
  # Body trim window: the DAC's (dac.window): tap 0 = VSS .. vtop, 16 taps at even steps of
  # cell current (tt 27 C), the bias replica's p-well on tap ref_tap, so a cell trims both
  # ways with no node below VSS. The benches sweep it in `points` (1 mV) and read the taps.
  window: {points: 67}
  # taps of the per-cell 16:1 trim mux (mission)
  trim: {taps: 16}

# Monte Carlo of the row: `count` row instances (3 cells each: 60 cells), one fixed seed
montecarlo: {count: 20, seed: 1}

# Unit-size characterisation for M1 (make char; tables in blocks/unary_cell/char/).
# One nfet_01v8 unit at I_LSB, drain held at the cell's unit-source VDS, from
# W = L = 0.42 um up to intrinsic-accuracy size (an untrimmed 8-bit unit needs
# sigma(I)/I ~1.2 %: W = L ~4 um).
characterisation:
  sizes: [[0.42, 0.42], [0.5, 0.5], [0.65, 0.65], [0.8, 0.8], [1.0, 1.0], [1.5, 1.5],
          [2.0, 2.0], [3.0, 3.0], [4.0, 4.0]]
  vd: {value: 0.34, unit: V}
  mc: {count: 200, seed: 11}
  trim_vb: {vmin: -0.2, vmax: 0.3, points: 21}     # the ideal source below VSS lives only here
  leak_vb: {vmin: 0.0, vmax: 0.4, points: 17}
  corners: [tt, ss, ff]
  temps: [-40, 27, 85]
  leak_temp: 85

# The DAC's M1 sizing (issue 6), chosen by `make model` (dacmodel/budget.py) as the least
# matrix-plus-trim area that meets rows 1 to 3 at `yield` at every corner and temperature.
# Window: every p-well sits between VSS (tap 0) and `vtop`, a ladder divided from VDD; the
# bias replicas, the binary segment and the calibration unit sit on tap `ref_tap`, so a
# cell can be trimmed both ways without a node below VSS (reasons in the budget report).
dac:
  unary: [0.8, 0.8]            # um, unit source of the unary cells (16 per cell, I_LSB each)
  binary: [3.0, 3.0]           # um, unit of the binary segment (1, 2, 4, 8 per bit)
  cal: [4.0, 4.0]              # um, geometry of the calibration unit (drawn wider by the model's W scale)
  window: {vtop: 0.066, ref_tap: 7, spacing: even_current}
  replicas: {unary: 64, binary: 8}   # devices in each gate line's diode replica
  mirror_sigma: 0.005          # per gate line, relative: the bias block's mirror target
  ladder: {w: 1.41, l_seg: 1.41}     # um, res_xhigh_po segment (2 kohm/sq)
  comparator: {noise_lsb: 0.0178, offset_lsb: 0.009}   # rms, per decision / per die: 3 hypot = 0.0598 LSB
  search: sar
  yield: 0.99
  cal_temp: 27
  dies: {count: 10000, seed: 6}
  search_grid:
    unary: [0.5, 0.65, 0.8, 1.0]
    binary: [2.0, 3.0, 4.0]
    cmp_sigma: [0.0833, 0.04, 0.02]     # LSB rms; 0.0833 is the user's 0.25 LSB at 3 sigma
    vtop: [0.045, 0.05, 0.055, 0.06, 0.066, 0.07, 0.08]
    dies: 2000
  # the 10-bit variant the area verdict is quoted for (segmentation 4+6)
  ten_bit: {bits: [4, 6], unary: [2.0, 2.0], binary: [4.0, 4.0], vtop: 0.011, replica: 256, mirror_sigma: 0.001,
            dies: 2000}

# The trim path (issue 10, blocks/trim): the res_xhigh_po ladder over dac.window (segments
# at dac.ladder's width, sized by dacmodel/sizing.py) and one 16:1 transmission-gate mux
# per unary cell (a 4-level 2:1 tree switched by the code bits, inverters for the complements).
trim:
  top_w: 0.35                  # um, RTOP (VDD to the window top): the narrowest fixed width
  mux:                         # [W, L] um
    tg_n: [0.42, 0.15]
    tg_p: [0.42, 0.15]
    inv_n: [0.42, 0.15]
    inv_p: [0.84, 0.15]
  mc: {count: 30, seed: 3}     # ladder Monte Carlo: instances in one deck, one fixed seed
  # settling after a code change: the worst step (tap 0 to the window top), fixed-step transient
  settle: {from: 0, to: 15, tstep: 1.0e-10, steps: 600, corner: ss, temp: -40}

# The digital block (issue 9, blocks/digital): calibration FSM, trim registers, decoder.
# Synthesised by Yosys to sky130_fd_sc_hd, timed by OpenSTA at the Liberty corner each
# process corner names, co-simulated in ngspice (XSPICE d_cosim with Icarus).
digital:
  clock: {value: 1.0e-6, unit: s}      # the period, 1 MHz: 601 cycles = 0.60 ms (cal_time <= 1 ms)
  settle_cycles: 2                      # trim code to the p-well (the mux settles in ~25 ns)
  phase_cycles: 2                       # each comparator phase
  repeat: 1                             # decisions per bit, majority (odd); the budget's comparator needs 1
  liberty:                              # process corner -> the kit's sky130_fd_sc_hd Liberty corner
    tt: sky130_fd_sc_hd__tt_025C_1v80
    ss: sky130_fd_sc_hd__ss_100C_1v60
    ff: sky130_fd_sc_hd__ff_n40C_1v95
  sdc:
    input_delay: {value: 0.2, unit: ratio}      # of the period, every input but the clock
    output_delay: {value: 0.2, unit: ratio}     # of the period, every output
    load: {value: 0.01, unit: pF}               # on every output (the analog blocks' switch gates)
    derate_early: 0.95                          # OCV derates on cell delays
    derate_late: 1.05
    max_transition: {value: 1.5, unit: ns}
    max_capacitance: {value: 0.2, unit: pF}
    clock_uncertainty: {value: 0.1, unit: ns}
    clock_transition: {value: 0.2, unit: ns}    # 20-80 %: a clock tree's buffered edge
    input_transition: {value: 0.2, unit: ns}    # 20-80 %: the edge every data input arrives with
  cosim: {seed: 9, tstep: 1.0e-8}       # fixed-seed cell errors of the co-simulated case; ngspice step

# The calibration comparator (issue 8, blocks/comparator): the second reference's
# DNL-estimation comparator drawn for SKY130 1.8 V devices. res_xhigh_po loads turn the DAC's
# outputs into voltages; Ci samples them in PHI1 and, the steering swapped, the preamplifier
# sees the difference of the two phases; two resistor-loaded stages with output offset storage
# (Co), a Schmitt-trigger latch released by LATCH, a level shifter and a D-latch holding the
# decision. Sizes [W, L] in um; resistors res_xhigh_po of a fixed width, by length (um);
# capacitors cap_mim_m3_1 (2 fF/um2 over (W + 0.15)(L + 0.15)). The phases come from the FSM
# (blocks/digital: digital.clock, settle_cycles, phase_cycles); every reason is in the README.
comparator:
  devices:
    ci: [22.2, 22.2]           # 1.0 pF: the sampling's kT/C
    co: [9.85, 9.85]           # 0.2 pF: output offset storage, both stages (0.83 of the signal past the next gate)
    cb: [11.0, 11.0]           # 0.25 pF: stage 1's output pole (~3 MHz), the band limit on its noise
    load_sw: [10.0, 0.15]      # pfet: the loads' enable (~0.25 kohm)
    in_tg_n: [2.0, 0.35]       # low-Vt nfet of the input gate (passes ~1 V)
    in_tg_p: [2.0, 0.15]
    sw: [0.84, 0.35]           # low-Vt nfet reset switches (pass VREF ~0.9 V)
    cv: [11.0, 11.0]           # 0.25 pF on VREF: holds it against the reset switches' charge
    mirror: [4.0, 2.0]         # nfet bias mirror unit (the IBIAS diode): VDSAT ~0.1 V at the tails
    pmirror: [2.0, 0.5]        # pfet mirror of VREF's current
    vref_n: [0.42, 1.0]        # VREF diode: ~0.27 V above the pairs' VGS
    pre_in: [8.0, 1.0]         # stage 1 pair: its offset is stored, its noise counts
    pre2_in: [4.0, 0.5]        # stage 2 pair: small, to load Co1 little
    latch_in: [8.0, 1.0]
    latch_diode: [2.0, 0.15]   # latch loads: diode and cross-coupled (n = 2: bistable)
    latch_cross: [4.0, 0.15]
    latch_rst: [1.0, 0.15]     # M8: shorts the latch outputs until the strobe
    ls_p: [0.42, 0.15]
    ls_n: [0.42, 0.5]
    inv_n: [0.42, 0.15]
    inv_p: [0.84, 0.15]
    dly_n: [0.42, 1.0]         # the strobe's delay stages: the D-latch opens before M8 releases
    dly_p: [0.84, 1.0]
  resistors:
    load: {w: 5.73, l: 7.2}    # R_L ~2.7 kohm at 27 C (+ the enable; +16 % at -40 C): ~0.85 V at 288 uA
    stage1: {w: 0.35, l: 28.0} # ~0.2 Mohm at 5 uA: gain ~16
    stage2: {w: 0.35, l: 40.0} # ~0.3 Mohm at 2.5 uA: gain ~14
  mirrors: {ref: 1, pre1: 2, pre2: 1, latch: 1}    # tail and VREF currents in units of IBIAS
  ibias: {value: 5.0e-6, unit: A}
  # bench: the DAC's output node (16 switch drains ~0.05 pF, the routing to the comparator)
  cdac: {value: 0.5, unit: pF}
  mc: {count: 30, seed: 21}    # instances per Monte Carlo deck (each its own draw), one seed
  # the threshold search: a bisection of `steps` decisions over +-span LSB of dI; raw (one
  # phase): over +-raw_span; sense: one decision at -sense and one at +sense LSB first
  search: {span: 0.5, steps: 10, raw_span: 4.0, raw_steps: 12, sense: 1.0}
  noise: {fmax: 1.0e+10, points: 20}   # .noise to fmax; from 1 / (2 pi t_cds), see the README

# Sign-off settings that are not figures.
signoff:
  # Netgen W/L tolerance (relative), tightening the kit's 1 %. Reason: no size difference
  # may move a figure by more than a tenth of the smallest trim step; cell current scales
  # ~1:1 with W/L, and the smallest step at the M1 window is 1.10 % of a cell (measured,
  # reported by the main job), so the ceiling is 0.11 %; a test holds it under a tenth of
  # the measured smallest step.
  lvs_tolerance: {value: 1.0e-3, unit: ratio}
  # the blocks the main job (signoff/job.py) walks, in this order; each declares what it
  # takes from the blocks before it (blocks/<name>/block.py NEEDS)
  blocks: [unary_cell, m1_budget, trim, digital, comparator]

rows:
  # ---- binding: the user's table, frozen at M1 (issue 6) ---------------------
  # `user` is mission.md's figure; the limit is the frozen one (tests/test_frozen.py holds
  # both); `freeze` says why, from the M1 budget report (make model).
  - {id: inl, bench: dac, kind: binding, quantity: "|INL| after calibration", unit: LSB, max: 0.5,
     corners: [tt, ss, ff], temps: [27], mc: true, user: 0.5,
     freeze: "confirmed: the model meets it at >= 99 % yield over corners and -40..85 C with unary units of W = L = 0.8 um; trim quantisation is its largest term"}
  - {id: dnl, bench: dac, kind: binding, quantity: "|DNL| after calibration", unit: LSB, max: 0.5,
     corners: [tt, ss, ff], temps: [27], mc: true, user: 0.5,
     freeze: "confirmed: binary-segment mismatch sets it; the W = L = 3 um binary unit keeps DNL p99 near half the limit"}
  - {id: trim_range, bench: trim, kind: binding, quantity: "per-cell trim range / MC sigma of MSB-cell error",
     unit: ratio, min: 3.0, corners: [tt, ss, ff], temps: [27], mc: true, user: 3.0,
     freeze: "confirmed: the window that maximises yield reaches ~4 sigma each side; a wider window coarsens the 16-tap step and costs INL"}
  - {id: cmp_error, bench: comparator, kind: binding, quantity: "comparator decision error, 3 sigma, with trnoise",
     unit: LSB, max: 0.25, corners: [tt, ss, ff], temps: [27], mc: true, user: 0.25,
     freeze: "confirmed as the user's ceiling; the budget needs 0.06 LSB, held by the design-target row cmp_target (a tightening, not a loosening)"}
  - {id: pw_leak, bench: trim, kind: binding, quantity: "forward-biased p-well leakage at 85 C",
     unit: A, max: 2.0e-8, corners: [tt, ss, ff], temps: [85], mc: false, user: 2.0e-8,
     freeze: "confirmed: the window top is 66 mV forward, where a cell's junctions pass pA; the limit still bounds any later widening"}
  - {id: area, bench: dac, kind: binding, quantity: "matrix plus trim area", unit: mm2, max: 0.015,
     corners: [tt], temps: [27], mc: false, user: 0.03,
     freeze: "revised x0.5: the area model puts matrix plus trim at ~0.010 mm2; 0.015 holds a least-area design to its estimate with 50 % for what the model leaves out (thermometer decoder, switch drivers), not to 3x it"}
  # ---- stretch: measured and printed, gate nothing -------------------------
  - {id: sfdr, bench: dac, kind: stretch, quantity: "static SFDR, coherent FFT", unit: dB, min: 60.0,
     corners: [tt], temps: [27], mc: true}
  - {id: fs_accuracy, bench: dac, kind: stretch, quantity: "full-scale current error", unit: '%', max: 2.0,
     corners: [tt, ss, ff], temps: [27], mc: false}
  - {id: cal_time, bench: digital, kind: stretch, quantity: "calibration time (co-simulated cycles x the clock period)", unit: s, max: 1.0e-3,
     corners: [tt], temps: [27], mc: false}
  # ---- spine: the unary cell at the M1 size, drawn as a row tile --------------
  # Each limit has its reason here; tests/test_limits.py re-derives every one of them
  # from the constants, the window, the taps, the kit card and the Monte Carlo count.
  # trim step: 16 taps at even cell-current steps (tt 27 C) over the 66 mV window; its
  # smallest step, measured by the main job, is 1.10 % of a cell (ss 85 C).
  #
  # row 3 of the user's table, measured on the row tile's cells
  - {id: cell_trim_ratio, bench: mc, kind: spine, quantity: "cell trim range (min side) / MC sigma of cell error",
     unit: ratio, min: 3.0, corners: [tt, ss, ff], temps: [27], mc: true}
  # the window must take the cell from its zero-bias current to 16 I_LSB, both ways
  - {id: cell_trim_reach, bench: dc, kind: spine, quantity: "margin to reach 16 I_LSB inside the window, % of target",
     unit: '%', min: 0.0, corners: [tt, ss, ff], temps: [-40, 27, 85], mc: false}
  # the cell at the reference tap against its target 16 I_LSB: the bias replica's
  # systematic error. The budget carries each gate line's mirror error as 0.5 % rms
  # (dac.mirror_sigma); a systematic error may take no more than that whole allowance
  - {id: cell_nominal_err, bench: dc, kind: spine, quantity: "|cell current at the reference tap / 16 I_LSB - 1|",
     unit: '%', max: 0.5, corners: [tt, ss, ff], temps: [-40, 27, 85], mc: false}
  # row 5 of the user's table (1 % of I_LSB at 85 C), measured on the spine cell
  - {id: cell_leak, bench: dc, kind: spine, quantity: "body current at window forward end, 85 C",
     unit: A, max: 2.0e-8, corners: [tt, ss, ff], temps: [85], mc: false}
  # 255 steered-off LSB units may add at most 0.1 LSB on the other output (a fifth of the
  # 0.5 LSB INL budget): 0.1 / 255 = 3.9e-4 of the on-side current; subthreshold leakage
  # of the off switch grows with temperature, so every DC temperature is held
  - {id: cell_steer_off, bench: dc, kind: spine, quantity: "off-side output current / cell current",
     unit: ratio, max: 3.9e-4, corners: [tt, ss, ff], temps: [-40, 27, 85], mc: false}
  # M1 sizes the window with this model: a real trim range 20 % short of the predicted
  # one is covered by planning range / sigma >= 3 / 0.8 = 3.75 instead of 3
  - {id: model_trim_err, bench: dc, kind: spine, quantity: "numpy vs ngspice trim curve, worst error / trim deviation",
     unit: ratio, max: 0.2, corners: [tt, ss, ff], temps: [-40, 27, 85], mc: false}
  # the model places the window's forward end against row 5 and the ladder (m1_leak): a
  # ratio r moves the voltage where the model reaches a limit by NJS Ut ln r (NJS 1.29,
  # 39.9 mV at 85 C); within half the narrowest tap spacing (4.13 mV at the top, the 66 mV
  # window of issue 7) r lies in exp(+-2.07/39.9) = 0.949 .. 1.053, taken inward. The
  # model holds the p-well/DNW junction too (reverse biased, a fifth of the current here)
  - {id: model_leak_ratio, bench: dc, kind: spine, quantity: "body current at window forward end / numpy junction model",
     unit: ratio, min: 0.95, max: 1.05, corners: [tt, ss, ff], temps: [85], mc: false}
  # the model being exact, a sigma estimated from 20 x 3 = 60 cells lies in the 99.7 %
  # chi-square interval sqrt(chi2(59)/59) = 0.732 .. 1.282, taken outward
  - {id: model_sigma_ratio, bench: mc, kind: spine, quantity: "MC sigma / numpy Pelgrom sigma",
     unit: ratio, min: 0.73, max: 1.29, corners: [tt, ss, ff], temps: [27], mc: true}
  # a Monte Carlo is repeatable only with a fixed seed (`.option seed`; `set rndseed` is not:
  # the figures move inside their bands from run to run). The seed ngspice reports it drew
  # with, read back from its log, against montecarlo.seed; a deck that reports none counts
  - {id: cell_mc_seed, bench: mc, kind: spine, quantity: "Monte Carlo decks of the row whose seed read back from ngspice differs from montecarlo.seed (or is missing)",
     unit: count, max: 0, corners: [tt, ss, ff], temps: [27], mc: true}
  # the drawn row's parasitics (R and C extracted) split in two. Common to every cell:
  # each unit's source contacts (~1.1 % at -40 C); a replica drawn from the same unit has
  # the same, so the gate line carries it and the cells stay at target; with the bench's
  # undrawn replica it is held by cell_trim_reach and cell_trim_ratio on the extracted
  # netlist. Cell to cell (the VSS return, the drawing around each cell): it moves the
  # cells' codes against each other and may take half the smallest trim step (0.548 %):
  # a cell's code then moves by at most one. Worst at -40 C, where gm/Id is highest. Each
  # cell is held against the other cells (the replica does not carry its own error).
  # Tightened from 0.55 (issue 7): at the M1 unit the measured smallest step is 1.097 %, so
  # 0.55 sat just past its half (0.548 %) and let a cell's code move by two; 0.54 is the half
  # taken down to the next 0.01 (tests/test_limits.py holds it in 0.95 .. 1 of the half).
  - {id: post_layout_err, bench: post_layout, kind: spine, quantity: "extracted (RC) / schematic cell current over the window, worst cell against the other cells' mean",
     unit: '%', max: 0.54, corners: [tt, ss, ff], temps: [-40, 27, 85], mc: false}
  # the schematic carries the drawn source/drain geometry (flow/netlist.py), so the
  # extracted body current may differ only by what the drawing adds: within half a tap
  # spacing of the limit voltage, as for the model (0.95 .. 1.05)
  - {id: post_leak_ratio, bench: post_layout, kind: spine, quantity: "extracted (RC) / schematic body current at window forward end, 85 C",
     unit: ratio, min: 0.95, max: 1.05, corners: [tt, ss, ff], temps: [85], mc: false}
  # ---- block: the trim path (blocks/trim: ladder, 16:1 mux, into the row's cells) -----
  # Each limit's reason here; tests/test_limits.py re-derives them. "model" is the block's
  # numpy model: tap voltages from the drawn resistor ratios (dacmodel/sizing.py), the
  # cell current per code from the M1 cell model at those taps, the mux's on-resistance
  # from the kit card, the settling from both and the p-well's capacitance.
  #
  # the budget draws the divider's ratio error (the window top) with sigma = one segment's
  # (dac.ladder: 3.29 %); a systematic tap error over corners may take no more than that
  # whole 1-sigma allowance
  - {id: tap_sys_err, bench: trim, kind: block, quantity: "ladder taps against the design's, worst |V/V_design - 1| (taps 1..15)",
     unit: '%', max: 3.29, corners: [tt, ss, ff], temps: [-40, 27, 85], mc: false}
  # a tenth of a tap spacing: the tap a code names is where the model puts it, to the same
  # tenth of a step that holds device sizes (signoff.lvs_tolerance); a factor 2 in the divider
  # or two taps swapped is many spacings off
  - {id: model_tap_err, bench: trim, kind: block, quantity: "ladder taps: worst |ngspice - model| / smallest model tap spacing",
     unit: ratio, max: 0.1, corners: [tt, ss, ff], temps: [-40, 27, 85], mc: false}
  # the model's sigma of each tap (each segment's and RTOP's own kit mismatch) against a
  # 30-instance fixed-seed Monte Carlo, pooled over the taps: the 99.7 % chi-square band of a
  # 30-sample sigma, sqrt(chi2(29)/29) = 0.623 .. 1.406, taken outward
  - {id: ladder_mc_ratio, bench: trim, kind: block, quantity: "ladder Monte Carlo tap sigma / model sigma (RMS over taps)",
     unit: ratio, min: 0.62, max: 1.41, corners: [tt], temps: [27], mc: true}
  # the budget's allowance: its dies draw every segment and the top with the segment sigma;
  # the drawn ladder's worst tap sigma (Monte Carlo) may not exceed the budget's at that tap
  - {id: tap_mc_budget, bench: trim, kind: block, quantity: "ladder Monte Carlo tap sigma / the budget's, worst tap",
     unit: ratio, max: 1.0, corners: [tt], temps: [27], mc: true}
  # the ladder's Monte Carlo repeatable as the row's is: the seed ngspice reports against trim.mc.seed
  - {id: ladder_mc_seed, bench: trim, kind: block, quantity: "ladder Monte Carlo decks whose seed read back from ngspice differs from trim.mc.seed (or is missing)",
     unit: count, max: 0, corners: [tt], temps: [27], mc: true}
  # the mux's on-resistance (4 nfets in series, triode; the pfets are off at the window's
  # levels) against a square-law hand model from the kit card: a factor of 2 fails either way
  - {id: mux_ron_ratio, bench: trim, kind: block, quantity: "mux on-resistance, ngspice / model (every code)",
     unit: ratio, min: 0.67, max: 1.5, corners: [tt, ss, ff], temps: [-40, 27, 85], mc: false}
  # no mux junction forward biased: every nfet S/D at or above VSUB, every pfet S/D below
  # VDD. 1 mV leaves room for solver noise; a window shifted below VSS by one tap fails
  - {id: mux_fwd, bench: trim, kind: block, quantity: "largest forward bias on any mux device junction, 85 C (every code)",
     unit: V, max: 0.001, corners: [tt, ss, ff], temps: [85], mc: false}
  # every step positive with margin: the real ladder's steps sit within a few % of the
  # model's (tap sigma ~1 % of the window); under half the model's smallest is a fault (a
  # shorted tap pair gives 0), not a tolerance
  - {id: trim_step_min, bench: trim, kind: block, quantity: "smallest cell-current step over the 16 codes / the model's smallest",
     unit: ratio, min: 0.5, corners: [tt, ss, ff], temps: [-40, 27, 85], mc: false}
  # the budget's step limit: trim quantisation is 0.33 LSB of the 0.47 LSB INL p99 (M1); it
  # may grow by r while the rest stays and INL p99 stays under 0.5 (RSS):
  # r = sqrt(0.5^2 - (0.47^2 - 0.33^2)) / 0.33 = 1.126, taken down
  - {id: trim_step_max, bench: trim, kind: block, quantity: "largest cell-current step over the 16 codes / the model's largest",
     unit: ratio, max: 1.12, corners: [tt, ss, ff], temps: [-40, 27, 85], mc: false}
  # the current of each code where the model puts it, to a quarter of the local step: a
  # wrong tap (a stuck select bit, a shorted pair) is a whole step off at that code
  - {id: model_code_err, bench: trim, kind: block, quantity: "cell current per code: worst |ngspice - model| / model step",
     unit: ratio, max: 0.25, corners: [tt, ss, ff], temps: [-40, 27, 85], mc: false}
  # settling after the worst code change (tap 0 to the window top) to a tenth of the final
  # step, at ss -40 C (the slowest mux): within the window the FSM grants between a trial
  # code and the comparator's first phase, digital.settle_cycles clock periods (2 x 1 us).
  # The p-well's RC is a few ns, so the row sits far inside: it fails for a path that does
  # not settle at all (an open or stuck mux path: the bench names it), and it holds the FSM's
  # settle window against a faster clock or fewer settle cycles
  - {id: mux_settle, bench: trim, kind: block, quantity: "p-well settling to a tenth of a step after the worst code change",
     unit: s, max: 2.0e-6, corners: [ss], temps: [-40], mc: false}
  # the settling time against the model's (R of tap and mux times the p-well's C, ln of the
  # step over a tenth of the final step): a factor of 2 fails either way
  - {id: model_settle_ratio, bench: trim, kind: block, quantity: "settling time, ngspice / model",
     unit: ratio, min: 0.67, max: 1.5, corners: [ss], temps: [-40], mc: false}
  # ---- block: the digital block (blocks/digital: FSM, trim registers, decoder) -------
  # timing at the spec's clock and SDC (digital.sdc), each process corner at the Liberty
  # corner digital.liberty names (tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V): any
  # negative slack is a path that fails at that corner
  - {id: dig_setup_slack, bench: digital, kind: block, quantity: "worst setup slack, OpenSTA, at the Liberty corner of each process corner",
     unit: ns, min: 0.0, corners: [tt, ss, ff], temps: [27], mc: false}
  - {id: dig_hold_slack, bench: digital, kind: block, quantity: "worst hold slack, OpenSTA, at the Liberty corner of each process corner",
     unit: ns, min: 0.0, corners: [tt, ss, ff], temps: [27], mc: false}
  # the synthesised netlist does what the RTL does: the RTL testbench on the gate netlist
  # (the kit's cell models), outputs that differ from the RTL's (decoder, codes, scan)
  - {id: dig_gate_equiv, bench: digital, kind: block, quantity: "gate-level netlist against the RTL: differing outputs in the testbench",
     unit: count, max: 0, corners: [tt], temps: [27], mc: false}
  # the co-simulation (ngspice XSPICE d_cosim with Icarus, the analog side in ngspice) stores
  # the codes the M1 model's SAR finds for the same fixed-seed die
  - {id: dig_cosim_codes, bench: digital, kind: block, quantity: "co-simulated trim codes that differ from the model's (15 cells)",
     unit: count, max: 0, corners: [tt], temps: [27], mc: false}
  # the pins' timing from STA against a transistor-level ngspice run of the same paths (the
  # kit's cell netlists) at tt: a factor of 2, a swapped edge or min for max fails either way
  - {id: dig_timing_ratio, bench: digital, kind: block, quantity: "STA / ngspice, clock-to-output and setup of the pins' paths",
     unit: ratio, min: 0.67, max: 1.5, corners: [tt], temps: [27], mc: false}
  # the slack rows hold only what the SDC says: the SDC file the job wrote, read back and
  # held entry by entry against digital.clock and digital.sdc (a doubled period only adds slack)
  - {id: dig_sdc, bench: digital, kind: block, quantity: "entries of the SDC the job wrote that differ from digital.clock and digital.sdc (value or ports)",
     unit: count, max: 0, corners: [tt], temps: [27], mc: false}
  # the decoder, exhaustively on the gate netlist: every 8-bit din through the registered
  # thermometer (15 lines) and binary (4 bits) outputs, against a reference computed in Python
  # (not the RTL's own printout, which carries any RTL fault into dig_gate_equiv's reference)
  - {id: dig_decoder, bench: digital, kind: block, quantity: "din codes whose decoded outputs on the gate netlist differ from the reference (all 256)",
     unit: count, max: 0, corners: [tt], temps: [27], mc: false}
  # ---- block: the calibration comparator (blocks/comparator) -------------------------
  # Each limit's reason here; tests/test_limits.py re-derives them. "model" is the block's
  # numpy model (blocks/comparator/model.py): the loads and gains from the kit's cards, the
  # front end's thermal noise over its band, the latch's and the switches' offsets referred
  # through the gain, the loads' mismatch, and the same bisection drawn with those.
  #
  # row 4 (cmp_error) and the budget's target (cmp_target) are measured here at the rows'
  # corners at 27 C; the target held at tt over the temperature range as well
  - {id: cmp_error_temp, bench: comparator, kind: target, quantity: "comparator decision error, 3 sigma (noise + residual offset), M1 budget target at tt over temperature",
     unit: LSB, max: 0.06, corners: [tt], temps: [-40, 85], mc: true}
  # which way it decides: a cell 1 LSB weaker than the reference reads 1 (the FSM's "go up"),
  # 1 LSB stronger reads 0, on every Monte Carlo instance; a crossed output reads all wrong
  - {id: cmp_sense, bench: comparator, kind: block, quantity: "Monte Carlo instances deciding a cell 1 LSB weaker or stronger than the reference the wrong way",
     unit: count, max: 0, corners: [tt, ss, ff], temps: [27], mc: true}
  # repeatable as the row's and the ladder's: the seed ngspice reports against comparator.mc.seed
  - {id: cmp_mc_seed, bench: comparator, kind: block, quantity: "comparator Monte Carlo decks whose seed read back from ngspice differs from comparator.mc.seed (or is missing)",
     unit: count, max: 0, corners: [tt, ss, ff], temps: [27], mc: true}
  # the decision noise .noise gives against the model's thermal noise over the front end's
  # band: a factor of 2 fails either way
  - {id: cmp_noise_model, bench: comparator, kind: block, quantity: "decision noise sigma, .noise / model",
     unit: ratio, min: 0.67, max: 1.5, corners: [tt, ss, ff], temps: [27], mc: false}
  # the bisection's spread with trnoise on and no mismatch against the model's bisection drawn
  # with the .noise sigma: 30 instances, the 99.7 % chi-square band of a sigma, 0.62 .. 1.41
  - {id: cmp_noise_tran, bench: comparator, kind: block, quantity: "flip-point sigma, transient with trnoise and no mismatch / model bisection with the .noise sigma",
     unit: ratio, min: 0.62, max: 1.41, corners: [tt], temps: [27], mc: true}
  # the bisection's spread with mismatch and no noise against the model's offset: the same band
  - {id: cmp_offset_model, bench: comparator, kind: block, quantity: "flip-point sigma, Monte Carlo without noise / model bisection with the model's offset",
     unit: ratio, min: 0.62, max: 1.41, corners: [tt], temps: [27], mc: true}
  # row 4's figure (mismatch and trnoise) against the model's bisection with both: the same band
  - {id: cmp_error_model, bench: comparator, kind: block, quantity: "decision error, Monte Carlo with trnoise / model",
     unit: ratio, min: 0.62, max: 1.41, corners: [tt, ss, ff], temps: [27], mc: true}
  # without the two-phase difference (one phase against the comparator's own zero) the loads'
  # mismatch shows: its spread against the model's, the same band
  - {id: cmp_raw_model, bench: comparator, kind: block, quantity: "raw (one-phase) flip-point sigma, Monte Carlo / model",
     unit: ratio, min: 0.62, max: 1.41, corners: [tt], temps: [27], mc: true}
  # the strobe lasts one clock period (digital.clock) and the D-latch closes as it falls: the
  # decision must be valid at the output within it
  - {id: cmp_time, bench: comparator, kind: block, quantity: "decision time, strobe rise to a valid output, overdrive of the budget's 3 sigma",
     unit: s, max: 1.0e-6, corners: [tt, ss, ff], temps: [-40, 27, 85], mc: false}
  # the decision time against the model's first-order delay (the strobe's three stages, the
  # latch's regeneration, the level shifter and the D-latch): a factor of 2 fails either way
  - {id: cmp_time_model, bench: comparator, kind: block, quantity: "decision time, ngspice / model",
     unit: ratio, min: 0.55, max: 1.8, corners: [tt, ss, ff], temps: [-40, 27, 85], mc: false}
  # the comparator's own current (bias, stages, latch, logic; not the loads' DAC current)
  # may add a tenth to the matrix's during calibration (256 units of I_LSB: 512 uA)
  - {id: cmp_supply, bench: comparator, kind: block, quantity: "comparator supply current, average over a decision",
     unit: A, max: 5.12e-5, corners: [tt, ss, ff], temps: [-40, 27, 85], mc: false}
  # the supply current against the model's sum of the mirrored branches: a factor of 2 fails
  - {id: cmp_supply_model, bench: comparator, kind: block, quantity: "comparator supply current, ngspice / model",
     unit: ratio, min: 0.67, max: 1.5, corners: [tt, ss, ff], temps: [-40, 27, 85], mc: false}
  # the DAC's outputs during calibration: the heavier side (8 parked cells and the cell under
  # test, 288 uA) through its load; the cells' cascodes (gate at design.bias.vcas, 1.2 V) stay
  # saturated while their drains stay above vcas minus a threshold (0.5 V): 0.7 V
  - {id: cmp_vout_min, bench: comparator, kind: block, quantity: "lowest DAC output during calibration (heavier side through its load)",
     unit: V, min: 0.7, corners: [tt, ss, ff], temps: [-40, 27, 85], mc: false}
  # the loads' drop at the heavier side against the model's (the kit's res_xhigh_po equations
  # and the enable switch): a factor of 2 fails either way
  - {id: cmp_drop_model, bench: comparator, kind: block, quantity: "load drop at the heavier side, ngspice / model",
     unit: ratio, min: 0.67, max: 1.5, corners: [tt, ss, ff], temps: [-40, 27, 85], mc: false}
  # ---- M1: the budget model (make model; dacmodel/budget.py) -------------------
  # rows 1 to 3 at the model yield the issue asks for, at every corner and temperature
  - {id: m1_yield, bench: model, kind: model, quantity: "model yield: |INL|, |DNL| <= 0.5 LSB, no cell outside the window (calibrated at 27 C)",
     unit: ratio, min: 0.99, corners: [tt, ss, ff], temps: [-40, 27, 85], mc: true}
  # the window alone, also when calibrated at -40 or 85 C
  - {id: m1_window_yield, bench: model, kind: model, quantity: "model: dies with every cell inside the window",
     unit: ratio, min: 0.99, corners: [tt, ss, ff], temps: [-40, 27, 85], mc: true}
  # row 3 predicted: the window's smaller side from the reference tap / sigma of a cell's error
  - {id: m1_trim_ratio, bench: model, kind: model, quantity: "model: window reach (smaller side) / sigma of cell error",
     unit: ratio, min: 3.0, corners: [tt, ss, ff], temps: [-40, 27, 85], mc: true}
  # body current at the window top, model and ngspice (leak.csv). Row 5's 2e-8 A sits
  # ~1000x above it and cannot bind; what does is the ladder: 15 cells on one tap, drawing
  # through the ladder's 200 kohm (dacmodel/area.py R_LADDER, the most any tap sees), may move
  # it by a tenth of the smallest tap step (4.1 mV): 0.41 mV / (15 x 200 kohm) = 1.4e-10 A,
  # taken down to 1e-10
  - {id: m1_leak, bench: model, kind: model, quantity: "cell body current at the window top, 85 C (model and ngspice)",
     unit: A, max: 1.0e-10, corners: [tt, ss, ff], temps: [85], mc: false}
  # the model against the ngspice characterisation, per unit size: a 200-instance sigma lies
  # in sqrt(chi2(199)/199) = 0.852 .. 1.152 (99.7 %), taken outward
  - {id: m1_char_sigma, bench: model, kind: model, quantity: "ngspice MC sigma (200) / numpy sigma, every unit size",
     unit: ratio, min: 0.85, max: 1.16, corners: [tt, ss, ff], temps: [27], mc: true}
  # the kit card's own body term (K1, K2, long-channel) against the simulator's body
  # sensitivity d ln I / d Vb at 0 (unit.csv): the model scales its body term to the table,
  # so this row is what keeps the card honest; the K1/K2 form leaves out the short-channel
  # body effect (~25 % at W = L = 0.42), and +-30 % still fails a factor of 2 or a flipped sense
  - {id: m1_char_body, bench: model, kind: model, quantity: "ngspice / kit-card body sensitivity at Vb = 0, every size",
     unit: ratio, min: 0.7, max: 1.3, corners: [tt, ss, ff], temps: [-40, 27, 85], mc: false}
  # as model_trim_err: a range 20 % short is covered by planning the window with margin
  - {id: m1_char_trim, bench: model, kind: model, quantity: "numpy vs ngspice unit trim curve, worst error / deviation, every size",
     unit: ratio, max: 0.2, corners: [tt, ss, ff], temps: [-40, 27, 85], mc: false}
  # the junction model behind m1_leak, every size: m1_leak's 1e-10 A sits 1.4x under the
  # ladder's 1.4e-10 A, so a model that reads low by up to 1.18x still keeps the truth under
  # it; the band is that, symmetric in log (0.85 .. 1.18)
  - {id: m1_char_leak, bench: model, kind: model, quantity: "ngspice / numpy forward body current of a cell, 85 C, every size",
     unit: ratio, min: 0.85, max: 1.18, corners: [tt, ss, ff], temps: [85], mc: false}
  # the model's statistics against closed-form hand analysis: within a third either way,
  # which a factor of 2 (or a half) leaves; the hand forms are continuous-bridge and
  # first-order approximations of a 15-step, 16-unit discrete process
  - {id: m1_hand_quant, bench: model, kind: model, quantity: "model / hand INL p99 from trim quantisation alone",
     unit: ratio, min: 0.75, max: 1.33, corners: [tt], temps: [27], mc: true}
  - {id: m1_hand_untrimmed, bench: model, kind: model, quantity: "model / hand INL p99 of an untrimmed DAC (W = L = 3)",
     unit: ratio, min: 0.75, max: 1.33, corners: [tt], temps: [27], mc: true}
  - {id: m1_hand_binary_dnl, bench: model, kind: model, quantity: "model / hand sigma of the binary mid-code DNL",
     unit: ratio, min: 0.75, max: 1.33, corners: [tt], temps: [27], mc: true}
  # ---- design targets the budget sets for blocks to come ----------------------
  # the comparator error the budget needs (dacmodel/budget.py search: no candidate meets the yield
  # at the user's 0.25 LSB): 3 x hypot(noise, offset) of dac.comparator = 0.0598 <= 0.06
  - {id: cmp_target, bench: comparator, kind: target, quantity: "comparator decision error, 3 sigma (noise + residual offset), M1 budget target",
     unit: LSB, max: 0.06, corners: [tt, ss, ff], temps: [27], mc: true}
  # printed, gates nothing: whether the premise (trimmed smaller than untrimmed) holds
  - {id: area_ratio, bench: model, kind: stretch, quantity: "model: matrix+trim area, trimmed / untrimmed at intrinsic accuracy",
     unit: ratio, max: 1.0, corners: [tt], temps: [27], mc: true}
  - {id: drc_magic, bench: layout, kind: spine, quantity: "Magic drc(full) errors", unit: count, max: 0,
     corners: [tt], temps: [27], mc: false}
  - {id: drc_klayout, bench: layout, kind: spine, quantity: "KLayout sky130A_mr.drc items (FEOL+BEOL)", unit: count,
     max: 0, corners: [tt], temps: [27], mc: false}
  # LVS at the W/L tolerance of signoff.lvs_tolerance; parallel units merge only within it
  - {id: lvs, bench: layout, kind: spine, quantity: "Netgen LVS mismatches (nets, devices, pins, properties)",
     unit: count, max: 0, corners: [tt], temps: [27], mc: false}
  # geometry and connectivity of every isolated p-well (flow/ringcheck.py)
  - {id: pwell_ring, bench: layout, kind: spine, quantity: "isolated p-well ring check violations", unit: count,
     max: 0, corners: [tt], temps: [27], mc: false}
