{#- The calibration comparator (issue 8). The rendered text is both the simulation netlist
    and the LVS reference: no ideal element, every body on a named net (nfets on VSUB,
    pfets on VDD), S/D area and perimeter as a minimum drawn region. Sizes in um (the kit's
    models use scale=1u). `c`: comparator.devices; `m`: comparator.mirrors; `r`: each
    resistor's fixed-width tag and length (blocks/comparator/netlist.py). -#}
{% macro fet(name, kind, d, g, s, b, wl, m=1) -%}
{%- set j = sd(wl[0], sdmin) -%}
{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ {'n': 'nfet_01v8', 'p': 'pfet_01v8', 'nlvt': 'nfet_01v8_lvt'}[kind] }} L={{ wl[1] }} W={{ wl[0] }} nf=1 ad={{ j.a }} as={{ j.a }} pd={{ j.p }} ps={{ j.p }}{{ ' mult=%d m=%d' % (m, m) if m > 1 else '' }}
{%- endmacro %}
{% macro inv(name, a, y, wn, wp) -%}
{{ fet(name ~ 'N', 'n', y, a, 'VSS', 'VSUB', wn) }}
{{ fet(name ~ 'P', 'p', y, a, 'VDD', 'VDD', wp) }}
{%- endmacro %}
* dactrim_comparator: the calibration sense path after the second reference's DNL-estimation
* comparator. res_xhigh_po loads (enabled by EN) turn the DAC's OUTP/OUTN currents into
* voltages; input capacitors Ci (cap_mim_m3_1) sample OUTP/OUTN against VREF in PHI1 (cell
* under test on OUTP) and, the steering swapped, put the difference of the two phases on the
* preamplifier: load mismatch and the common currents cancel. The preamplifier's own offset
* is stored on Co (output offset storage, PHI1); a Schmitt-trigger latch (cross-coupled
* loads, n > 1) is released by LATCH delayed (its outputs held at VDD until then), a
* level shifter takes it to CMOS levels, and a D-latch holds the decision while LATCH is low.
* CMP = 1: the cell under test carries less current than the reference (the FSM's sense).
.subckt dactrim_comparator OUTP OUTN EN PHI1 LATCH IBIAS CMP VDD VSS VSUB
* ---- enable: loads, input gates and bias on only while EN (calibration)
{{ inv('XIEN', 'EN', 'ENB', c.inv_n, c.inv_p) }}
{% for s in ('P', 'N') %}
{{ fet('XSL' ~ s, 'p', 'L' ~ s, 'ENB', 'VDD', 'VDD', c.load_sw) }}
XRL{{ s }} L{{ s }} OUT{{ s }} VSUB sky130_fd_pr__res_xhigh_po_{{ r.load.tag }} L={{ r.load.l }}
{{ fet('XTI' ~ s ~ 'N', 'nlvt', 'I' ~ s, 'EN', 'OUT' ~ s, 'VSUB', c.in_tg_n) }}
{{ fet('XTI' ~ s ~ 'P', 'p', 'I' ~ s, 'ENB', 'OUT' ~ s, 'VDD', c.in_tg_p) }}
{% endfor %}
* ---- bias: IBIAS into a diode; its gate line gated by EN
{{ fet('XMB0', 'n', 'IBIAS', 'IBIAS', 'VSS', 'VSUB', c.mirror, m.ref) }}
{{ fet('XBEN', 'n', 'NB', 'EN', 'IBIAS', 'VSUB', c.sw) }}
{{ fet('XBOF', 'n', 'NB', 'ENB', 'VSS', 'VSUB', c.sw) }}
{{ fet('XMT1', 'n', 'TP', 'NB', 'VSS', 'VSUB', c.mirror, m.pre1) }}
{{ fet('XMT2', 'n', 'TL', 'NB', 'VSS', 'VSUB', c.mirror, m.latch) }}
{{ fet('XMT3', 'n', 'PB', 'NB', 'VSS', 'VSUB', c.mirror, m.ref) }}
{{ fet('XMT4', 'n', 'TQ', 'NB', 'VSS', 'VSUB', c.mirror, m.pre2) }}
* VREF, the reset level of every stage's inputs: a narrow nfet diode fed from a pfet mirror.
* It sits above the pairs' VGS by their tails' headroom, tracking it over corners, and
* ~0.9 V below VDD. The switches that pass VREF or the DAC outputs (~1 V, their bodies on VSUB)
* are low-Vt nfets: a regular one is ~135 kohm at ss -40 C and, with its mismatch, off on some dies
{{ fet('XMPB', 'p', 'PB', 'PB', 'VDD', 'VDD', c.pmirror) }}
{{ fet('XMPR', 'p', 'VREF', 'PB', 'VDD', 'VDD', c.pmirror) }}
{{ fet('XMNR', 'n', 'VREF', 'VREF', 'VSS', 'VSUB', c.vref_n) }}
* Cv: holds VREF against the six reset switches' charge as PHI1 falls
XCV VREF VSS sky130_fd_pr__cap_mim_m3_1 W={{ c.cv[0] }} L={{ c.cv[1] }}
* ---- input network: Ci from the (gated) DAC outputs to the preamp inputs, reset in PHI1
{% for s in ('P', 'N') %}
XCI{{ s }} I{{ s }} A{{ s }} sky130_fd_pr__cap_mim_m3_1 W={{ c.ci[0] }} L={{ c.ci[1] }}
{{ fet('XS1' ~ s, 'nlvt', 'A' ~ s, 'PHI1', 'VREF', 'VSUB', c.sw) }}
{% endfor %}
* ---- preamplifier, two stages, each an nfet pair on res_xhigh_po loads with output offset
* storage: stage 1 (PP - PM follows AP - AN) into Co1, reset to VREF in PHI1; stage 2 into Co2
{{ fet('XM1', 'n', 'PM', 'AP', 'TP', 'VSUB', c.pre_in) }}
{{ fet('XM2', 'n', 'PP', 'AN', 'TP', 'VSUB', c.pre_in) }}
XRPP VDD PP VSUB sky130_fd_pr__res_xhigh_po_{{ r.stage1.tag }} L={{ r.stage1.l }}
XRPM VDD PM VSUB sky130_fd_pr__res_xhigh_po_{{ r.stage1.tag }} L={{ r.stage1.l }}
* Cb: stage 1's output pole, the band limit on the preamplifier's noise (settles in << a phase)
XCBP PP VSS sky130_fd_pr__cap_mim_m3_1 W={{ c.cb[0] }} L={{ c.cb[1] }}
XCBM PM VSS sky130_fd_pr__cap_mim_m3_1 W={{ c.cb[0] }} L={{ c.cb[1] }}
{% for s in ('P', 'M') %}
XCO1{{ s }} P{{ s }} G{{ s }} sky130_fd_pr__cap_mim_m3_1 W={{ c.co[0] }} L={{ c.co[1] }}
{{ fet('XS2' ~ s, 'nlvt', 'G' ~ s, 'PHI1', 'VREF', 'VSUB', c.sw) }}
{% endfor %}
{{ fet('XM1B', 'n', 'QQM', 'GP', 'TQ', 'VSUB', c.pre2_in) }}
{{ fet('XM2B', 'n', 'QQP', 'GM', 'TQ', 'VSUB', c.pre2_in) }}
XRQP VDD QQP VSUB sky130_fd_pr__res_xhigh_po_{{ r.stage2.tag }} L={{ r.stage2.l }}
XRQM VDD QQM VSUB sky130_fd_pr__res_xhigh_po_{{ r.stage2.tag }} L={{ r.stage2.l }}
{% for s in ('P', 'M') %}
XCO2{{ s }} QQ{{ s }} LI{{ s }} sky130_fd_pr__cap_mim_m3_1 W={{ c.co[0] }} L={{ c.co[1] }}
{{ fet('XS3' ~ s, 'nlvt', 'LI' ~ s, 'PHI1', 'VREF', 'VSUB', c.sw) }}
{% endfor %}
* ---- Schmitt-trigger latch: nfet pair, pfet diode + cross-coupled loads (n > 1: bistable).
* Until LATD (the strobe, delayed) rises, M8P/M8M hold both outputs at VDD (a pfet from VDD is
* well on at every corner; one across the ~1 V outputs is not at ss -40 C, and the latch would
* run on as a Schmitt trigger with its hysteresis); released, the pair's imbalance decides
{{ fet('XM3', 'n', 'QM', 'LIP', 'TL', 'VSUB', c.latch_in) }}
{{ fet('XM4', 'n', 'QP', 'LIM', 'TL', 'VSUB', c.latch_in) }}
{{ fet('XM5', 'p', 'QM', 'QM', 'VDD', 'VDD', c.latch_diode) }}
{{ fet('XM6', 'p', 'QP', 'QP', 'VDD', 'VDD', c.latch_diode) }}
{{ fet('XM7A', 'p', 'QM', 'QP', 'VDD', 'VDD', c.latch_cross) }}
{{ fet('XM7B', 'p', 'QP', 'QM', 'VDD', 'VDD', c.latch_cross) }}
{{ fet('XM8P', 'p', 'QP', 'LATD', 'VDD', 'VDD', c.latch_rst) }}
{{ fet('XM8M', 'p', 'QM', 'LATD', 'VDD', 'VDD', c.latch_rst) }}
* ---- level shifter to CMOS: X high when QP is the low side (cell weaker); held low (M15)
* while the latch is reset, when neither side pulls
{{ fet('XM11', 'p', 'X', 'QP', 'VDD', 'VDD', c.ls_p) }}
{{ fet('XM12', 'p', 'Y', 'QM', 'VDD', 'VDD', c.ls_p) }}
{{ fet('XM13', 'n', 'Y', 'Y', 'VSS', 'VSUB', c.ls_n) }}
{{ fet('XM14', 'n', 'X', 'Y', 'VSS', 'VSUB', c.ls_n, 2) }}
{{ fet('XM15', 'n', 'X', 'LD1', 'VSS', 'VSUB', c.ls_n) }}
* ---- strobe: LATB, LATN for the D-latch; LATD (three slow stages after LATB) releases the
* latch after the D-latch has opened, and resets it after the D-latch has closed
{{ inv('XIL0', 'LATCH', 'LATB', c.inv_n, c.inv_p) }}
{{ inv('XIL1', 'LATB', 'LATN', c.inv_n, c.inv_p) }}
{{ inv('XID0', 'LATB', 'LD0', c.dly_n, c.dly_p) }}
{{ inv('XID1', 'LD0', 'LD1', c.dly_n, c.dly_p) }}
{{ inv('XID2', 'LD1', 'LATD', c.dly_n, c.dly_p) }}
* ---- D-latch: transparent while LATCH is high, holds the decision while it is low
{{ inv('XIX', 'X', 'XB', c.inv_n, c.inv_p) }}
{{ fet('XTDN', 'n', 'DM', 'LATN', 'XB', 'VSUB', c.inv_n) }}
{{ fet('XTDP', 'p', 'DM', 'LATB', 'XB', 'VDD', c.inv_p) }}
{{ inv('XIQ', 'DM', 'Q', c.inv_n, c.inv_p) }}
{{ inv('XIF', 'Q', 'QF', c.inv_n, c.inv_p) }}
{{ fet('XTFN', 'n', 'DM', 'LATB', 'QF', 'VSUB', c.inv_n) }}
{{ fet('XTFP', 'p', 'DM', 'LATN', 'QF', 'VDD', c.inv_p) }}
{{ inv('XIO0', 'Q', 'QB', c.inv_n, c.inv_p) }}
{{ inv('XIO1', 'QB', 'CMP', c.inv_n, c.inv_p) }}
.ends dactrim_comparator
