# dactrim_digital: calibration FSM, trim registers, decoder

The DAC's one synthesised block (Verilog, Yosys to sky130_fd_sc_hd, OpenSTA, co-simulated in
ngspice as XSPICE digital). Placement and routing come in a later issue.

    blocks/digital/
      dactrim_digital.v           the RTL (`timescale; parameters SETTLE_CYC, PHASE_CYC, REPEAT)
      bench.py                    a fixed-seed die of the M1 model as the FSM's test case; the
                                  Icarus testbench runner; the cycle count; a reference search
      synth.py, synth.ys.j2       Yosys to sky130_fd_sc_hd; the block's run() for the main job
      gatesim.py                  the RTL testbench on the gate netlist (the kit's cell models)
      timing.py                   the SDC from the spec; OpenSTA at each corner's Liberty
      pintime.py                  the pins' paths in ngspice (cells extracted from the kit's
                                  layouts) against STA
      cosim.py                    the calibration co-simulated in ngspice (XSPICE d_cosim + Icarus)
      report.py                   the main job's report sections
      benches/tb_dactrim_digital.v  decoder (all 256 codes), calibration against the case,
                                  scan read-back; a comparator stand-in (bench only)
      benches/cosim.cir.j2        the co-simulation deck: bridges, cell and reference stand-ins,
                                  the comparator stand-in (bench only)

## What it does

- **Calibration** (`start` to `done`): the walking one-hot `sel` picks cell 0 .. 14; for each,
  successive approximation on its 4-bit trim code (the M1 budget's search), MSB first: the
  trial code goes out on `t<i>` (the cell's mux), `SETTLE_CYC` cycles for the p-well, then
  `REPEAT` comparisons (majority; the spec's `digital.repeat` is 1: the budget's comparator
  needs no repeat), each two phases of `PHASE_CYC` cycles with a gap cycle between (the
  phases are generated here, from the one clock: non-overlapping by construction), the latch
  strobe, and the decision. Phase 1 steers the cell to OUTP and the reference (binary segment
  all on, the calibration unit `cal_on`) to OUTN; phase 2 swaps them; the comparator decides
  on the difference (`cmp_out` = 1: the cell is weaker, keep the bit). Cells not under test
  stay parked (even to OUTN, odd to OUTP) through both phases: the difference cancels them,
  and the outputs stay balanced. 15 x 4 x (2 + 2 x 2 + 4) + 1 = 601 cycles, 0.60 ms at the
  spec's 1 MHz (stretch row `cal_time` <= 1 ms).
- **Trim registers**: 15 x 4 bits on `t0 .. t14` (4-bit ports: the co-simulation's Icarus
  bridge takes ports of 32 bits at most); a serial scan chain (`scan_en`, `scan_in`,
  `scan_out`, MSB of cell 14 first) when idle, for test and the datasheet's trim dump.
- **Normal mode**: `din[7:4]` to 15 thermometer lines on `sw`, `din[3:0]` on `bsw`, registered.

## Against the model

`bench.model_case(spec, seed)` takes one die of the M1 model (`flow/calmodel.py`): every cell's
current at every code, the reference R, the comparator's offset, and its noise per decision
(drawn once, handed to the model's SAR, `calmodel.calibrate(..., noise=)`, and to the
testbench in the FSM's decision order). The testbench's comparator decides
`cell + offset + noise < R` at each latch strobe, in fixed point (1e-6 LSB). Measured: the
RTL stores the model's 15 codes on the spec's die (seed 9) and on seeds 1 .. 3; 60 decisions,
601 cycles; a comparator with its sense swapped gives codes that differ in 10 or more cells;
with `REPEAT` = 3 the codes equal an independent fixed-point reference of the majority search
(`bench.sar_reference`), and with the three comparisons' noise equal, the model's codes.
Tests: `tests/test_digital_rtl.py` (under a second).

## Co-simulation in ngspice (XSPICE digital)

`cosim.py` and `benches/cosim.cir.j2`: the FSM runs as XSPICE digital in batch ngspice
(`d_cosim`, `simulation="ivlng"`, the `.vvp` from iverilog 13 on PATH) beside an analog bench
of stand-ins for the cells, the reference and the comparator (ideal, bench only), on the
spec's die (`bench.model_case` at `digital.cosim.seed` = 9, tt 27 C). `run(spec, out, steps, F)`
fills `dig_cosim_codes` and the stretch row `cal_time`; a failed run leaves both NaN with a
one-line reason.

- **Digital side.** `netlist="rtl"` (default): `dactrim_digital.v` with the spec's
  `SETTLE_CYC`/`PHASE_CYC`/`REPEAT`. `netlist="gate", source=<synth.synthesise(...)["netlist"]>`:
  the Yosys netlist on the kit's `primitives.v` + `sky130_fd_sc_hd.v` (read where they lie,
  `-DFUNCTIONAL -DUNIT_DELAY=#1`, a `timescale` file first). Both run equally fast (below),
  so the gate netlist needs no RTL stand-in. Ports: inputs then outputs in declaration
  order, vectors MSB first. Clock: a bench pulse at `digital.clock` (rising edges at
  (k + 1/2) periods) through an `adc_bridge`; `rst_n` released at 2 periods, `start` high one
  period around the edge at 4.5 periods; `din`, `scan_en`, `scan_in` low. One ngspice process,
  one thread, `tran` with `tmax` = `digital.cosim.tstep` (10 ns), stopped 4 cycles after
  `bench.cycles(spec)` (601): 605 us simulated, ~73,000 time points.
- **Cells.** Each cell's `t<i>` bits go through a `dac_bridge` into a B-source code, which
  picks the die's current at that code from the model's table (`pwl` over the 16 codes,
  exact at each code); 1 LSB = 1 uA, steered by `sw<i>` to OUTP or OUTN, 1 kohm loads.
- **Reference.** R = binary + calibration unit: bits of 1, 2, 4, 8 LSB steered by `bsw`, the
  unit (R - 15 LSB, gated by `cal_on`) steered by `cal_sw`. The model hands over R only, not
  its split into bits; no decision depends on the split.
- **Comparator.** V(OUTP) - V(OUTN) is tracked while `phi1` (`phi2`) is high and held after
  (a B-source charging 1 nF, its current zero with the phase low; 1e15 ohm DC path, a droop
  of 1e-6/s). The difference of the two samples is 2 RL (I_cell - R): the parked cells,
  on one output in both phases, cancel. The decision input is
  vd = (h1 - h2)/2 + RL I_LSB (offset + noise[k]) = RL I_LSB (cell + offset + noise - R), the
  model's own test; `u(-vd)` through an `adc_bridge` into a `d_dff` clocked by `latch` gives
  `cmp_out`. k counts the latch strobes (a ripple counter of `d_tff`s, bumped on the
  strobe's falling edge), so the noise comes in the FSM's decision order, the order of
  `bench.decisions_in_rtl_order` but the model's floats, not its 1e-6 LSB fixed point.
- **Read back.** `done`/`busy` as events (`eprint`); the 15 codes from the bridged code nodes
  half a cycle before the stop; the decision count from the counter; vd at every strobe
  (`strobe.txt`, 15 digits) against the model's margin of the same decision.
- **Planted faults** (bench knobs): `sense=-1` inverts every decision (the case's
  `model_case(..., sense=-1)`); `flip=(k, ...)` inverts decision k only.

Measured (seed 9, tt 27 C, the spec's 1 us clock, no faster bench clock needed):

| | RTL | gate (749 cells) |
|---|---|---|
| codes (cells 0 .. 14) | 10 10 8 8 8 12 12 8 11 11 10 7 10 12 7 | same |
| `dig_cosim_codes` (max 0) | 0 | 0 |
| decisions | 60 | 60 |
| cycles, start to done (both counted) | 601 = `bench.cycles` | 601 |
| `cal_time` (<= 1 ms) | 601 us | 601 us |
| vd against the model's margin, worst | 9e-11 LSB | 9e-11 LSB |
| run time (one ngspice, one core) | ~5 s | ~6 s (+ 2 s Yosys) |

The die's smallest decision margin is 1.6e-3 LSB: the bench is 7 orders inside it.
Faults: sense inverted, all 15 codes differ (the row asks 0);
decision 3 flipped (cell 0's LSB), exactly one code off by one (1: just past the limit);
a 1.67 us clock, 601 cycles = 1.004 ms (just past `cal_time`); an RTL whose `done` never
rises, both rows NaN, "done never rose within 605 cycles".
Tests: `tests/test_digital_cosim.py` (~40 s on 2 cores: six co-simulations of 5 .. 10 s and one synthesis).

## Synthesis, gate-level check, static timing, pin timing (issue 9, items 3, 4, 6)

    synth.py / synth.ys.j2   Yosys to sky130_fd_sc_hd at digital.liberty.tt; run(): the block's rows
    gatesim.py               the RTL testbench on the gate netlist (kit cell models) against the RTL
    timing.py                SDC from the spec; OpenSTA per process corner; the pins' STA paths
    pintime.py               the same pin paths in ngspice (kit cells), clk->q meas, setup bisection

**Synthesis** (Liberty read with -lib first; `-dont_use *lpflow* *_0` in dfflibmap and ABC;
ABC with `-D` = the spec's period and the spec's output load so it buffers the FSM's
high-fanout state bits, which otherwise reach 1.77 ns transitions; hilomap to conb_1; insbuf
after opt_clean -purge; TMPDIR=/tmp). The parameters are the spec's (chparam SETTLE_CYC 2,
PHASE_CYC 2, REPEAT 1). Result: **749 cells, 6401 um2** (Liberty areas, `stat -liberty`;
2907 um2 of it in 116 flops: 113 dfrtp_1, 3 dfstp_1), then nor2 93, nand2 88, o21ai 69,
clkbuf_1 59 (ABC's fanout buffers), a21oi 52.

**Gate level** (`dig_gate_equiv`, max 0): the testbench of `benches/` with the same case
(`bench.model_case(spec, digital.cosim.seed)`) on the netlist, Icarus with the kit's
`primitives.v` and `sky130_fd_sc_hd.v` (-DFUNCTIONAL -DUNIT_DELAY=#1). The netlist gets the
parameters it was built with declared (the testbench overrides them) and an ERROR if asked
for others. 0 of the 6 result lines differ. Planted: sw[0]'s D inverted gives
DECODER_ERRORS 256 and a steering ERROR; cell 3's trim bit-1 flop removed gives X codes
(3 lines differ).

**Static timing** (`dig_setup_slack`, `dig_hold_slack`, min 0 ns): the SDC is generated from
`digital.clock` and `digital.sdc` (`build/.../sta/dactrim_digital.sdc`): 1000 ns clock,
0.1 ns uncertainty, 200 ns input delay on every input but clk (rst_n included: recovery and
removal are checked), 200 ns output delay and 0.01 pF on every output, derates 0.95 early /
1.05 late on cell delays, max transition 1.5 ns, max capacitance 0.2 pF, 0.2 ns (20-80 %)
clock and input transitions (the edge a clkbuf_16 gives on this clock net; the pin-timing
runs use the same). The clock has no tree yet (no skew before P&R). I/O delays are absolute
ns of the spec's period: a shortened clock in the tests moves every path's slack by the same
amount.

| process corner | Liberty | worst setup slack, ns | worst hold slack, ns (path) |
|---|---|---|---|
| tt | tt_025C_1v80 | 798.44 | 0.297 (st[3] -> st[7]) |
| ss | ss_100C_1v60 | 797.04 | 0.676 |
| ff | ff_n40C_1v95 | 798.97 | 0.159 |

The only design-rule violator at every corner: the `rst_n` port, 0.42 pF (116 reset pins)
against max capacitance 0.2 pF: an ideal input here; the reset needs a buffer tree in P&R,
as the clock needs CTS (the hold slack of 0.16 ns at ff is before any clock skew).
Cases past the limits: a clock at 0.99 x (period - worst ss setup slack) gives -2.03 ns setup
slack at ss (1.01 x: +2.03 ns); the uncertainty raised by 1.01 x the ff hold slack gives a
negative hold slack (0.99 x: positive).

**Pin timing vs ngspice** (`dig_timing_ratio`, 0.67 .. 1.5, tt): from STA, clock to `sw[0]`
(dfrtp_1 straight to the pin) and the setup time at a data input, each edge, with a 0.2 ns
(20-80 %) clock and input edge on both sides. The data input is picked as the one whose
setup differs most between its edges (`din[4]`: 0.49 vs 0.85 ns), so a swapped edge shows.
ngspice runs the paths STA reports (cells in the kit's .subckt pin order, side inputs tied
from the Liberty functions to pass the edge, each net loaded with STA's capacitance less the
deck's own pins, spec load on the output), tt, 25 C, 1.80 V as the Liberty: clk->q by `meas`
50 %-50 %, setup by a 14-step bisection (0.24 ps) on the data-to-clock offset at which the
flop still captures (Q read 2 ns after the edge), one ngspice process per edge.

| quantity | STA, ns | ngspice, extracted cells | ratio | ngspice, kit schematic SPICE | ratio |
|---|---|---|---|---|---|
| clk -> sw[0] rise | 0.453 | 0.467 | 0.97 | 0.313 | 1.45 |
| clk -> sw[0] fall | 0.476 | 0.481 | 0.99 | 0.294 | 1.62 |
| din[4] setup, rise | 0.494 | 0.477 | 1.04 | 0.335 | 1.47 |
| din[4] setup, fall | 0.849 | 0.774 | **1.10** | 0.536 | 1.58 |

The row takes the extracted column: the kit's cell SPICE (`spice/sky130_fd_sc_hd.spice`)
carries no S/D areas and no wiring, so its paths run ~1.5x fast against the Liberty (which was
characterised with them); the cells extracted by Magic from the kit's own layouts
(`libs.ref/.../mag`, `ext2spice cthresh 0`, run-folder output only) match STA within 10 %.
What the band catches: a doubled or halved value (any entry); the other edge's setup time
(1.78 / 0.64); the hold time for the setup time (negative). Clock to output can't be failed
by its other edge (5 % apart) or its min path (the derates only, 0.95/1.05); the tests show
the right edge and the max path still lie nearest ngspice.

Re-run: `.venv/bin/python -m pytest tests/test_digital_synth.py tests/test_digital_sta.py`
(26 tests, ~35 s on 2 cores: one synthesis each, STA ~0.3 s per corner, pin timing ~20 s:
Magic extraction and four ngspice processes); from Python,
`blocks.digital.synth.run(spec, out, steps, F, jobs=2)`.
