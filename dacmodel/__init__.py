"""The DAC's numpy model: no simulator, no layout tool.

model.py     body effect and Pelgrom mismatch from the kit card
calmodel.py  the calibrated 4+4 DAC: gate lines, window and taps, dies, SAR, INL/DNL
sizing.py    the trim ladder's segment lengths from the window (the kit's res_xhigh_po equations)
area.py      area from the drawn pitches (flow/layout.py) and the kit's rules
budget.py    the M1 job (make model): budget, search, hand checks, area verdict, report

Room: above flow/ (tool runners, layout primitives), below blocks/; imports neither blocks/
nor the main job.
"""
