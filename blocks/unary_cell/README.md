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
      benches/_bench.j2             supplies, reference diode, pw/DNW diodes (bench only)
      benches/dc.cir.j2             trim sweep, body current, steering, one-point op
      benches/mc.cir.j2             Monte Carlo: `count` pair instances, one fixed seed

## Circuit choices

- Body trim window -0.1 V .. +0.1 V. The forward end is set by leakage: the source/drain
  junctions of a 16-unit cell at 85 C pass 1 % of I_LSB (20 nA) near +0.31 V; at +0.1 V
  they pass ~80 pA (measured, all corners). The window still spans about -26 % / +33 % of
  the cell current, which covers 3 sigma even at minimum unit size (W=L=0.42: sigma_cell
  ~5.7 %), and keeps a 16-tap ladder's step near 4 % of a cell (0.6 LSB).
- Cascode at VCAS = 1.2 V holds the unit sources at VDS ~0.34 V (VDSAT ~0.13 V); the
  cascode and switches sit outside the DNW so only the unit sources see the trim.
- The trim target is 16 x I_LSB (what calibration aims the cell at); `cell_trim_reach`
  is the margin to reach it inside the window. The planted fault "one unit source scaled
  by 1.5" scales MSB cell 1's unit devices (the unary unit source) by 1.5: -12 % margin.
- Benches read the body current per device (junction currents of the devices on each body
  net plus the pw/DNW diode), not through a series ammeter: the kit's diode has a 1e11 S
  series branch that makes a 0 V source's current read back as microamp-scale noise.
- Monte Carlo: `count` pair instances (spec) in one deck with one fixed seed; each instance
  draws its own mismatch and all share one reference, so the spread is the cell-to-cell error.

## Figures and tolerances

- `model_trim_err`: worst |numpy - ngspice| of I(Vb)/I(0), per unit of the curve's own
  deviation from 1 (floored at 2 %); limit 0.2. Measured <= 0.06. A factor of 2 in
  sensitivity gives >= 0.5, a flipped body sense ~2 (tests/test_benches.py proves both).
- `model_sigma_ratio`: MC sigma / Pelgrom sigma in 0.7 .. 1.4: 60 cells give a sigma
  estimate within about +-18 % (95 %); a factor of 2 falls outside.
- `post_layout_err`: extracted vs schematic cell current over the window, <= 2 %. DC is
  untouched by parasitic C; a merged multi-finger device (narrow-width effect, +22 %) or a
  lost body would show far above it.
- A body strapped to the substrate disappears into it in extraction; the post-layout bench
  holds any port Magic reports shorted to VSUB at 0 V, so that cell's trim range collapses.

## Layout

Generator: `layout.py` (params -> flat Magic Tcl, one cell `dactrim_unary_pair`;
`layout.build` paints it through `flow/magic.py`); runners: `flow/magic.py` (paint,
drc(full), extract lvs/pex), `flow/netgen.py` (LVS), `flow/kdrc.py`, `flow/ringcheck.py`;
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

Why one DNW per cell: each body is a trim knob, so each p-well must be its own node with its own
closed n-well ring. One DNW per cell makes the cell a self-contained tile: the 15 MSB cells of the
matrix are the same drawing repeated, each p-well has its own pw/DNW junction (leakage and
capacitance per cell, not shared), and a ring or strap fault stays local to one cell. The price is
area: two p-wells split by an n-well strip inside one DNW are about 1.5 um apart; here they are
1.03 + 6.3 + 1.03 = 8.36 um apart (about 7 um more width per pair, ~60 um2 over the DNW height).

Measured (nominal, `layout.info(spec)`; um):

| item | value |
| --- | --- |
| pair bounding box | 41.74 x 18.45 (770 um2) |
| DNW per cell | 16.67 x 8.96; cell pitch 22.97 (DNW gap 6.30) |
| cell incl. n-well ring | 17.47 wide; device band and buses below it, full height 18.45 |
| isolated p-well per cell (DNW minus n-well) | 14.61 x 6.90: area 100.81 um2, perimeter 43.02 um |
| Magic drc(full) / KLayout sky130A_mr (feol, beol, offgrid) | 0 / 0 |
| Netgen LVS vs `write_pair` | match, 0 errors (38 devices -> 8 after parallel merge, 16 nets) |
| run times | build 0.5 s, drc(full) 1.1 s, extract 0.4 s (lvs) / 0.5 s (pex), LVS < 0.1 s |

Notes: the pex netlist (W/L in um, cthresh 0) carries a linear B<i>-VDNW capacitance of about
14.6 fF per cell and VDNW-VSUB about 48 fF; Magic extracts no p-well/DNW diode, so a bench that
adds `sky130_fd_pr__model__parasitic__diode_pw2dn` (area/perimeter above) double-counts that
junction capacitance in transient runs (DC unaffected). A gap in the n-well ring still extracts
as distinct bodies and passes LVS; Magic drc(full) flags it (nwell.5a), KLayout's deck does not
once the gap is >= 1.27 um.
