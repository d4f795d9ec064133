{#- The lines as the cells see them: each Monte Carlo instance's VBU, VBB and VCAS (read by the
    lines bench at the mismatch section) drive one nominal unary cell and one nominal bit-8
    element of the matrix's own netlist; a nominal bias block drives the same pair for the
    reference. Nominal section: only the bias block's draws reach the loads, so the loads'
    current ratio is the lines' ratio with every device of the bias block drawn (pfet copies,
    replicas, their cascodes, the cascode bias). `b`: blocks/refbias/bench.py. -#}
* dactrim_refbias loads bench ({{ b.count }} instance(s)): corner {{ b.corner }} ({{ b.section }}), {{ b.temp }} C
.lib "{{ b.lib }}" {{ b.section }}
.include "{{ b.netlist }}"
.temp {{ b.temp }}
VDD VDD 0 {{ b.vdd }}
VSS VSS 0 0
VSUB VSUB 0 0
VDNW VDNW 0 {{ b.vdnw }}
VPREF PREF 0 {{ b.vref }}
VSWP SWP 0 {{ b.vdd }}
VSWN SWN 0 0
VON OUTN 0 {{ b.vout }}
* the reference: a nominal bias block and its cell and bit-8 element
IREFN IREFN 0 {{ b.iref }}
XN IREFN VBUN VBBN VCASN PREF VDD VSS VDNW VSUB {{ b.bias }}
VOCN OCN 0 {{ b.vout }}
VOBN OBN 0 {{ b.vout }}
XCN OCN OUTN SWP SWN VBUN VCASN PREF VSS VDNW VSUB {{ b.cell }}
XBN OBN OUTN SWP SWN VBBN VCASN PREF VSS VDNW VSUB {{ b.bit }}
{% for i in range(b.count) %}
VBU{{ i }} VBU{{ i }} 0 {{ '%.10g' % b.vbu[i] }}
VBB{{ i }} VBB{{ i }} 0 {{ '%.10g' % b.vbb[i] }}
VCAS{{ i }} VCAS{{ i }} 0 {{ '%.10g' % b.vcas[i] }}
VOC{{ i }} OC{{ i }} 0 {{ b.vout }}
VOB{{ i }} OB{{ i }} 0 {{ b.vout }}
XC{{ i }} OC{{ i }} OUTN SWP SWN VBU{{ i }} VCAS{{ i }} PREF VSS VDNW VSUB {{ b.cell }}
XB{{ i }} OB{{ i }} OUTN SWP SWN VBB{{ i }} VCAS{{ i }} PREF VSS VDNW VSUB {{ b.bit }}
{% endfor %}
.control
set num_threads=1
set numdgt=10
set width=400
let icell = 0 * vector({{ b.count }})
let ibit = 0 * vector({{ b.count }})
let icn = 0 * vector(1)
let ibn = 0 * vector(1)
op
{% for i in range(b.count) %}
let icell[{{ i }}] = -i(voc{{ i }})
let ibit[{{ i }}] = -i(vob{{ i }})
{% endfor %}
let icn[0] = -i(vocn)
let ibn[0] = -i(vobn)
print icell ibit > loads.prn
print icn ibn > loads_nom.prn
quit
.endc
.end
