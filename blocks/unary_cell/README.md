# dactrim_unary_cell / dactrim_unary_row

One MSB unary cell of the DAC at the M1 size: 16 unit `nfet_01v8` sources of W = L = 0.8 um
(16 x I_LSB = 32 uA) in their own isolated p-well, whose tap is the cell's body port `B`, a
cascode and a differential steering pair in the substrate p-well. The spine instance is the
tile the matrix repeats: a row of `design.tile.cells` cells (3) whose p-wells share one deep
n-well, split by n-well strips, one body net each (`B0` .. `B2`), shared bias and outputs.

    blocks/unary_cell/
      dactrim_unary_cell.spice.j2   cell + row subckts (simulation netlist = LVS reference)
      layout.py                     params -> flat Magic Tcl for dactrim_unary_row; build()
      bench.py                      renders and runs the benches, computes the figures; the
                                    M1 cell model (CellModel) they are held against
      signoff.py                    the spine's sign-off steps: layout chain, report sections (the main job, flow/signoff.py, runs them)
      charac.py                     unit-size characterisation (make char) -> char/*.csv
      char/unit.csv                 per size x corner x temp: VGS, gm/Id at I_LSB, VD, and
                                    d ln I/d Vb at 0 (a 3-point DC of its own) (generated)
      char/sigma.csv                per size x corner: MC sigma(I)/I of one unit, 27 C (generated)
      char/trim.csv                 per size x corner x temp: I(Vb)/I(0) (generated)
      char/leak.csv                 per size x corner: body current of a 16-unit cell, 85 C (generated)
      benches/_bench.j2             supplies, the bias replica, pw/DNW diodes, steering (bench only)
      benches/dc.cir.j2             trim sweep per cell, body current, steering
      benches/mc.cir.j2             Monte Carlo: `count` row instances, one fixed seed
      benches/unit_char.cir.j2      make char: unit at I_LSB and VD (loop-set gate), trim sweep
      benches/unit_mc.cir.j2        make char: `count` units on one reference, one fixed seed
      benches/unit_leak.cir.j2      make char: one cell of units (drawn S/D), body sweep

## Characterisation

`make char` (`charac.py`, about a minute on 6 workers) characterises one `nfet_01v8` unit
at every size of `spec.characterisation` for M1's unit sizing, at I_LSB with its drain at
the cell's unit VDS (0.34 V). The gate comes from a bench-only loop: a VCVS (gain 1e5) drives
the gate of a unit fed I_LSB until its drain sits at VD (< 10 uV off); a copy with that gate
and its drain exactly at VD is measured (`id_vd` is its current, I_LSB to 3 ppm), so gm/Id
and VGS are those of the unit at I_LSB at its working VDS, not of a diode at VDS = VGS. The
trim curve holds that gate and sweeps the body; the Monte Carlo puts 200 units (own draws) on
one such reference of 16 units (m with mult); the body current is the junction current
(`[ibs] + [ibd]` per device) of one 16-unit cell with the drawn S/D regions, without the
p-well/DNW diode (its area depends on each size's layout). Tables and their header stamp
are generated; `tests/test_char.py` holds them to the spec, a one-size re-run and the kit facts.
The cell benches' model (below) takes its parameters from these tables and the kit card.

## Circuit choices

- Size (issue 7): the M1 budget's unit, W = L = 0.8 um (`design.unit` = `dac.unary`, the spec
  refuses two sizes), 16 per cell as 2 rows of 8 fingers. W/L stays 1, so at I_LSB the unit's
  current density, VGS (0.70 .. 0.79 V) and VDSAT are those of the W = L = 1 unit the cascode
  (W 4, L 0.5 at 32 uA) and the switches (W 2, L 0.15) were sized for: they keep their sizes,
  and the unit sources stay at VDS ~0.34 V under VCAS = 1.2 V.
- Window as realised (M1, `dac.window`): every p-well sits between VSS (tap 0) and 66 mV (the
  top of a ladder divided from VDD), 16 taps at even steps of cell current at tt 27 C (the
  resistor ratios fix their voltages: 0, 4.70, ... 61.87, 66.00 mV; other corners see uneven
  steps). No node sits below VSS. The benches sweep the body 0 .. 66 mV in 1 mV steps and read
  each cell at the taps (`bench.window`, from `flow/budget.window`).
- Reference body: the bias replica's p-well sits on tap 7 (31.94 mV), so each cell is nominal
  there and trims both ways (+10 % / -9 % at tt 27 C).
- The bias replica (bench stand-in for the bias block's unary gate line, `dac.replicas.unary`
  = 64 units under 4 cascodes at VCAS, fed 128 uA) is a cascoded diode: its gate comes from the
  cascodes' drain, so its units sit at the cells' VDS. With a plain diode (units at VDS = VGS
  ~0.72 V against 0.34 V) the cells came out 5.2 % low at tt 27 C (6.8 % at ss -40 C), more than
  half the window's reach; the cascode designs it out: 0.002 .. 0.09 % remain (the cascodes'
  own drain voltages, VBIAS against VOUT), row `cell_nominal_err` <= 0.5 % (the budget's whole
  1-sigma gate-line allowance). The planted case `replica_plain_diode` fails it.
- Trim reach: the window takes a cell from -9.1 % to +10.2 % of its nominal (tt 27 C), 7.7 % at
  the least on the weaker side (ss 85 C): `cell_trim_reach`. Cell sigma is 1.9 % (60 cells), so
  range / sigma (row 3) is 4.5. The planted fault "one unit source scaled by 1.5" (cell 1's
  units) needs far more than the 9 % the window takes back; a cell 10 % weak misses too, 5 %
  strong is trimmed (tests/cases/faults_schematic.yaml).
- Forward end and leakage: at 66 mV and 85 C a cell's body draws 11 pA (its units' source
  junctions forward, less the p-well/DNW junction's 1.9 pA reverse current), 2000x under row 5.
  A window top at 0.35 V would pass 1 % of I_LSB (model 23.9 nA), at 0.34 V not (18.6 nA)
  (fault cases). The schematic carries the drawn S/D geometry (`flow/netlist.py`), and the
  benches set gmin to 1e-15 S: the default 1e-12 S across each junction would add ~20 % to
  these pA-scale currents.
- Steering: each sweep steers one cell to OUTP (its current) and the others to OUTN. The off
  switch's gate sits at `vsw_lo` (0 V): off-side current is 4e-11 (-40 C) to 4.3e-8 (ss 85 C)
  of the cell; a driver low level of 1.3 V gives 7.8e-5 and 1.4 V 7.4e-4 (ff 85 C), past the
  row's 3.9e-4 (tests/cases/faults_schematic.yaml).
- Benches read the body current per device (junction currents of the devices on each body
  net plus the pw/DNW diode), not through a series ammeter: the kit's diode has a 1e11 S
  series branch that makes a 0 V source's current read back as microamp-scale noise.
- Monte Carlo: `count` row instances (20 x 3 = 60 cells) in one deck with one fixed seed;
  each cell draws its own mismatch and all share one replica, so the spread is the
  cell-to-cell error; each cell is read at the window's ends and the reference tap.

## The model (M1 proof)

`bench.CellModel` is the M1 budget's own cell (`flow/calmodel.py`): the unit's EKV current
with the kit card's body term scaled to the characterised body sensitivity, its gate set by
the replica at the reference tap, Pelgrom sigma at the operating point's gm/Id over 16 units,
and the junction equations of the units' S/D regions and of the p-well/DNW diode (the kit's
`diode_pw2dn` card). Its parameters come from the committed one-unit tables and the kit, never
from the deck under test. Measured against this row at tt/ss/ff x -40/27/85 C, point by
point at the 16 taps: worst error 0.011 of the curve's deviation on the schematic, 0.018 on
the RC-extracted netlist (limit 0.2); sigma 0.978 .. 0.979 of the 60-cell Monte Carlo (band
0.73 .. 1.29); body current at the forward end 0.959 of the model (band 0.95 .. 1.05).

## Figures and tolerances

Every limit's reason sits beside its row in `spec/dactrim.yaml`; `tests/test_limits.py`
re-derives each one. In short:

- `cell_steer_off` <= 3.9e-4: 255 steered-off LSB units add at most 0.1 LSB.
- `cell_nominal_err` <= 0.5 %: a systematic replica error may take the budget's whole
  1-sigma gate-line allowance (`dac.mirror_sigma`).
- `model_trim_err` <= 0.2: worst |numpy - ngspice| of I(tap)/I(vref), per unit of the curve's
  own deviation from 1 (floored at 2 %). M1 plans the window with the model; a range 20 %
  short is covered by planning range/sigma >= 3.75. A factor of 2 in sensitivity gives
  >= 0.5, a flipped body sense ~2 (tests/test_benches.py).
- `model_leak_ratio` and `post_leak_ratio` 0.95 .. 1.05: a ratio r moves the voltage where the
  model reaches a limit by NJS Ut ln r; held within half the narrowest tap spacing (2.07 mV of
  39.9 mV at 85 C).
- `model_sigma_ratio` 0.73 .. 1.29: the 99.7 % chi-square interval of a 60-cell sigma.
- `post_layout_err` <= 0.54 %: the extracted row splits in a part common to every cell (each
  unit's source contacts: ~1.1 % low at -40 C; a replica drawn from the same unit carries it
  too, so the gate line takes it out) and a cell-to-cell part (the VSS return, the drawing
  around each cell), which moves the cells' codes against each other and may take half the
  smallest trim step (1.10 % of a cell, ss 85 C). Each cell is held against the mean of the
  other cells: the replica does not carry one cell's own error, and a row mean that holds it
  hides 1/N of it (cell 1's units one grid step narrow: 0.61 % against the others, 0.41 %
  against the 3-cell row's mean). The common part with the bench's undrawn replica is held
  by `cell_trim_reach` and `cell_trim_ratio` on the extracted netlist. Device sizes
  themselves are LVS's job, at 0.1 % (under a tenth of the smallest step); a size error in
  every cell alike is a common shift this row does not see.
- A body strapped to the substrate disappears into it in extraction; the post-layout bench
  holds any port Magic reports shorted to VSUB at 0 V, so that cell's trim range collapses.
- A broken design fails rows, not the job: a bench that fails or writes no vector, a dead
  output, a zero Monte Carlo spread or a failed layout step leaves its rows NaN with a
  one-line reason in the report (tests/cases/broken_design.yaml).

## Layout

Generator: `layout.py` places and connects the row tile (params -> flat Magic Tcl, one cell
`dactrim_unary_row`; `layout.build` paints it through `flow/magic.py`); the primitives it uses
live in `flow/layout.py` (Geometry with via/drop/via_bar/via2_bar/tap_band/ring, `unit_array`,
`dnw_wells`: DNW + n-well ring + n-tap ring + strips, `paint_tcl`). Runners: `flow/magic.py`
(paint, drc(full), extract lvs/pex/rc), `flow/netgen.py` (LVS), `flow/kdrc.py`,
`flow/ringcheck.py`; sign-off tests: `tests/test_layout_signoff.py` with cases in
`tests/cases/layout_faults.yaml`. Sizes come only from the spec (`design.unit` w/l/count/rows,
`cascode`, `switch`, `design.tile.cells`); any N >= 2 draws (N = 15 is a test case).

Floorplan (N cells, identical translations at one pitch):

- Top: ONE deep n-well. An n-well ring over its edge (0.4 um outside, 1.03 um inside: nwell.5a)
  carries an n-tap + li + met1 ring; n-well strips of the kit minimum (0.84 um, nwell.1) run
  its full height between neighbouring cells and merge with the ring into one n-well (tapped
  by the ring: nwell.4), so DNW minus n-well is N isolated p-wells. Each holds one cell's 16
  units as 2 rows x 8 fingers (`unit_array`: S/D shared, source at both row ends, rows mirrored
  about a met1 NS bus; poly comb + li bar per row, li gate spine on the left (VBIAS), met1 source
  buses joined by a spine on the right (VSS)) inside its body p-tap ring (met2 pin `B<i>`),
  0.2 um from the n-well (diff/tap.11 asks 0.13). VDNW is a met1 pad just above the DNW,
  bridged to the ring's met1.
- Below: per cell a substrate band with the cascode (horizontal gate, W along x) and the switch
  column (OUTN | SWN | NC | SWP | OUTP); both NC regions share one met1 strip. Substrate p-taps
  (VSUB): a ring around the tile, bars above (T1) and below (T2) the device bands.
- Bottom: met1 buses VCAS, OUTP, OUTN, VBIAS, VSS shared by all cells (pins at their left
  end; VSS's pin is on its met3 rail, below); per-cell met2 pins
  B<i>, SWP<i>, SWN<i>. Everything that crosses a ring runs on met2.
- The band's met2 pads (VCAS left, SWN right) must sit between the cell's VBIAS and VSS drops:
  at W = L = 0.8 um the 8.56 um band fits under the 9.01 um array centred, with 0.74 um of room
  to the left and 0.19 um to the right. An array shorter than ~8.1 um (L < ~0.75 um) moves the
  VSS spine, its drop and the body ring right by the shortfall (`widen`) instead of failing.
- The source return (VSS) carries a whole cell's current, and at gm/Id ~13/V every mV of drop
  on it is ~1.3 % of the cell (1.6 %/mV over the window at 27 C, 1.9 at ff -40 C with the
  body term: the source rises under a held body): per cell a 0.8 um met1 spine, a via1 bar
  into a 1.2 um met2 drop and a via1 bar into the 1.2 um met1 bus. The row's current runs on
  a met3 rail (0.047 ohm/sq) over the tile's full width, from the VSS bus's bottom to the top
  of the drops (12.55 um), each drop via2'd into it over its free length (8.4 um x 1.1 um,
  63 cuts); the met1 bus stays in parallel (1/28 of the rail's conductance). The VSS pin is
  the rail's left end, where the other buses' pins are: one end fed is the worst case of any
  strapping the matrix's power grid adds along the rail (a strap only shortens a cell's
  path), so a row that meets `post_layout_err` fed from there meets it strapped anywhere.
  Hand estimate (layout.py): 0.052 ohm per pitch, the 15th cell 0.052 x 32 uA x 15 x 14 / 2
  = 0.17 mV above the first, the first 0.12 mV from the others' mean: ~0.19 % (27 C), ~0.23 %
  (ff -40 C). The met1 bus alone had 1.44 ohm per pitch (28x). The rail is drawn inside the
  old outline: tile area unchanged.

Why one DNW: the M1 budget (flow/area.py, `dnw="shared"` vs `"own"`) chose it. Each p-well is
still its own node with its own closed n-well loop (ring + strips) and its own pw/DNW junction;
two p-wells are 0.2 + 0.84 + 0.2 = 1.24 um apart instead of 1.23 + 6.3 + 1.23 = 8.76 um with a
DNW each (7.52 um less pitch per cell). The price: a fault in the shared ring touches every cell,
and the n-well strip is now the isolation between two trim knobs (the strip faults below).

Measured (nominal, `layout.info(spec)`, N = 3; um):

| item | value |
| --- | --- |
| tile bounding box | 44.87 x 18.93 (849.4 um2) |
| cell pitch | 13.85 (body ring 12.61 + 2 x 0.2 + strip 0.84) |
| area per cell | 283.1 um2 (tile / 3); one more cell adds 13.85 x 18.93 = 262.2 um2 |
| N = 15 (the matrix row) | 211.07 x 18.93 = 3995.6 um2, 266.4 um2 per cell |
| DNW | one, 42.77 x 8.56 (N = 15: 208.97 x 8.56) |
| isolated p-well per cell (DNW minus n-well) | 13.01 x 6.50: area 84.57 um2, perimeter 39.02 um (every cell alike) |
| gate area / overhead | 3 x 16 x 0.64 = 30.72 um2; tile - gate = 818.7 um2; tile - 3 arrays (11.71 x 5.20 = 60.9 um2 each, inside the body ring) = 666.7 um2 |
| area model (`area.row_tile`, `unary_matrix(dnw="shared", body_channel=False)`) | pitch, width, height and DNW equal to the drawing (0.0 %) at W, L 0.42 .. 4 um and N = 2, 3, 15 |
| Magic drc(full) / KLayout sky130A_mr (feol, beol, offgrid) | 0 / 0 (N = 3 and N = 15) |
| Netgen LVS vs `netlist.write_row` | match, 0 errors (N = 3 and N = 15) |
| ring check | 0 (3 p-wells, one ring with 3 holes; N = 15: 0) |
| VSS rail (met3) | 44.87 x 12.55, the tile's full width (N = 15: 211.07 x 12.55); pin at its left end |
| post_layout_err (RC, worst cell against the others, tt 27 C / ff -40 C) | N = 3: 0.007 / 0.008 %; N = 15: 0.19 / 0.23 % (limit 0.54) |
| run times, N = 3 (N = 15) | build 0.3 s (0.8), drc(full) 0.7 s (1.7), KLayout 2.6 s on 2 threads (7.2), ring check 0.14 s (0.3), extract 0.3 s (lvs, pex, rc each), LVS 0.07 s |

LVS at the spec's tolerance (`flow/netgen.py`, `flow/netgen_tight.tcl`; tests
`tests/test_lvs_tolerance.py`, cases `tests/cases/lvs_tolerance.yaml`): Netgen reads the kit's
setup where it lies, then the project's Tcl, which holds W and L of nfet_01v8, pfet_01v8,
res_xhigh_po and cap_mim_m3_1 to `signoff.lvs_tolerance` (0.1 %). The kit alone (1 %, parallel
W added) passes one unit of 16 drawn 0.2 % wide or long. With the project's Tcl, parallel devices
merge only when W and L agree within the tolerance and are counted in M, compared exactly;
Netgen's test is |a - b| <= 0.1 % of their mean. Measured (on the issue-5 pair at W = L = 1 um; the
row's own cases are tests/test_layout_signoff.py's unit_w_drawn_*) against the nominal extraction: one
unit at W or L x1.001 or x0.999001 passes; x1.0011, x1.0015, x1.002, x0.999 and x0.998 fail on a
property error, as do the cascode at W x1.002 / x0.998, a switch at L x1.002, one unit given m=2
(M 17 vs 16) and cell 1's units all at W x1.1. The layout drawn with unit W = 1.01 (both cells:
the generator has one unit size) fails on W (delta 0.995 %) and passes against a schematic at
1.01. A one-device fault can also show as crossed pins (SWP/SWN/B of the two cells; measured
for a unit in cell 1 and the cascode in cell 0): Netgen breaks the two cells' symmetry by
property value before pin names. The kit drops `mult`; the
project's Tcl compares it again (mult=2 on one pfet fails), so the netlists write no `mult`.

Post-layout: `extract(..., "rc")` runs Magic's extresist on a flat copy (every net, threshold
0; the substrate and any net on which the layout shorts two ports stay lumped: extresist
segfaults on those). Each net splits into `<net>.t<k>`/`<net>.n<k>` nodes; the bench finds each
unit's body by following the resistors to its port (`flow/ngspice.leaf_devices_rc`). Its C is
not used: extresist moves coupling C to the substrate while ext2spice keeps the coupling caps
too (the pex netlist is the C view). Measured with the DC bench (`bench.run_dc` on the rc
netlist, cell current at the reference tap, schematic 32.013 uA at tt 27 C; post_layout_err
is the worst cell against the other cells' mean over the whole window, its row-mean reading
in brackets):

| row, VSS feed | tt 27 C: cells at the reference tap | post_layout_err tt 27 C | ff -40 C |
| --- | --- | --- | --- |
| N = 3, met1 bus (before) | 31.714 / 31.669 / 31.647 uA | 0.19 % (0.13) | 0.23 % (0.15) |
| N = 3, met3 rail | 31.783 / 31.782 / 31.781 uA | 0.007 % (0.004) | 0.008 % (0.005) |
| N = 15, met1 bus (before) | 31.50 falling to 29.35 uA | 5.29 % (4.92) | 6.37 % (5.92) |
| N = 15, met3 rail | 31.77 falling to 31.69 uA | 0.19 % (0.18) | 0.23 % (0.22) |

The met1 bus fed from its left end carried N cells' current: fine for the 3-cell tile, not
for the matrix row. With the rail the 15-cell row's nine post-layout conditions lie between
0.17 % (ss 85 C) and 0.23 % (ff -40 C); the common part (source contacts) fell from 1.12 to
0.77 % (N = 3, tt 27 C) with the lower VSS resistance. Cell 1's units one grid step narrow
(`cell_unit_w=(1, 0.795)`) read 0.61 % at tt 27 C (miss) and 0.47 % at ff -40 C: the W step
weighs less there, unlike the VSS drop.

Notes: the pex netlist (W/L in um, cthresh 0) carries a B<i>-VDNW capacitance of about 12 fF
per cell, 0.15 fF between neighbouring bodies across a strip, and VDNW-VSUB about 56 fF (N = 3);
Magic extracts no p-well/DNW diode, so a bench that adds
`sky130_fd_pr__model__parasitic__diode_pw2dn` (area/perimeter above) double-counts that
junction capacitance in transient runs (DC unaffected). A gap in the n-well ring still extracts
as distinct bodies and passes LVS; Magic drc(full) flags it (nwell.5a), KLayout's deck does not
once the gap is >= 1.27 um. A gap in a strip of >= 1.27 um is flagged by neither DRC deck: the
two p-wells are one, which extraction (bodies shorted), LVS and the ring check see.

Ring check (`flow/ringcheck.py`, klayout.db): geometry (each p-well closed in by the n-well ring
and its strips: inside a hole of one merged n-well polygon that does not reach the DNW edge, a
p-tap in each p-well, an n-tap in each ring) plus connectivity from a flat LayoutToNetlist
(p-well - p-tap, DNW - n-well - n-tap, tap - licon - li - mcon - met1 ... met5). The ring's n-tap
must reach the `VDNW` label; each p-well's p-tap must reach its own body label (every one of
`spec.bodies()`, B0 .. B<N-1>) and no other pin; no body may reach `VSUB`. A body label counts
only through the conductor under it (no point-in-well test). Planted layout faults
(`layout.params` knobs, all off by default; with them off the paint script is byte-identical and
names none of them), measured (N = 3; "-" = not run for that case):

| case (knob) | ring check | Magic drc(full) / KLayout | Netgen LVS |
| --- | --- | --- | --- |
| nominal | 0 | 0 / 0 | match |
| row_15_cells (spec `tile.cells: 15`) | 0 | 0 / 0 | match; post_layout_err 0.19 % (met, tt 27 C) |
| strip_narrow (`strip_w=0.835`: every strip one grid step under nwell.1) | 0 | 2 nwell.1 / 2 nwell.1 | - |
| strip_edge (`strip_w=0.84`, the kit minimum) | 0 | 0 / 0 | match |
| strip_gap (`strip_gap=2.0`: the strip between cells 0 and 1 open at mid-height) | 1 `shared:` (one p-well, bodies B0, B1) | 0 / 0 | fails; Magic: B1 and B0 shorted |
| strip_gap_narrow (`strip_gap=1.0`) | 1 `shared:` | 1 nwell.2a / 1 nwell.2a | - |
| dnw_neighbour_short (`dnw_neighbour=6.295`: the next block's 3 um DNW, n-tap on VDNW) | 0 | 1 dnwell.3 / 1 dnwell.2 (KLayout's name for the same rule) | - |
| dnw_neighbour_edge (`dnw_neighbour=6.3`) | 0 | 0 / 0 | match |
| ring_gap (`ring_gap=1.0`, top of the ring over cell 1) | 1 `ring:` | 4 (nwell.5a, nwell.7 x 2, nwell.2a) / 1 nwell.2a | match: blind to it |
| ring_tap_cut (`cut_ring_tap=True`: the VDNW pad's bridge left off) | 1 `vdnw:` | 0 / 0 | match: VDNW carries no device, only the ring check sees it |
| ptap_cut (`open_net="B"`: no via from cell 1's p-tap to its B1 drop) | 2 `body:` (label B1 on no p-well; pwell#1 on no body pin) | 0 / 0 | fails (B1 pin unmatched) |
| bodies_joined (`join_bodies=True`, i.e. (0, 1): met2 bar over both body rings and the strip) | 1 `shared:` | 0 / 0 | fails; Magic: B1 and B0 shorted |
| bodies_joined_12 (`join_bodies=(1, 2)`) | 1 `shared:` | - | Magic: B1 and B2 shorted |
| outputs_shorted (`short_nets=("OUTP","OUTN")`) | 0 (not a ring matter) | 0 / 0 | fails; Magic: OUTN and OUTP shorted |
| strap_b1_to_sub (`strap_body_to_sub=1`) | 1 `vsub:` | 0 / - | fails; Magic: VSUB and B1 shorted |
| open_ns (`open_net="NS"`) | - | - | fails |
| unit_w_drawn_3pct_wide / _1step_narrow (units drawn 0.825 / 0.795 in every cell) | - | - | fails on W (3.08 % / 0.63 %); a common shift: post_layout_err does not see it |
| cell1_unit_w_1step_narrow (`cell_unit_w=(1, 0.795)`: cell 1's units one grid step narrow) | 0 | 0 / 0 | fails on W; post_layout_err 0.61 % (miss, tt 27 C) |

The check takes 0.14 s on the 3-cell tile and 0.3 s at N = 15 (plus ~0.2 s on first call,
klayout.db loading). It does not model the substrate as a conductor: a body tied to VSUB only
through substrate taps and the substrate, with no metal carrying the VSUB label, is not seen
(Magic's "electrically shorted" report and LVS are).
