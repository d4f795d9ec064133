# dactrim_untrimmed_slice: the area anchor of the untrimmed baseline

Not a DAC block. The M1 budget's verdict compares the trimmed matrix with an untrimmed one at
intrinsic accuracy (`dacmodel/area.untrimmed`), and that baseline must be priced with the same
primitives and density as the trimmed row tile. This folder draws a slice of it, so the model
is held to layout the way the trimmed row tile is: two cells of 16 units at the intrinsic size
(W = L from the budget's bisection, 3.085 um at the spec's dies), in the unit rows the model's
floorplan search picks (4 rows of 4 fingers), with their cascodes and switches, in the
substrate (no deep n-well, no body rings), tap bars above and below the arrays and a p-tap ring.

    blocks/untrimmed_slice/
      layout.py      placement and connection only (flow/layout.py: unit_array, device_band,
                     taps, vias, paint_tcl); build (Magic), gds_bbox (klayout.db), anchor
      __main__.py    python -m blocks.untrimmed_slice --out DIR: paint, drc(full), the model
                     against the GDS bounding box, a stamped report (exit 1 past 10 % or on
                     a DRC error)

Floorplan (`layout.py` docstring): per cell the row tile's unit array, its NS / VBIAS / VSS
drops and the cascode + switch band (`flow/layout.device_band`, the row tile's band) centred
under it; the arrays abut, their spine margins (1.35 um) apart; T1 and T2 substrate tap
bars around the bands; the met1 buses VCAS OUTP OUTN VBIAS VSS; per-cell met2 pins SWP<i>,
SWN<i>. No schematic and no LVS: the slice anchors area, not a circuit.

Held by `tests/test_area.py`: Magic drc(full) 0, and `dacmodel/area.untrimmed_slice` against
the GDS within 3 % in width, height and area (measured: the model 1.6 % under in area, the
p-tap implant's 0.125 um margin the model does not count); a model with 32 units a cell, or
one off by 2x, fails that comparison.
