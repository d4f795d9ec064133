{#- One 16:1 mux alone: taps driven by ideal sources at the window's tap voltages, the code
    swept 0..15 by a DC source whose bits bench B-sources make. Per temperature two sweeps: no
    test current (node voltages: junction bias, leakage offset) and `itest` into B
    (on-resistance from the difference). Ideal parts only here. -#}
* dactrim_mux16 alone: corner {{ b.corner }} ({{ b.section }}), {{ b.runs | map(attribute=0) | join(', ') }} C
.lib "{{ b.lib }}" {{ b.section }}
.include "{{ b.netlist }}"
* as in the cell benches: the default gmin (1e-12 S) across every junction would add
* pA-scale currents of its own to the nodes these sweeps read. reltol: the test current
* drops ~1 mV on a node at up to 66 mV, and the default 1e-3 (66 uV) is 7 % of that
.option gmin=1e-15 reltol=1e-7 vntol=1e-12
VDD VDD 0 {{ b.vdd }}
VSS VSS 0 0
VSUB VSUB 0 0
{% for k in range(b.taps) %}
VT{{ k }} T{{ k }} 0 {{ b.tapv[k] }}
{% endfor %}
VCODE CODE 0 0
* bit j of the code (at VDD or 0); eps keeps floor() off its edge at integer codes
{% for j in range(4) %}
BS{{ j }} S{{ j }} 0 V = {{ b.vdd }} * (floor(v(code) / {{ 2 ** j }} + 1e-3) - 2 * floor(v(code) / {{ 2 ** (j + 1) }} + 1e-3))
{% endfor %}
ITEST 0 B 0
XDUT {% for k in range(b.taps) %}T{{ k }} {% endfor %}B S0 S1 S2 S3 VDD VSS VSUB dactrim_mux16
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save all {{ b.save }}
{% for t, tg in b.runs %}
option temp={{ t }}
{% for run, i in (('i0', 0), ('it', b.itest)) %}
alter ITEST dc = {{ i }}
dc VCODE 0 {{ b.taps - 1 }} 1
{% for name, node in b.nodes %}
let {{ name }} = v({{ node }})
{% endfor %}
wrdata mux_{{ run }}_{{ tg }}.txt{% for name, node in b.nodes %} {{ name }}{% endfor %}

{% for name, dev in b.devs %}
let {{ name }} = {{ dev }}[id]
{% endfor %}
wrdata mux_id_{{ run }}_{{ tg }}.txt{% for name, dev in b.devs %} {{ name }}{% endfor %}

destroy all
{% endfor %}
{% endfor %}
quit
.endc
.end
