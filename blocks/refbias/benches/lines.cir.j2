{#- The bias block and the calibration unit, `b.count` instances in one deck (each its own
    mismatch draw at the mismatch section, from the fixed seed), each fed its own reference
    current, the calibration unit steered to an ideal OUTP. Read per instance: the pfet copies'
    currents (diode, unary line, binary line, cascode bias), VBU, VBB, VCAS, the replicas'
    drains, C's current; the supply over all instances. `b`: blocks/refbias/bench.py. -#}
* dactrim_refbias lines bench ({{ b.count }} instance(s)): corner {{ b.corner }} ({{ b.section }}), {{ b.temp }} C
.lib "{{ b.lib }}" {{ b.section }}
.include "{{ b.netlist }}"
.temp {{ b.temp }}
.option seed={{ b.seed }}
.option seedinfo
VDD VDD 0 {{ b.vdd }}
VSS VSS 0 0
VSUB VSUB 0 0
VDNW VDNW 0 {{ b.vdnw }}
VPREF PREF 0 {{ b.vref }}
VCALON CALON 0 {{ b.vdd }}
VCALSW CALSW 0 {{ b.vdd }}
VON OUTN 0 {{ b.vout }}
{% for i in range(b.count) %}
IREF{{ i }} IREF{{ i }} 0 {{ b.iref }}
VOP{{ i }} OUTP{{ i }} 0 {{ b.vout }}
X{{ i }} IREF{{ i }} VBU{{ i }} VBB{{ i }} VCAS{{ i }} PREF VDD VSS VDNW VSUB {{ b.cell }}
XC{{ i }} OUTP{{ i }} OUTN CALON CALSW VBB{{ i }} VCAS{{ i }} PREF VDD VSS VDNW VSUB {{ b.cal }}
{% endfor %}
.control
set num_threads=1
set numdgt=10
set width=400
{% for name in b.columns %}
let {{ name }} = 0 * vector({{ b.count }})
{% endfor %}
let idd = 0 * vector(1)
op
{% for i in range(b.count) %}
{% for dev in ('xp0', 'xpu', 'xpb', 'xpc') %}
let {{ dev[1:] }}[{{ i }}] = abs(@m.x{{ i }}.{{ dev }}.msky130_fd_pr__pfet_01v8[id])
{% endfor %}
let vbu[{{ i }}] = v(vbu{{ i }})
let vbb[{{ i }}] = v(vbb{{ i }})
let vcas[{{ i }}] = v(vcas{{ i }})
let nru[{{ i }}] = v(x{{ i }}.nru)
let nrb[{{ i }}] = v(x{{ i }}.nrb)
let cal[{{ i }}] = -i(vop{{ i }})
{% endfor %}
let idd[0] = -i(vdd)
print {{ b.columns | join(' ') }} > lines.prn
print idd > idd.prn
quit
.endc
.end
