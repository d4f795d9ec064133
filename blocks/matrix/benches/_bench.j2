{#- Shared bench body of the matrix benches: supplies, the reference current, the reference
    tap, the trim inputs, the digital inputs and the outputs. Ideal sources live here only;
    the DUT netlist has none. `b`: blocks/matrix/bench.py. -#}
{% macro header(title, b) -%}
* {{ title }}: corner {{ b.corner }} ({{ b.section }}), {{ b.temp }} C
.lib "{{ b.lib }}" {{ b.section }}
.include "{{ b.netlist }}"
{% for inc in b.includes %}
.include "{{ inc }}"
{% endfor %}
.temp {{ b.temp }}
{% if b.setseed %}
* the dies are drawn one after another from `setseed` (an .option seed makes mc_source
* redraw the same die); ngspice reports the seed setseed sets (flow/ngspice.seeds)
{% else %}
.option seed={{ b.seed }}
{% endif %}
.option seedinfo
VDD VDD 0 {{ b.vdd }}
VSS VSS 0 0
VSUB VSUB 0 0
VDNW VDNW 0 {{ b.vdnw }}
* the reference current, drawn from the pin (the PTAT generator's place in the next release)
IREF IREF 0 {{ b.iref }}
VOP OUTP 0 {{ b.vout }}
VON OUTN 0 {{ b.vout }}
* the digital inputs from one code (a bench's decoder: the thermometer on the MSBs, binary
* on the LSBs), so a DC sweep of VCODE walks the 256 codes, each point from the last
VCODE CODE 0 0
{% for k in range(b.cells) %}
BSW{{ k }} SW{{ k }} 0 V = v(code) > {{ 2 ** b.bits * (k + 1) - 0.5 }} ? {{ b.vdd }} : 0
{% endfor %}
{% for j in range(b.bits) %}
BBSW{{ j }} BSW{{ j }} 0 V = {{ b.vdd }} * (floor((v(code) + 0.25) / {{ 2 ** j }}) - 2 * floor((v(code) + 0.25) / {{ 2 ** (j + 1) }}))
{% endfor %}
VCALON CALON 0 0
VCALSW CALSW 0 0
{% if b.path %}
* the real trim path: the ladder from VDD and one 16:1 mux per cell, every code at the
* reference tap ({{ b.ref_code }}); PREF on the ladder's tap {{ b.ref_code }}
XLAD VDD {% for t in range(1, b.taps) %}T{{ t }} {% endfor %}VSS VSUB dactrim_ladder
{% for k in range(b.cells) %}
XMUX{{ k }} VSS {% for t in range(1, b.taps) %}T{{ t }} {% endfor %}B{{ k }} {% for j in range(4) %}{{ 'VDD' if (b.ref_code // 2 ** j) % 2 else 'VSS' }} {% endfor %}VDD VSS VSUB dactrim_mux16
{% endfor %}
XDUT {% for p in b.ports %}{{ 'T%d' % b.ref_code if p == 'PREF' else p }} {% endfor %}{{ b.top }}
{% else %}
* the reference tap and every cell's p-well: ideal sources at the window's taps
VPREF PREF 0 {{ b.vref }}
{% for k in range(b.cells) %}
VB{{ k }} B{{ k }} 0 {{ b.vref }}
{% endfor %}
XDUT {% for p in b.ports %}{{ p }} {% endfor %}{{ b.top }}
{% endif %}
{%- endmacro %}

{% macro code(c) -%}
alter vcode dc = {{ c }}
{%- endmacro %}

{% macro cal(b, on, to_p) -%}
alter vcalon dc = {{ b.vdd if on else 0 }}
alter vcalsw dc = {{ b.vdd if to_p else 0 }}
{%- endmacro %}

{#- each element's current, read at its cascode's drain: cells e<k>, bits e<15+b>, C last -#}
{#- (into vec from index j on, j advanced past them) -#}
{% macro elements(b, vec) -%}
{% for dev in b.elements %}
let {{ vec }}[j] = @m.{{ dev }}.msky130_fd_pr__nfet_01v8[id]
let j = j + 1
{% endfor %}
{%- endmacro %}

{#- the 256-code sweep: OUTP's current per code into vec from index j on -#}
{% macro sweep(b, vec) -%}
{{ cal(b, False, False) }}
dc vcode 0 {{ 2 ** (b.cells_bits + b.bits) - 1 }} 1
let ip = -i(vop)
let q = 0
repeat {{ 2 ** (b.cells_bits + b.bits) }}
  let {{ vec }}[j] = ip[q]
  let j = j + 1
  let q = q + 1
end
destroy all
{%- endmacro %}
