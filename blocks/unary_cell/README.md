# dactrim_unary_cell / dactrim_unary_pair

One MSB unary cell of the DAC: 16 unit `nfet_01v8` sources (16 x I_LSB = 32 uA) in their
own isolated p-well on deep n-well, whose tap is the cell's body port `B`, a cascode and a
differential steering pair in the substrate p-well. The spine instance is a pair of cells
side by side with one body net each (`B0`, `B1`) and shared bias and outputs.

    blocks/unary_cell/
      dactrim_unary_cell.spice.j2   cell + pair subckts (simulation netlist = LVS reference)
      layout.py                     params -> flat Magic Tcl for dactrim_unary_pair; build()
      bench.py                      renders and runs the benches, computes the figures
      signoff.py                    the main job (make signoff)
      charac.py                     unit-size characterisation (make char) -> char/*.csv
      char/unit.csv                 per size x corner x temp: VGS, gm/Id at I_LSB, VD, and
                                    d ln I/d Vb at 0 (a 3-point DC of its own) (generated)
      char/sigma.csv                per size x corner: MC sigma(I)/I of one unit, 27 C (generated)
      char/trim.csv                 per size x corner x temp: I(Vb)/I(0) (generated)
      char/leak.csv                 per size x corner: body current of a 16-unit cell, 85 C (generated)
      benches/_bench.j2             supplies, reference diode, pw/DNW diodes (bench only)
      benches/dc.cir.j2             trim sweep, body current, steering
      benches/mc.cir.j2             Monte Carlo: `count` pair instances, one fixed seed
      benches/char.cir.j2           one-device characterisation for the model (gm/Id, unit VDS)
      benches/unit_char.cir.j2      make char: unit at I_LSB and VD (loop-set gate), trim sweep
      benches/unit_mc.cir.j2        make char: `count` units on one reference, one fixed seed
      benches/unit_leak.cir.j2      make char: one cell of units (drawn S/D), body sweep

## Characterisation

`make char` (`charac.py`, about 1.5 minutes on 4 workers) characterises one `nfet_01v8` unit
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

## Circuit choices

- Body trim window from VSS: 0 V .. +0.2 V, the bench's bias replica (the reference diode)
  on +0.1 V (`design.window.vref`), so the cell is nominal mid-window and trims both ways
  without any node below VSS (M1, issue 6: `flow/budget.py`'s report says why; the DAC's
  own window, `dac.window`, is 0 .. 66 mV, and the resized cell takes it in the M1 proof
  issue). The forward end is bounded by leakage: the drawn source/drain junctions of a
  16-unit cell at 85 C pass 1 % of I_LSB (20 nA) between +0.33 V (16.4 nA) and +0.34 V
  (21.0 nA); at +0.2 V they pass 0.62 nA (measured, all corners). The schematic carries the
  drawn S/D geometry (neighbour fingers share a region; `flow/netlist.py`), and the benches
  set gmin to 1e-15 S: the default 1e-12 S across each junction would add ~20 % to these
  pA-scale currents. The window spans -27 % / +36 % of the cell current at the replica's
  tap (tt 27 C); with 16 taps spread evenly over it, adjacent taps are 2.9 % (ss 85 C,
  reverse end) of a cell apart at the least (measured; the main job prints the smallest step).
- Cascode at VCAS = 1.2 V holds the unit sources at VDS ~0.34 V (VDSAT ~0.13 V); the
  cascode and switches sit outside the DNW so only the unit sources see the trim.
- The trim target is 16 x I_LSB (what calibration aims the cell at); `cell_trim_reach`
  is the margin to reach it inside the window. The planted fault "one unit source scaled
  by 1.5" scales MSB cell 1's unit devices (the unary unit source) by 1.5: it needs more
  than the 27 % the window takes back (tests/cases/faults_schematic.yaml).
- Steering: the off switch's gate sits at `vsw_lo` (0 V). Off-side current is 4e-11
  (-40 C) to 4.6e-8 (ss 85 C) of the cell; a driver low level of 1.3 V gives 7.8e-5 and 1.4 V gives
  7.4e-4 (ff 85 C), past the row's 3.9e-4 (tests/cases/faults_schematic.yaml).
- Benches read the body current per device (junction currents of the devices on each body
  net plus the pw/DNW diode), not through a series ammeter: the kit's diode has a 1e11 S
  series branch that makes a 0 V source's current read back as microamp-scale noise.
- Monte Carlo: `count` pair instances (spec) in one deck with one fixed seed; each instance
  draws its own mismatch and all share one reference, so the spread is the cell-to-cell error.

## Figures and tolerances

Every limit's reason sits beside its row in `spec/dactrim.yaml`; `tests/test_limits.py`
re-derives each one. In short:

- `cell_steer_off` <= 3.9e-4: 255 steered-off LSB units add at most 0.1 LSB.
- `model_trim_err` <= 0.2: worst |numpy - ngspice| of I(Vb)/I(vref), per unit of the curve's
  own deviation from 1 (floored at 2 %). M1 plans the window with the model; a range 20 %
  short is covered by planning range/sigma >= 3.75. The model's gm/Id and the units' drain
  voltage come from a one-device deck (`benches/char.cir.j2`: a lone unit at I_cell/16,
  a lone cascode at I_cell, swept over temperature), not from the DC deck it is compared
  with (its unit's body sits on vref too). Measured <= 0.065. A factor of 2 in sensitivity gives >= 0.5, a flipped body sense
  ~2 (tests/test_benches.py).
- `model_leak_ratio` 0.85 .. 1.18: the model's leakage-limit voltage within half a tap
  spacing of the simulator's. Measured 0.963 at the +0.2 V forward end, 85 C (the model
  leaves out the p-well/DNW diode's reverse current).
- `model_sigma_ratio` 0.73 .. 1.29: the 99.7 % chi-square interval of a 60-cell sigma.
- `post_layout_err` <= 1.4 %: half the smallest trim step (2.94 % of a cell): the drawn cell's
  parasitics (source contacts, the VSS return) move the code a cell needs by at most one.
  Measured 1.24 % (ff -40 C) on the RC netlist; a unit drawn one grid step narrow (0.5 %)
  fails (tests/cases/layout_faults.yaml). Device sizes themselves are LVS's job, at 0.1 %.
- `post_leak_ratio` 0.85 .. 1.18: the schematic carries the drawn junctions, so the
  extracted body current is held to the model's half-tap band. Measured 0.98.
- A body strapped to the substrate disappears into it in extraction; the post-layout bench
  holds any port Magic reports shorted to VSUB at 0 V, so that cell's trim range collapses.
- A broken design fails rows, not the job: a bench that fails or writes no vector, a dead
  output, a zero Monte Carlo spread or a failed layout step leaves its rows NaN with a
  one-line reason in the report (tests/cases/broken_design.yaml).

## Layout

Generator: `layout.py` (params -> flat Magic Tcl, one cell `dactrim_unary_pair`;
`layout.build` paints it through `flow/magic.py`); runners: `flow/magic.py` (paint,
drc(full), extract lvs/pex/rc), `flow/netgen.py` (LVS), `flow/kdrc.py`, `flow/ringcheck.py`;
sign-off tests: `tests/test_layout_signoff.py` with cases in `tests/cases/layout_faults.yaml`.

Floorplan (per cell, the two cells are identical translations, side by side):

- Top: one deep n-well per cell. Inside it an isolated p-well holds the 16 unit sources as
  2 rows x 8 fingers (W x L from `spec/dactrim.yaml`, S/D shared, source at both row ends),
  rows mirrored about a middle met1 NS bus; poly comb + li bar per row (VBIAS, li spine on
  the left), met1 VSS buses top/bottom joined on the right; a p-tap ring (body, met2 pin `B<i>`)
  around the array. An n-well ring over the DNW edge (0.4 um outside, 1.03 um inside) carries an
  n-tap + li + met1 ring (`VDNW`; the two rings are bridged in met1 across the gap).
- Below: substrate band with the cascode (horizontal gate, W along x) and, beside it, the switch
  column (OUTN | SWN | NC | SWP | OUTP); both NC regions share one met1 strip. Substrate p-taps
  (VSUB): a ring around the pair, bars above and below the device band, a strap in the DNW gap.
- Bottom: met1 buses VCAS, OUTP, OUTN, VBIAS, VSS shared by both cells; per-cell met2 pins
  B<i>, SWP<i>, SWN<i>. Everything that crosses a ring runs on met2.
- The source return (VSS) carries a whole cell's current, and at gm/Id ~13/V every mV of drop
  on it is ~1.3 % of the cell: it gets a 0.8 um met1 spine, a 2.5 um via1 bar into a 1.2 um
  met2 drop, a via1 bar at the bus and a 1.2 um tall bus (0.88 um more pair height). Measured
  with resistive extraction (tt 27 C, worst over the window): with 0.32 um buses, single vias
  and a 0.2 um drop the cells lost 2.0 % / 2.5 %; now 0.85 % / 0.98 %. What remains is mostly
  the source contacts themselves (one licon column per 1 um finger, ~67-85 ohm per region):
  a reference drawn from the same unit sees the same.

Why one DNW per cell: each body is a trim knob, so each p-well must be its own node with its own
closed n-well ring. One DNW per cell makes the cell a self-contained tile: the 15 MSB cells of the
matrix are the same drawing repeated, each p-well has its own pw/DNW junction (leakage and
capacitance per cell, not shared), and a ring or strap fault stays local to one cell. The price is
area: two p-wells split by an n-well strip inside one DNW are about 1.5 um apart; here they are
1.03 + 6.3 + 1.03 = 8.36 um apart (about 7 um more width per pair, ~60 um2 over the DNW height).

Measured (nominal, `layout.info(spec)`; um):

| item | value |
| --- | --- |
| pair bounding box | 41.74 x 19.33 (807 um2) |
| DNW per cell | 16.67 x 8.96; cell pitch 22.97 (DNW gap 6.30) |
| cell incl. n-well ring | 17.47 wide; device band and buses below it, full height 19.33 |
| isolated p-well per cell (DNW minus n-well) | 14.61 x 6.90: area 100.81 um2, perimeter 43.02 um |
| Magic drc(full) / KLayout sky130A_mr (feol, beol, offgrid) | 0 / 0 |
| Netgen LVS vs `write_pair` | match, 0 errors (38 devices -> 8 after parallel merge, 16 nets) |
| run times | build 0.5 s, drc(full) 1.2 s, extract 0.4 s (lvs) / 0.5 s (pex) / 0.5 s (rc), LVS < 0.1 s |

LVS at the spec's tolerance (`flow/netgen.py`, `flow/netgen_tight.tcl`; tests
`tests/test_lvs_tolerance.py`, cases `tests/cases/lvs_tolerance.yaml`): Netgen reads the kit's
setup where it lies, then the project's Tcl, which holds W and L of nfet_01v8, pfet_01v8,
res_xhigh_po and cap_mim_m3_1 to `signoff.lvs_tolerance` (0.1 %). The kit alone (1 %, parallel
W added) passes one unit of 16 drawn 0.2 % wide or long. With the project's Tcl, parallel devices
merge only when W and L agree within the tolerance and are counted in M, compared exactly;
Netgen's test is |a - b| <= 0.1 % of their mean. Measured against the nominal extraction: one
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
unit's body by following the resistors to its port (`flow/ngspice.leaf_devices_rc`). The
post-layout DC bench runs the RC netlist at tt/ss/ff x -40/27/85 C: cell current within
1.21 % of the schematic (limit 1.4 %, half a trim step; worst ff -40 C), body current at the
forward end 0.98x the schematic's (85 C). Its C is not used: extresist moves coupling C to the
substrate while ext2spice keeps the coupling caps too (the pex netlist is the C view).

Notes: the pex netlist (W/L in um, cthresh 0) carries a linear B<i>-VDNW capacitance of about
14.6 fF per cell and VDNW-VSUB about 48 fF; Magic extracts no p-well/DNW diode, so a bench that
adds `sky130_fd_pr__model__parasitic__diode_pw2dn` (area/perimeter above) double-counts that
junction capacitance in transient runs (DC unaffected). A gap in the n-well ring still extracts
as distinct bodies and passes LVS; Magic drc(full) flags it (nwell.5a), KLayout's deck does not
once the gap is >= 1.27 um.

Ring check (`flow/ringcheck.py`, klayout.db): geometry (each p-well closed in by an n-well ring
over the DNW edge, a p-tap in each p-well, an n-tap in each ring) plus connectivity from a flat
LayoutToNetlist (p-well - p-tap, DNW - n-well - n-tap, tap - licon - li - mcon - met1 ... met5).
Each ring's n-tap must reach the `VDNW` label; each p-well's p-tap must reach its own body
label and no other pin; no body may reach `VSUB`. A body label counts only through the
conductor under it (no point-in-well test). Planted layout faults (`layout.params` knobs, all
off by default; with them off the paint script is byte-identical to the one before they
existed), measured:

| case (knob) | ring check | Magic drc(full) / KLayout | Netgen LVS |
| --- | --- | --- | --- |
| nominal | 0 | 0 / 0 | match |
| ring_tap_cut (`cut_ring_tap=1`: no met1 bridge, cell 1's ring off VDNW) | 1 `vdnw:` | 0 / 0 | match: VDNW carries no device, only the ring check sees it |
| ptap_cut (`open_net="B"`: no via from cell 1's p-tap to its B1 drop) | 2 `body:` (label B1 on no p-well; pwell#1 on no body pin) | 0 / 0 | fails (B1 pin unmatched) |
| bodies_joined (`join_bodies=True`: met2 bar over both body tap rings) | 1 `shared:` | 0 / 0 | fails; Magic: B0 and B1 shorted |
| outputs_shorted (`short_nets=("OUTP","OUTN")`: met1 across the bus gap) | 0 (not a ring matter) | 0 / 0 | fails; Magic: OUTN and OUTP shorted |
| strap_b1_to_sub (`strap_body_to_sub=1`) | 1 `vsub:` | 0 / 0 | fails; Magic: VSUB and B1 shorted |
| ring_gap (`ring_gap=1.0`) | 1 `ring:` | flags nwell.5a / not run | not run |

The check takes 0.02 s on the pair (0.17 s on first call, klayout.db loading). It does not model the substrate as a
conductor: a body tied to VSUB only through substrate taps and the substrate, with no metal
carrying the VSUB label, is not seen (Magic's "electrically shorted" report and LVS are).
