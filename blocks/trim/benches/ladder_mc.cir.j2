{#- Ladder Monte Carlo: `count` ladder instances in one deck, the mismatch section, one
    fixed seed; each instance draws its own segment and RTOP mismatch. -#}
* dactrim_ladder Monte Carlo: {{ b.count }} instances, {{ b.section }}, seed {{ b.seed }}, {{ b.temp }} C
.lib "{{ b.lib }}" {{ b.section }}
.include "{{ b.netlist }}"
.temp {{ b.temp }}
.option seed={{ b.seed }}
* ngspice reports the seed it draws with (flow/ngspice.seeds: read back, held against the spec)
.option seedinfo
VDD VDD 0 {{ b.vdd }}
VSS VSS 0 0
VSUB VSUB 0 0
{% for i in range(b.count) %}
XL{{ i }} VDD {% for k in range(1, b.taps) %}T{{ k }}_{{ i }} {% endfor %}VSS VSUB dactrim_ladder
{% endfor %}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
{% for k in range(1, b.taps) %}
{% for i in range(b.count) %}
let t{{ k }}_{{ i }} = v(t{{ k }}_{{ i }})
{% endfor %}
wrdata mc_t{{ k }}.txt{% for i in range(b.count) %} t{{ k }}_{{ i }}{% endfor %}

{% endfor %}
quit
.endc
.end
