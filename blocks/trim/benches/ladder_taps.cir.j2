{#- Ladder alone: its taps at one corner and temperature, on the bench copy of the netlist
    for that temperature (its bodies at the kit's TC). Ideal sources live only here; the DUT
    (dactrim_ladder) has none. -#}
* dactrim_ladder taps: corner {{ b.corner }} ({{ b.section }}), {{ b.temp }} C
.lib "{{ b.lib }}" {{ b.section }}
.include "{{ b.netlist }}"
.temp {{ b.temp }}
VDD VDD 0 {{ b.vdd }}
VSS VSS 0 0
VSUB VSUB 0 0
XDUT VDD {% for k in range(1, b.taps) %}T{{ k }} {% endfor %}VSS VSUB dactrim_ladder
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
{% for k in range(1, b.taps) %}
let t{{ k }} = v(t{{ k }})
{% endfor %}
wrdata taps_{{ b.tag }}.txt{% for k in range(1, b.taps) %} t{{ k }}{% endfor %}

quit
.endc
.end
