{#- One MSB unary cell and the row tile. The rendered text is both the
    simulation netlist and the LVS reference: no ideal elements, every body
    on a named net, S/D area and perimeter as drawn (flow/netlist.py: shared
    regions split between fingers; kit defaults of 0 give wrong junction
    currents). Sizes in um (the kit's models use scale=1u). -#}
{#- c.dev: a planted single-device fault {name: {w, l, m}} (flow/netlist.py device_scale) -#}
{%- macro fet(c, name, d, g, s, b, w, l) -%}
{%- set o = c.dev.get(name, {}) -%}
{%- set w = o.w if o else w -%}
{%- set l = o.l if o else l -%}
{%- set j = junctions(name, w, unit.count, unit.rows) -%}
{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__nfet_01v8 L={{ l }} W={{ w }} nf=1 ad={{ j[1].a }} as={{ j[0].a }} pd={{ j[1].p }} ps={{ j[0].p }}{{ ' m=%d' % o.m if o and o.m != 1 else '' }}
{%- endmacro %}
* dactrim_unary_cell: 16 x I_LSB nfet_01v8 source in its own isolated p-well (body B),
* cascode and steering pair in the substrate p-well (VSUB). VDNW biases the
* deep n-well and its n-well ring; nothing in the schematic connects to it
* (Magic does not extract the pwell/dnwell diode), but it is a pin so LVS
* holds the ring net apart from every other.
{% for c in cells %}
.subckt {{ c.name }} OUTP OUTN SWP SWN VBIAS VCAS B VSS VDNW VSUB
{% for i in range(unit.count) -%}
{{ fet(c, 'XU%d' % i, 'NS', 'VBIAS', 'VSS', 'B', c.unit_w, unit.l) }}
{% endfor -%}
{{ fet(c, 'XC', 'NC', 'VCAS', 'NS', 'VSUB', cascode.w, cascode.l) }}
{{ fet(c, 'XSP', 'OUTP', 'SWP', 'NC', 'VSUB', switch.w, switch.l) }}
{{ fet(c, 'XSN', 'OUTN', 'SWN', 'NC', 'VSUB', switch.w, switch.l) }}
.ends {{ c.name }}
{% endfor %}
{% if top %}
* {{ top }}: the tile, {{ row | length }} cells side by side (their p-wells in one deep
* n-well, split by n-well strips), one body net each, shared bias and outputs.
.subckt {{ top }} {{ ports | join(' ') }}
{% for k in range(row | length) %}
X{{ k }} OUTP OUTN SWP{{ k }} SWN{{ k }} VBIAS VCAS B{{ k }} VSS VDNW VSUB {{ cells[row[k]].name }}
{% endfor %}
.ends {{ top }}
{% endif %}
