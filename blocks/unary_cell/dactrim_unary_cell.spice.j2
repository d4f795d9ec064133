{#- One MSB unary cell and the row tile. The rendered text is both the
    simulation netlist and the LVS reference: no ideal elements, every body
    on a named net, S/D area and perimeter as drawn (flow/netlist.py: shared
    regions split between fingers; kit defaults of 0 give wrong junction
    currents). Sizes in um (the kit's models use scale=1u). -#}
{%- macro fet(name, d, g, s, b, w, l) -%}
{%- set j = junctions(name, w, unit.count, unit.rows) -%}
{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__nfet_01v8 L={{ l }} W={{ w }} nf=1 ad={{ j[1].a }} as={{ j[0].a }} pd={{ j[1].p }} ps={{ j[0].p }}
{%- endmacro %}
* dactrim_unary_cell: 16 x I_LSB nfet_01v8 source in its own isolated p-well (body B),
* cascode and steering pair in the substrate p-well (VSUB). VDNW biases the
* deep n-well and its n-well ring; nothing in the schematic connects to it
* (Magic does not extract the pwell/dnwell diode), but it is a pin so LVS
* holds the ring net apart from every other.
.subckt {{ cell }} OUTP OUTN SWP SWN VBIAS VCAS B VSS VDNW VSUB
{% for i in range(unit.count) -%}
{{ fet('XU%d' % i, 'NS', 'VBIAS', 'VSS', 'B', unit_w, unit.l) }}
{% endfor -%}
{{ fet('XC', 'NC', 'VCAS', 'NS', 'VSUB', cascode.w, cascode.l) }}
{{ fet('XSP', 'OUTP', 'SWP', 'NC', 'VSUB', switch.w, switch.l) }}
{{ fet('XSN', 'OUTN', 'SWN', 'NC', 'VSUB', switch.w, switch.l) }}
.ends {{ cell }}
{% if top %}
* {{ top }}: the tile, {{ n }} cells side by side (their p-wells in one deep
* n-well, split by n-well strips), one body net each, shared bias and outputs.
.subckt {{ top }} {{ ports | join(' ') }}
{% for k in range(n) %}
X{{ k }} OUTP OUTN SWP{{ k }} SWN{{ k }} VBIAS VCAS B{{ k }} VSS VDNW VSUB {{ cell }}
{% endfor %}
.ends {{ top }}
{% endif %}
