{#- The trim path: the body-window ladder and the per-cell 16:1 transmission-gate mux.
    The rendered text is both the simulation netlist and the LVS reference: no ideal
    element, every body on a named net. Sizes in um (the kit's models use scale=1u);
    S/D geometry of the mux devices as a minimum drawn region (flow/netlist.sd_geometry). -#}
{% macro fet(name, kind, d, g, s, b, w, l) -%}
{%- set j = sd(w, sdmin) -%}
{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ kind }}fet_01v8 L={{ l }} W={{ w }} nf=1 ad={{ j.a }} as={{ j.a }} pd={{ j.p }} ps={{ j.p }}
{%- endmacro %}
* dactrim_ladder: res_xhigh_po ladder over the body window. Tap 0 is VSS; tap {{ taps - 1 }}
* (the window top, {{ '%.1f' % (vtop * 1e3) }} mV) is divided from VDD by RTOP, so every tap is a resistor
* ratio. Segment k (tap k to k+1) is sized for the window's even-current taps; all
* segments are one width ({{ seg_w }} um, the budget's matching), RTOP the narrowest (least area).
* The segments are long enough that their contact heads (a TC of their own) move the
* ratio over temperature by under half model_tap_err's limit (dacmodel/sizing.py).
.subckt dactrim_ladder VDD {% for k in range(1, taps) %}T{{ k }} {% endfor %}VSS VSUB
{% for k in range(taps - 1) %}
XR{{ k }} {{ 'VSS' if k == 0 else 'T%d' % k }} T{{ k + 1 }} VSUB sky130_fd_pr__res_xhigh_po_{{ seg_tag }} L={{ seg_l[k] }}
{% endfor %}
XRTOP VDD T{{ taps - 1 }} VSUB sky130_fd_pr__res_xhigh_po_{{ top_tag }} L={{ top_l }}
.ends dactrim_ladder

* dactrim_mux16: one cell's 16:1 selector, a 4-level tree of 2:1 transmission gates
* switched by the code bits themselves (no decoder; the area model's choice): level j
* passes its odd input when S<j> is high. Inverters make the complements. nfets on VSUB,
* pfets on VDD (named bodies). The window sits at VSS .. +{{ '%.0f' % (vtop * 1e3) }} mV: every nfet S/D is at or
* above its body (VSUB, 0 V) and every pfet S/D below its n-well (VDD): no junction is
* forward biased; the nfets carry the tap, the pfets are off at these levels.
.subckt dactrim_mux16 {% for k in range(taps) %}T{{ k }} {% endfor %}B S0 S1 S2 S3 VDD VSS VSUB
{% for j in range(4) %}
{{ fet('XIN%d' % j, 'n', 'SB%d' % j, 'S%d' % j, 'VSS', 'VSUB', inv.n[0], inv.n[1]) }}
{{ fet('XIP%d' % j, 'p', 'SB%d' % j, 'S%d' % j, 'VDD', 'VDD', inv.p[0], inv.p[1]) }}
{% endfor %}
{% for j in range(4) %}
{% set n_out = 16 // (2 ** (j + 1)) %}
{% for i in range(n_out) %}
{% set out = 'B' if j == 3 else 'L%d_%d' % (j, i) %}
{% set a = 'T%d' % (2 * i) if j == 0 else 'L%d_%d' % (j - 1, 2 * i) %}
{% set b = 'T%d' % (2 * i + 1) if j == 0 else 'L%d_%d' % (j - 1, 2 * i + 1) %}
{{ fet('XN%d_%d_0' % (j, i), 'n', out, 'SB%d' % j, a, 'VSUB', tg.n[0], tg.n[1]) }}
{{ fet('XP%d_%d_0' % (j, i), 'p', out, 'S%d' % j, a, 'VDD', tg.p[0], tg.p[1]) }}
{{ fet('XN%d_%d_1' % (j, i), 'n', out, 'S%d' % j, b, 'VSUB', tg.n[0], tg.n[1]) }}
{{ fet('XP%d_%d_1' % (j, i), 'p', out, 'SB%d' % j, b, 'VDD', tg.p[0], tg.p[1]) }}
{% endfor %}
{% endfor %}
.ends dactrim_mux16
