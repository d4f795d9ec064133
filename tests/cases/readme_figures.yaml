# Measured figures the READMEs keep in their prose, held to the main job's results
# (tests/test_readme.py). Everything else measured sits in each README's generated section.
#
#   file     README, from the repository root
#   text     regex matched once in the README (whitespace runs read as one space); each
#            group is a printed figure
#   values   one Python expression per group, over R (results.json), U and T (the
#            unary_cell and trim blocks' details), F {row: {condition: value}}, V {row: worst
#            value}, W {row: worst condition}, P (the groups of `report`), cond('ss 85C') ->
#            'ss 85 C'. A number holds within 1 % or the printed precision, whichever is
#            looser; "<= expr" is a bound the README states ("within 0.1 %"): the value may
#            not pass it; a string must equal the printed text
#   report   regex matched once in the generated report (figures only the report lists)
#   each     the entry once per item, <k> replaced by it
figures:
  # ---- blocks/unary_cell/README.md
  - file: blocks/unary_cell/README.md
    text: 'fix their voltages: 0, (\d+\.\d+), \.\.\. (\d+\.\d+), (\d+\.\d+) mV'
    values: ["1e3 * U['window']['taps'][1]", "1e3 * U['window']['taps'][14]", "1e3 * U['window']['taps'][15]"]
  - file: blocks/unary_cell/README.md
    text: 'p-well sits on tap 7 \((\d+\.\d+) mV\)'
    values: ["1e3 * U['window']['vref']"]
  - file: blocks/unary_cell/README.md
    text: 'designs it out: (\d+\.\d+) \.\. (\d+\.\d+) % remain'
    values: ["min(F['cell_nominal_err'].values())", "max(F['cell_nominal_err'].values())"]
  # the reach at tt 27 C (issue 15: it had drifted to the ff figure)
  - file: blocks/unary_cell/README.md
    text: 'from (-\d+\.\d+) % to \+(\d+\.\d+) % of its nominal \(tt 27 C\), (\d+\.\d+) % at the least on the weaker side \((\w+ -?\d+ C)\)'
    values: ["-100 * max(c['down'] for c in U['trim']['tt 27C']['cells'])",
             "100 * max(c['up'] for c in U['trim']['tt 27C']['cells'])",
             "V['cell_trim_reach']", "cond(W['cell_trim_reach'])"]
  - file: blocks/unary_cell/README.md
    text: 'Cell sigma is (\d+\.\d+) % \(60 cells, tt 27 C\), so range / sigma \(row 3\) is (\d+\.\d+) at the least \((\w+ -?\d+ C)\)'
    values: ["100 * U['mc']['tt 27C']['sigma']", "V['cell_trim_ratio']", "cond(W['cell_trim_ratio'])"]
  - file: blocks/unary_cell/README.md
    text: 'a cell.s body draws (\d+) pA at the most'
    values: ["1e12 * V['cell_leak']"]
  - file: blocks/unary_cell/README.md
    text: 'off-side current is (\S+) \(-40 C\) to (\S+) \((\w+ -?\d+ C)\) of the cell'
    values: ["min(v for k, v in F['cell_steer_off'].items() if '-40C' in k)", "V['cell_steer_off']",
             "cond(W['cell_steer_off'])"]
  - file: blocks/unary_cell/README.md
    text: 'worst error (\d+\.\d+) of the curve.s deviation on the schematic, (\d+\.\d+) on the RC-extracted netlist'
    values: ["max(v for k, v in F['model_trim_err'].items() if not k.endswith('post'))",
             "max(v for k, v in F['model_trim_err'].items() if k.endswith('post'))"]
  - file: blocks/unary_cell/README.md
    text: 'Monte Carlo.s sigma (\d+\.\d+) \.\. (\d+\.\d+) of the model.s'
    values: ["min(F['model_sigma_ratio'].values())", "max(F['model_sigma_ratio'].values())"]
  - file: blocks/unary_cell/README.md
    text: 'body current at the forward end (\d+\.\d+) of the model'
    values: ["V['model_leak_ratio']"]
  - file: blocks/unary_cell/README.md
    text: 'source contacts: ~(\d+\.\d+) % low at -40 C'
    values: ["U['post']['tt -40C post']['common_pct']"]
  - file: blocks/unary_cell/README.md
    text: 'half the smallest trim step \((\d+\.\d+) % of a cell'
    values: ["100 * U['step_min']"]
  - file: blocks/unary_cell/README.md
    text: 'isolated p-well per cell \(DNW minus n-well\) \| (\d+\.\d+) x (\d+\.\d+): area (\d+\.\d+) um2, perimeter (\d+\.\d+) um'
    values: ["max(w['bbox'][2] - w['bbox'][0] for w in R['blocks']['unary_cell']['layout']['ring']['wells'])",
             "max(w['bbox'][3] - w['bbox'][1] for w in R['blocks']['unary_cell']['layout']['ring']['wells'])",
             "max(w['area'] for w in R['blocks']['unary_cell']['layout']['ring']['wells'])",
             "max(w['perimeter'] for w in R['blocks']['unary_cell']['layout']['ring']['wells'])"]
  - file: blocks/unary_cell/README.md
    text: 'offgrid\) \| (\d+) / (\d+) \(N = 3'
    values: ["V['drc_magic']", "V['drc_klayout']"]
  - file: blocks/unary_cell/README.md
    text: '\| ring check \| (\d+) \((\d+) p-wells'
    values: ["R['blocks']['unary_cell']['layout']['ring']['count']", "len(R['blocks']['unary_cell']['layout']['ring']['wells'])"]
  - file: blocks/unary_cell/README.md
    text: 'N = 3: (\d+\.\d+) / (\d+\.\d+) % \(limit 0\.54\)'
    values: ["F['post_layout_err']['tt 27C post']", "F['post_layout_err']['ff -40C post']"]
  - file: blocks/unary_cell/README.md
    text: 'three cells read (\d+\.\d+) / (\d+\.\d+) / (\d+\.\d+) uA against the schematic.s (\d+\.\d+) uA, a common part of (\d+\.\d+) %'
    values: ["1e6 * U['post']['tt 27C post']['cells'][0]['i0']", "1e6 * U['post']['tt 27C post']['cells'][1]['i0']",
             "1e6 * U['post']['tt 27C post']['cells'][2]['i0']", "1e6 * U['trim']['tt 27C']['cells'][0]['i0']",
             "U['post']['tt 27C post']['common_pct']"]
  # ---- blocks/trim/README.md
  - file: blocks/trim/README.md
    text: 'L = (\d+\.\d+) \.\. (\d+\.\d+) um at W = 1\.41, (\d+\.\d+) kohm in all\. RTOP is (\d+) kohm at W = 0\.35 um \(the narrowest fixed width, L = (\d+) um: least area\), so the ladder draws (\d+\.\d+) uA'
    values: ["min(T['sizing']['seg_l'])", "max(T['sizing']['seg_l'])", "T['sizing']['r_lad'] / 1e3",
             "T['sizing']['top_r'] / 1e3", "T['sizing']['top_l']", "1e6 * T['sizing']['i']"]
  - file: blocks/trim/README.md
    text: 'taps of the drawn lengths are within (\d+) uV of the design.s'
    values: ["<= 1e6 * max(abs(a - b) for a, b in zip(T['sizing']['taps'], T['sizing']['taps_design']))"]
  - file: blocks/trim/README.md
    text: '\(`mux_fwd`: (\d+) V at 85 C, every code\)\. On-resistance (\d+\.\d+) \.\. (\d+) kohm'
    values: ["max(f['fwd'] for f in T['parts']['fwd'].values())",
             "min(min(r['sim']) for r in T['parts']['ron'].values()) / 1e3",
             "max(max(r['sim']) for r in T['parts']['ron'].values()) / 1e3"]
  - file: blocks/trim/README.md
    text: 'The reference code gives 16 I_LSB within (\d+\.\d+) %'
    values: ["<= 100 * max(abs(c['i_ref'] / U['trim']['tt 27C']['target'] - 1) for p in T['path'].values() for c in p['cells'])"]
  - file: blocks/trim/README.md
    text: 'within a tenth of the final step \((\d+\.\d+) mV\) (\d+) ns later'
    values: ["1e3 * T['settle']['band']", "1e9 * T['settle']['t_settle']"]
  - file: blocks/trim/README.md
    text: 'TCs\): (\d+) ns, slowest time constant (\d+\.\d+) ns; ngspice / model (\d+\.\d+)'
    values: ["1e9 * T['settle']['model']['t_settle']", "1e9 * T['settle']['model']['tau_slow']", "V['model_settle_ratio']"]
  - file: blocks/trim/README.md
    text: 'model_tap_err.s worst is tap (\d+) at -40 C, (-\d+\.\d+) mV against the (\d+\.\d+) mV spacing'
    values: ["T['parts']['taps']['tt -40C']['worst_tap']", "T['parts']['taps']['tt -40C']['worst_mV']",
             "T['parts']['taps']['tt -40C']['spacing_mV']"]
  - file: blocks/trim/README.md
    text: 'tt, ss and ff agree within (\d+) nV'
    values: ["<= 1e9 * max(abs(a - b) for t in ('-40C', '27C', '85C') for x in ('tt', 'ss', 'ff') for y in ('tt', 'ss', 'ff') for a, b in zip(T['parts']['taps'][x + ' ' + t]['sim'], T['parts']['taps'][y + ' ' + t]['sim']))"]
  - file: blocks/trim/README.md
    each: [1, 4, 7, 8, 12, 14, 15]
    text: '\| <k> \| (\d+\.\d{3}) \| (\d+\.\d{3}) \| (\d+\.\d{3}) \| (\d+\.\d{3}) \| (\d+\.\d{3}) \|'
    values: ["1e3 * T['sizing']['taps_design'][<k>]", "1e3 * T['sizing']['taps'][<k>]",
             "1e3 * T['parts']['taps']['tt -40C']['sim'][<k>]", "1e3 * T['parts']['taps']['tt 27C']['sim'][<k>]",
             "1e3 * T['parts']['taps']['tt 85C']['sim'][<k>]"]
  - file: blocks/trim/README.md
    text: 'the window top moves by (-\d+\.\d+) % at -40 C and \+(\d+\.\d+) % at 85 C'
    values: ["100 * (T['parts']['taps']['tt -40C']['sim'][15] / T['sizing']['taps_design'][15] - 1)",
             "100 * (T['parts']['taps']['tt 85C']['sim'][15] / T['sizing']['taps_design'][15] - 1)"]
  - file: blocks/trim/README.md
    text: 'mean length (\d+\.\d+) um, its heads (\d+\.\d+) % of it'
    values: ["T['sizing']['mean_l']",
             "100 * 2 * 188.2 / (1.41 - 0.056 + 1.41) / (2 * 188.2 / (1.41 - 0.056 + 1.41) + 2000 * (T['sizing']['mean_l'] - 0.0592) / (1.41 - 0.056))"]
  - file: blocks/trim/README.md
    text: 'it adds ~0\.2 % of the variance: (\d+\.\d+) against'
    values: ["1e3 * T['parts']['sigma']['model'][15]"]
  - file: blocks/trim/README.md
    each: [1, 4, 7, 11, 15]
    text: '\| <k> \| (\d+\.\d{3}) \| (\d+\.\d{3}) \| (\d+\.\d{3}) \| (\d+\.\d{2}) \| (\d+\.\d{2}) \|'
    values: ["1e3 * T['parts']['sigma']['sim'][<k>]", "1e3 * T['parts']['sigma']['model'][<k>]",
             "1e3 * T['parts']['sigma']['budget'][<k>]",
             "T['parts']['sigma']['sim'][<k>] / T['parts']['sigma']['model'][<k>]",
             "T['parts']['sigma']['sim'][<k>] / T['parts']['sigma']['budget'][<k>]"]
  - file: blocks/trim/README.md
    text: 'The upper taps. MC / model ratio is (\d+\.\d+) here'
    values: ["T['parts']['sigma']['sim'][15] / T['parts']['sigma']['model'][15]"]
  - file: blocks/trim/README.md
    text: 'generous for the drawn ladder, (\d+\.\d+)x at tap 1 and (\d+\.\d+)x at tap 15 over the model'
    values: ["T['parts']['sigma']['budget'][1] / T['parts']['sigma']['model'][1]",
             "T['parts']['sigma']['budget'][15] / T['parts']['sigma']['model'][15]"]
  - file: blocks/trim/README.md
    text: 'pfets carry at most (\S+) of the test current \((\w+ -?\d+ C)\)'
    values: ["max(r['p_share'] for r in T['parts']['ron'].values())",
             "cond(max(T['parts']['ron'], key=lambda k: T['parts']['ron'][k]['p_share']))"]
  - file: blocks/trim/README.md
    each: ["tt -40 C", "tt 27 C", "tt 85 C", "ss -40 C", "ss 27 C", "ss 85 C", "ff -40 C", "ff 27 C", "ff 85 C"]
    text: '\| <k> \| (\d+\.\d+) / (\d+\.\d+) \| (\d+\.\d+) / (\d+\.\d+) \| (\d+\.\d+) \.\. (\d+\.\d+) \|'
    values: ["T['parts']['ron'][key('<k>')]['sim'][0] / 1e3", "T['parts']['ron'][key('<k>')]['model'][0] / 1e3",
             "T['parts']['ron'][key('<k>')]['sim'][15] / 1e3", "T['parts']['ron'][key('<k>')]['model'][15] / 1e3",
             "min(T['parts']['ron'][key('<k>')]['ratio'])", "max(T['parts']['ron'][key('<k>')]['ratio'])"]
  - file: blocks/trim/README.md
    text: 'The model reads (\d)-(\d) % low everywhere'
    values: ["100 * (1 - 1 / min(min(r['ratio']) for r in T['parts']['ron'].values()))",
             "100 * (1 - 1 / max(max(r['ratio']) for r in T['parts']['ron'].values()))"]
  - file: blocks/trim/README.md
    text: 'Forward bias at 85 C: (\d+) V at every corner\. The worst junctions are the (\d+) that'
    values: ["max(f['fwd'] for f in T['parts']['fwd'].values())", "max(f['ties'] for f in T['parts']['fwd'].values())"]
  # ---- blocks/digital/README.md
  - file: blocks/digital/README.md
    text: '= 601 cycles, (\d+\.\d+) ms at the spec.s 1 MHz'
    values: ["1e3 * V['cal_time']"]
  - file: blocks/digital/README.md
    text: '\| codes \(cells 0 \.\. 14\) \| ((?:\d+ ){14}\d+) \|'
    report: 'Codes: ((?:\d+ ){14}\d+);'
    values: ["P[0]"]
  - file: blocks/digital/README.md
    text: '\| cycles, start to done \(both counted\) \| (\d+) = `bench.cycles`'
    report: 'done after (\d+) cycles'
    values: ["float(P[0])"]
  - file: blocks/digital/README.md
    text: '\| `cal_time` \(<= 1 ms\) \| (\d+) us \|'
    values: ["1e6 * V['cal_time']"]
  - file: blocks/digital/README.md
    text: 'vd against the model.s margin, worst \| (\S+) LSB \|'
    report: 'against the model.s margin, worst (\S+) LSB'
    values: ["float(P[0])"]
  - file: blocks/digital/README.md
    text: 'smallest decision margin is (\S+) LSB'
    report: 'Smallest decision margin (\S+) LSB'
    values: ["float(P[0])"]
  - file: blocks/digital/README.md
    text: 'Result: \*\*(\d+) cells, (\d+) um2\*\* \(Liberty areas, `stat -liberty`; (\d+) um2 of it sequential\), most used dfrtp_1 (\d+), nor2_1 (\d+), nand2_1 (\d+), o21ai_1 (\d+), clkbuf_1 (\d+) \(ABC.s fanout buffers\), a21oi_1 (\d+)'
    report: '(\d+) cells, (\d+) um2 \((\d+) um2 sequential\)\. Most used: dfrtp_1 (\d+), nor2_1 (\d+), nand2_1 (\d+), o21ai_1 (\d+), clkbuf_1 (\d+), a21oi_1 (\d+)'
    values: ["float(P[0])", "float(P[1])", "float(P[2])", "float(P[3])", "float(P[4])", "float(P[5])", "float(P[6])",
             "float(P[7])", "float(P[8])"]
  - file: blocks/digital/README.md
    text: 'for others\. (\d+) of the result lines differ'
    report: '(\d+) differing output lines'
    values: ["float(P[0])"]
  - file: blocks/digital/README.md
    each: [tt, ss, ff]
    text: '\| <k> \| \w+ \| (\d+\.\d+) \| (\d+\.\d+) \|'
    values: ["F['dig_setup_slack']['<k> 27C']", "F['dig_hold_slack']['<k> 27C']"]
  - file: blocks/digital/README.md
    text: 'the hold slack of (\d+\.\d+) ns at ff'
    values: ["F['dig_hold_slack']['ff 27C']"]
  - file: blocks/digital/README.md
    text: 'gives (-\d+\.\d+) ns setup slack at ss \(1\.01 x: \+(\d+\.\d+) ns\)'
    values: ["-0.01 * (1000 - F['dig_setup_slack']['ss 27C'])", "0.01 * (1000 - F['dig_setup_slack']['ss 27C'])"]
  - file: blocks/digital/README.md
    text: '\(`din\[4\]`: (\d+\.\d+) vs (\d+\.\d+) ns\)'
    report: '\| setup_r \| (\S+) \|.*\| setup_f \| (\S+) \|'
    values: ["float(P[0])", "float(P[1])"]
  - file: blocks/digital/README.md
    text: '\| clk -> sw\[0\] rise \| (\S+) \| (\S+) \| (\S+) \|'
    report: '\| ckq_r \| (\S+) \| (\S+) \| (\S+) \|'
    values: ["float(P[0])", "float(P[1])", "float(P[2])"]
  - file: blocks/digital/README.md
    text: '\| clk -> sw\[0\] fall \| (\S+) \| (\S+) \| (\S+) \|'
    report: '\| ckq_f \| (\S+) \| (\S+) \| (\S+) \|'
    values: ["float(P[0])", "float(P[1])", "float(P[2])"]
  - file: blocks/digital/README.md
    text: '\| din\[4\] setup, rise \| (\S+) \| (\S+) \| (\S+) \|'
    report: '\| setup_r \| (\S+) \| (\S+) \| (\S+) \|'
    values: ["float(P[0])", "float(P[1])", "float(P[2])"]
  - file: blocks/digital/README.md
    text: '\| din\[4\] setup, fall \| (\S+) \| (\S+) \| \*\*(\S+)\*\* \|'
    report: '\| setup_f \| (\S+) \| (\S+) \| (\S+) \|'
    values: ["float(P[0])", "float(P[1])", "float(P[2])"]
  - file: blocks/digital/README.md
    text: 'match STA within (\d+) %'
    values: ["<= 100 * abs(V['dig_timing_ratio'] - 1)"]
  # ---- blocks/comparator/README.md
  - file: blocks/comparator/README.md
    text: 'about (\d+\.\d) kohm per\s+side with it at tt 27 C'
    values: ["R['blocks']['comparator']['details']['noise']['tt 27C']['r_side'] / 1e3"]
  - file: blocks/comparator/README.md
    text: 'one stage \(gain (\d+) at tt 27 C\)'
    values: ["R['blocks']['comparator']['details']['noise']['tt 27C']['gains']['g1']"]
  - file: blocks/comparator/README.md
    text: 'two give a gain of (\d+) from the pins to\s+the latch'
    values: ["R['blocks']['comparator']['details']['noise']['tt 27C']['gains']['gl']"]
  # ---- blocks/refbias/README.md: the lines' ratio and its terms (model and the main job's Monte Carlo)
  - file: blocks/refbias/README.md
    text: '\| pfet copies, gm/Id sigma_Vth sqrt\(1/64 \+ 1/8\) \| (\d+\.\d+) % \| (\d+\.\d+) % \(the copies'
    values: ["100 * R['blocks']['refbias']['details']['mc']['tt 27C']['model_terms']['copies']",
             "100 * R['blocks']['refbias']['details']['mc']['tt 27C']['sigma_copies']"]
  - file: blocks/refbias/README.md
    text: '\| unary replica: the line moves by its 64 units. mean Vth draw \| (\d+\.\d+) % \|'
    values: ["100 * R['blocks']['refbias']['details']['mc']['tt 27C']['model_terms']['unary_replica']"]
  - file: blocks/refbias/README.md
    text: '\| binary replica: its 8 units. \| (\d+\.\d+) % \|'
    values: ["100 * R['blocks']['refbias']['details']['mc']['tt 27C']['model_terms']['binary_replica']"]
  - file: blocks/refbias/README.md
    text: '\| the lines. ratio as the cells see it \(root sum of squares\) \| (\d+\.\d+) % \| (\d+\.\d+) % \|'
    values: ["100 * R['blocks']['refbias']['details']['mc']['tt 27C']['model']",
             "100 * R['blocks']['refbias']['details']['mc']['tt 27C']['sigma_ratio']"]
