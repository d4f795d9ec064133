# dactrim_ladder / dactrim_mux16: the trim path

The body of each MSB unary cell is its trim knob. This block drives it: one res_xhigh_po
ladder over the body window (VSS .. 66 mV, 16 taps at even steps of cell current, M1's
`dac.window`) shared by all cells, and per cell a 16:1 transmission-gate mux that puts the
p-well on the tap its 4-bit code names. The bias replica, the binary segment and the
calibration unit sit on the reference tap (7) directly.

    blocks/trim/
      dactrim_trim.spice.j2      ladder + mux subckts (simulation netlist = LVS reference)
      sizing.py                  ladder sizing from the window's taps (kit resistor equations)
      parts.py                   benches, models and figures of the ladder and the mux alone
      bench.py                   every code into the row's cells; settling; the block's run()
      benches/ladder_taps.cir.j2 the ladder alone, every corner and temperature
      benches/ladder_mc.cir.j2   30 ladders, one fixed seed
      benches/mux_parts.cir.j2   one mux: on-resistance per code, junction bias
      benches/_path.j2           the path around the row tile: ladder, muxes, replica, code bits
      benches/path.cir.j2        every code, one operating point each, each cell on OUTP
      benches/settle.cir.j2      one cell's worst code change, fixed-step transient

Layout of the ladder and the muxes comes with the matrix layout (a later issue); the main job
runs this block's benches after the unary cell's (`flow/signoff.py`).

## Circuit choices

- Ladder (`sizing.py`): tap 0 is VSS; the top tap is divided from VDD by RTOP, so every tap
  is a resistor ratio (M1's choice: no reference voltage, no node below VSS). Segment k is
  R_lad (V[k+1] - V[k]) / vtop with R_lad = 15 segments of the budget's 1.41 x 1.41 um
  (2.13 kohm, sigma 3.29 %): L = 1.32 .. 1.51 um at W = 1.41, 31.9 kohm in all. RTOP is
  840 kohm at W = 0.35 um (the narrowest fixed width, L = 114 um: least area), so the
  ladder draws 2.06 uA (3.7 uW). Lengths are drawn on the 5 nm grid; the taps of the drawn
  lengths are within 21 uV of the design's.
- Mux: a 4-level tree of 2:1 transmission gates switched by the code bits themselves (no
  decoder: the area model's choice), min-size devices (nfet and pfet W 0.42 / L 0.15), four
  inverters for the complements. Bodies: nfets on VSUB, pfets on VDD. At the window's levels
  the nfets carry the tap (VGS ~1.75 V), the pfets are off, and no junction is forward biased
  (`mux_fwd`: 0 V at 85 C, every code). On-resistance 6.5 .. 14 kohm.
- The p-well/DNW diode stays out of the path benches: the kit's diode has a 1e11 S series
  branch, and on a node driven through the mux the solver's residue across it read as
  ~0.2 uA into the p-well (the window top sagged from 66 to 48 mV). Its reverse current
  (-1.9 pA at 85 C) only lowers what the tap supplies; its capacitance comes with the
  extracted row (pex: 21 fF on each body) in the settling bench.
- Operating points: from a zero guess Newton can land on a solution with the ladder's taps
  volts below VSS (res_xhigh_po's voltage terms; measured at tt 27 C, code 7), and a DC sweep
  of the code carries the last solution across a bit change into the same trap. The path deck
  starts every operating point from the design's tap voltages (`.nodeset`) and runs one per
  code.

## Every code into the cells (`bench.py`, tests `tests/test_trim_path.py`)

The row tile's schematic (3 cells, W = L = 0.8 um) with its bias replica's p-well on tap 7 of
the ladder, each cell through its own mux, all muxes at one code: cell k alone on OUTP gives
its current; the window-top input of mux k goes through its own ammeter (what that tap
supplies: the p-well and the mux's own junctions). Measured at tt/ss/ff x -40/27/85 C:

| row | limit | worst | where |
| --- | --- | --- | --- |
| trim_step_min (smallest step / model's) | >= 0.5 | 0.986 | ss -40 C |
| trim_step_max (largest step / model's) | <= 1.12 | 1.006 | ff -40 C |
| model_code_err (per code / model step) | <= 0.25 | 0.103 | ss 85 C (the ladder's drift with temperature) |
| trim_range (row 3, real path) | >= 3 | 4.56 | ss 27 C |
| pw_leak (row 5: what the window top supplies a cell, 85 C) | <= 2e-8 A | 1.08e-11 A | ff 85 C |

Every p-well sits on its tap within 10 uV; the reference code gives 16 I_LSB within 0.1 %.
The model: the M1 cell model (`blocks/unary_cell/bench.CellModel`) at the drawn ladder's tap
voltages. Planted: taps 7 and 8 shorted give a zero step (trim_step_min) and code 8 a step off
(model_code_err names it); a select bit stuck low puts every code with that bit on the tap
2^bit lower (model_code_err, the worst code has the bit set).

## Settling (`bench.run_settle`, `settle_model`)

The middle cell goes from code 0 to 15 (the worst step, 66 mV), its neighbours held at the
reference code, ss -40 C, the row extracted (pex, its bodies' capacitance). The p-well is
within a tenth of the final step (0.41 mV) 25 ns later; the limit is the FSM's settle window
(2 clock periods, 2 us: the row fails for a path that never settles). The moving p-well's charge comes through the ladder, whose taps dip
(the window top to 43 mV, the neighbours' p-wells by 3 mV) and recover with the ladder's
slowest time constant. The model is that RC network in numpy (segments, RTOP, mux R_on, the
bodies' capacitance from the kit card's junction and depletion terms plus the extracted,
the replica's 64 units on tap 7): 21 ns, slowest time constant 5.4 ns; ngspice / model 1.21.

## The parts on their own (`parts.py`, tests `tests/test_trim_parts.py`)

Benches (`benches/ladder_taps.cir.j2`, `ladder_mc.cir.j2`, `mux_parts.cir.j2`; ideal sources
only there, one run folder per deck, `set num_threads=1`, `.option seed`):

- `run_taps`: the ladder alone from VDD = 1.8 V, one deck per corner, its temperatures
  re-run inside the deck (`option temp`). `short=(k, k+1)` plants a 0 V source between two
  adjacent taps.
- `run_ladder_mc`: `trim.mc.count` (30) ladders in one deck, `tt_mm`, seed `trim.mc.seed`, 27 C.
- `run_mux`: one mux with ideal sources on T0..T15 at the window's taps (`shift` moves them
  all: the planted window below VSS). A DC source sweeps the code 0..15; bench B-sources turn
  it into S0..S3 at 0 or VDD. Each temperature gets two sweeps: one with no test current (the
  node voltages give the bias of every device junction; mux devices come from the netlist via
  `ngspice.leaf_devices`) and one with 100 nA into B. R_on = (V(B; 100 nA) - V(B; 0)) / 100 nA.
  Why 100 nA is small enough: about 1 mV across the path, under 1e-3 of the switches'
  ~1 V overdrive, so they stay in deep triode. It is also ~1e3 times what the off branches
  leak, and the zero-current sweep removes that anyway: V(B; 0) sits within 0.1 uV of its
  tap. The deck runs at reltol 1e-7. At the default 1e-3 (66 uV on a 66 mV node) the
  readings jumped by up to 4 % from one code to the next.

Models (numpy, no simulator):

- `tap_model`: the taps of the drawn lengths (`sizing.ladder`), tt 27 C.
- `tap_sigma_model`: the first-order sigma of each tap. Each segment and RTOP has its own
  mismatch: the body's `sw_mm_..._res_xhigh_po / sqrt(W L)` on rbody and **also the heads'**
  `sw_mm_..._res_generic_po_head / sqrt(W)`. The kit's `models_resistors.spice` draws that one
  too, once per resistor for both heads. It adds ~1 % of the variance: 0.691 against 0.688 mV
  at tap 15.
- `budget_tap_sigma`: `calmodel.die_taps` over the budget's own population (`dac.dies`:
  10,000 dies, seed 6). Every segment and the divider ratio are drawn with `ladder_sigma`
  (3.29 %).
- `ron_model`: 4 x `tg_n` in series, gates at VDD, bodies at 0, sources at the tap. The
  square law in triode, with the threshold, mobility and series terms taken from the kit card:
  - Vth: VTH0, body K1/K2 with LPEB, LPE0, K3, DVT0W and KT1, plus the corner's delvto and
    CD shifts.
  - Mobility: U0 (T/Tnom)^UTE over UA/UB/UC.
  - Series resistance: RDSW and the kit subckt's S/D squares (nrs x rsh).
  - `flow/model.card` now takes the corner's `sw_polycd`/`sw_activecd`, because the bins
    are very sensitive to Leff. It returns these terms, read through `corner_params` and
    `sd_squares`.
  - The model's Vth agrees with ngspice's to 0.1 mV at every corner and temperature (0.78 V
    at tt 27 C).
  - A square law with VTH0 alone (0.41 V) reads R_on 2.4x low and would fail
    `mux_ron_ratio`.
  - The pfets are left out because they are off: gate at 0 V, S/D at the tap, |Vgs| <= 66 mV.
    Checked: the on path's pfets carry at most 7e-7 of the test current (ff 85 C).

Measured (`parts.figures`; all six rows met):

| row | limit | worst | where |
| --- | --- | --- | --- |
| tap_sys_err | <= 3.29 % | 0.443 % | 85 C (any corner) |
| model_tap_err | <= 0.1 | 0.071 | 85 C (tap 15, -0.29 mV of 4.12) |
| ladder_mc_ratio | 0.62 .. 1.41 | 1.196 | tt 27 C |
| tap_mc_budget | <= 1 | 0.643 | tt 27 C, tap 1 |
| mux_ron_ratio | 0.67 .. 1.5 | 1.044 | ff (all temps) |
| mux_fwd | <= 1 mV | 0 V | 85 C, every corner |

Taps (mV). tt, ss and ff agree to 2 nV: the resistor models sit at nominal in all three
sections.

| tap | design | model (drawn) | -40 C | 27 C | 85 C |
| --- | --- | --- | --- | --- | --- |
| 1 | 4.699 | 4.703 | 4.696 | 4.703 | 4.683 |
| 4 | 18.518 | 18.536 | 18.508 | 18.536 | 18.459 |
| 7 | 31.942 | 31.959 | 31.909 | 31.958 | 31.823 |
| 8 | 36.333 | 36.341 | 36.285 | 36.341 | 36.186 |
| 12 | 53.507 | 53.506 | 53.421 | 53.505 | 53.273 |
| 14 | 61.871 | 61.876 | 61.776 | 61.874 | 61.603 |
| 15 | 66.000 | 65.999 | 65.892 | 65.997 | 65.708 |

Temperature moves only the heads in ngspice. A lone 0.35 um x 114 um res_xhigh_po reads
840.38 / 840.38 / 840.37 kohm at -40 / 27 / 85 C. The kit's `resbody` model carries
tc1 = -2.47e-3/K, but rbody is a voltage-dependent expression, and ngspice does not apply the
model's tc to it. The heads' tc (-4.3e-4/K, tc2 -1.3e-5) is applied, and heads are 6.4 % of a
segment but 0.03 % of RTOP, so the window top sags 0.16 % at -40 C and 0.44 % at 85 C. A hand
calculation of the drawn ladder with heads only gives the same (65.890 / 65.706 mV). With the
kit's body tc applied as written, the same calculation gives T15 = 65.31 mV at -40 C and
66.31 mV at 85 C. model_tap_err would then read 0.17 at -40 C, **a miss**, and tap_sys_err
1.04 % (met). Not simulated: it is what silicon would do if the kit's tc holds.

Tap sigma (mV), 30-instance Monte Carlo against the model and the budget:

| tap | MC | model | budget | MC / model | MC / budget |
| --- | --- | --- | --- | --- | --- |
| 1 | 0.138 | 0.145 | 0.215 | 0.96 | 0.64 |
| 4 | 0.342 | 0.307 | 0.661 | 1.11 | 0.52 |
| 7 | 0.532 | 0.426 | 1.089 | 1.25 | 0.49 |
| 11 | 0.708 | 0.565 | 1.633 | 1.25 | 0.43 |
| 15 | 0.845 | 0.691 | 2.170 | 1.22 | 0.39 |

The upper taps' MC / model ratio of 1.2 is sampling. Those taps move together: RTOP against
the ladder's sum sets them. A 400-instance run (seed 11, not in CI: 60 s) reads 0.96 .. 1.05
per tap, RMS 1.02.

The budget is generous for the drawn ladder, 1.5x at tap 1 and 3.1x at tap 15 over the model.
It draws the divider ratio with one segment's 3.29 %. The long 0.35 um RTOP (0.73 %) and the
15 segments in series give the real ratio 1.05 %.

R_on of the whole path (kohm), sim / model:

| condition | code 0 | code 15 | sim / model over codes |
| --- | --- | --- | --- |
| tt -40 C | 7.60 / 7.35 | 7.97 / 7.68 | 1.034 .. 1.037 |
| tt 27 C | 9.24 / 8.92 | 9.67 / 9.31 | 1.036 .. 1.038 |
| tt 85 C | 10.64 / 10.26 | 11.12 / 10.70 | 1.037 .. 1.039 |
| ss -40 C | 9.15 / 8.89 | 9.68 / 9.37 | 1.029 .. 1.032 |
| ss 27 C | 11.37 / 11.02 | 12.01 / 11.61 | 1.031 .. 1.035 |
| ss 85 C | 13.29 / 12.87 | 14.01 / 13.53 | 1.033 .. 1.036 |
| ff -40 C | 6.54 / 6.28 | 6.81 / 6.52 | 1.042 .. 1.044 |
| ff 27 C | 7.83 / 7.52 | 8.14 / 7.80 | 1.042 .. 1.044 |
| ff 85 C | 8.93 / 8.57 | 9.28 / 8.89 | 1.042 .. 1.044 |

The model reads 3-4 % low everywhere. It leaves out BSIM4's inversion-charge centroid
(Coxeff below Cox) and the test current's own drop along the path.

Forward bias at 85 C: 0 V at every corner. The worst junctions are the 24 that sit exactly
at their body's potential:

- the inverters' sources (nfets on VSS, pfets on VDD) and their outputs at the rail;
- the nfets of the code-0 path, on T0 = VSS and the nodes it drives.

Every other nfet S/D sits above VSUB, and every transmission-gate pfet S/D sits >= 1.73 V
below VDD.

Planted cases (tests/test_trim_parts.py):

| case | result |
| --- | --- |
| T7-T8 shorted | model_tap_err 1.04 at tt 27 C; the details name tap 8 (-4.31 mV); tap_sys_err 11.8 % |
| model with T7/T8 swapped; with vtop doubled | model_tap_err 1.10; 8.0 |
| every model tap moved 0.105 / 0.095 of the smallest spacing | fails / passes |
| design taps scaled to 1 % past / inside tap_sys_err | fails / passes |
| R_on model x2 (x0.5) | ratio 0.52 (2.07): fails |
| R_on model scaled to 1 % past / inside either limit | fails / passes |
| window shifted -66 mV / -1.5 mV / -0.5 mV (tt 85 C) | mux_fwd 66 / 1.5 mV fail, 0.5 mV passes; worst XN0_0_0 source on T0 |
| segments 0.35 um wide, L 0.318 um (same R; below the layout lmin 0.5, simulation only) | tap_mc_budget 2.52, ladder_mc_ratio 3.70: both fail |
| model / budget sigma scaled to 1 % past / inside each limit | fails / passes |
| MC again, same seed | bit-identical |
| zero MC spread; every bench failed | rows NaN with a one-line reason |

Run time: the whole file takes 42 s on 3 cores (`taskset -c 0,1,2`, workers 2). The benches
at the rows' 9 conditions take ~20 s; the planted runs take the rest.
