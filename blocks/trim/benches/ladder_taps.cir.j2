{#- Ladder alone: its taps at one corner, every temperature of the corner in one deck.
    Ideal sources live only here; the DUT (dactrim_ladder) has none. -#}
* dactrim_ladder taps: corner {{ b.corner }} ({{ b.section }}), {{ b.runs | map(attribute=0) | join(', ') }} C
.lib "{{ b.lib }}" {{ b.section }}
.include "{{ b.netlist }}"
VDD VDD 0 {{ b.vdd }}
VSS VSS 0 0
VSUB VSUB 0 0
XDUT VDD {% for k in range(1, b.taps) %}T{{ k }} {% endfor %}VSS VSUB dactrim_ladder
{% if b.short %}
* planted fault: taps {{ b.short[0] }} and {{ b.short[1] }} tied
VSHORT {{ b.short_nets[0] }} {{ b.short_nets[1] }} 0
{% endif %}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
{% for t, tg in b.runs %}
option temp={{ t }}
op
{% for k in range(1, b.taps) %}
let t{{ k }} = v(t{{ k }})
{% endfor %}
wrdata taps_{{ tg }}.txt{% for k in range(1, b.taps) %} t{{ k }}{% endfor %}

destroy all
{% endfor %}
quit
.endc
.end
