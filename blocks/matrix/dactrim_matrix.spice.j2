{#- The full 4+4 matrix (issue 16). The rendered text (after the unary cells of
    blocks/unary_cell and the bias of blocks/refbias, which blocks/matrix/netlist.py puts in
    front) is both the simulation netlist and the LVS reference: no ideal element, every body
    on a named net. `m`: blocks/matrix/netlist.py. -#}
{% macro fet(name, kind, d, g, s, body, wl) -%}
{%- set j = sd(wl[0], sdmin) -%}
{{ name }} {{ d }} {{ g }} {{ s }} {{ body }} sky130_fd_pr__{{ 'nfet_01v8' if kind == 'n' else 'pfet_01v8' }} L={{ wl[1] }} W={{ wl[0] }} nf=1 ad={{ j.a }} as={{ j.a }} pd={{ j.p }} ps={{ j.p }}
{%- endmacro %}
{% for bit in m.bits %}
* {{ bit.name }}: binary bit {{ loop.index0 }}, {{ bit.units }} unit(s) of W = L = {{ m.binary[0] }} um at I_LSB each in a p-well
* on PREF (the reference tap), its cascode and steering pair scaled from the cell's by its units.
.subckt {{ bit.name }} OUTP OUTN SWP SWN VBB VCAS PREF VSS VDNW VSUB
{% for u in range(bit.units) %}
{{ fet('XU%d' % u, 'n', 'NS', 'VBB', 'VSS', 'PREF', bit.unit) }}
{% endfor %}
{{ fet('XC', 'n', 'NC', 'VCAS', 'NS', 'VSUB', bit.cascode) }}
{{ fet('XSP', 'n', 'OUTP', 'SWP', 'NC', 'VSUB', bit.switch) }}
{{ fet('XSN', 'n', 'OUTN', 'SWN', 'NC', 'VSUB', bit.switch) }}
.ends {{ bit.name }}

{% endfor %}
* dactrim_steer_drv: one element's steering driver, two inverters from the digital block's
* line (1: the element to OUTP): SWN = !IN, SWP = IN, both full swing.
.subckt dactrim_steer_drv IN SWP SWN VDD VSS VSUB
{{ fet('XN0', 'n', 'SWN', 'IN', 'VSS', 'VSUB', m.driver.n) }}
{{ fet('XP0', 'p', 'SWN', 'IN', 'VDD', 'VDD', m.driver.p) }}
{{ fet('XN1', 'n', 'SWP', 'SWN', 'VSS', 'VSUB', m.driver.n) }}
{{ fet('XP1', 'p', 'SWP', 'SWN', 'VDD', 'VDD', m.driver.p) }}
.ends dactrim_steer_drv

* {{ m.top }}: the 4+4 current-steering matrix. {{ m.cells | length }} unary cells (16 I_LSB each, p-well B<k> each:
* the trim inputs), the binary segment (bits 0..{{ m.bits | length - 1 }}), the calibration unit, the reference and
* cascode bias; SW<k> / BSW<b> from the digital block's decoder (sw, bsw: 1 = to OUTP), CALON /
* CALSW its calibration steering (cal_on, cal_sw). IREF: the reference current drawn from the
* pin; PREF: the reference tap (the replicas', the binary segment's and C's p-wells).
.subckt {{ m.top }} {{ m.ports | join(' ') }}
XBIAS IREF VBU VBB VCAS PREF VDD VSS VDNW VSUB {{ m.bias }}
XCAL OUTP OUTN CALON CALSW VBB VCAS PREF VDD VSS VDNW VSUB {{ m.cal }}
{% for k in range(m.cells | length) %}
XU{{ k }} OUTP OUTN SWP{{ k }} SWN{{ k }} VBU VCAS B{{ k }} VSS VDNW VSUB {{ m.cells[k] }}
XDU{{ k }} SW{{ k }} SWP{{ k }} SWN{{ k }} VDD VSS VSUB dactrim_steer_drv
{% endfor %}
{% for bit in m.bits %}
XB{{ loop.index0 }} OUTP OUTN BSWP{{ loop.index0 }} BSWN{{ loop.index0 }} VBB VCAS PREF VSS VDNW VSUB {{ bit.name }}
XDB{{ loop.index0 }} BSW{{ loop.index0 }} BSWP{{ loop.index0 }} BSWN{{ loop.index0 }} VDD VSS VSUB dactrim_steer_drv
{% endfor %}
.ends {{ m.top }}
