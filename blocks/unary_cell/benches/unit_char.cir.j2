{#- Unit-size characterisation (make char), one deck per corner, every size in it:
    VGS and gm/Id of one nfet_01v8 unit carrying I_LSB at the cell's unit VDS, and
    its body trim curve with that gate held, at each temperature. -#}
* dactrim unit characterisation: corner {{ b.corner }} ({{ b.section }}), {{ b.sizes | length }} sizes, temps {{ b.temps | join(' ') }} C
.lib "{{ b.lib }}" {{ b.section }}
.temp 27
* the solver's gmin (1e-12 S default) would sit across every junction
.option gmin=1e-15
VDR VDR 0 {{ b.vd }}
* trim body, swept below VSS as well: an ideal source under VSS is allowed in this
* characterisation bench only (in the cell the trim comes from the on-chip mux)
VB BT 0 0
{% for s in b.sizes %}
{% set j = sd(s.w) %}
* size {{ loop.index0 }}: W={{ s.w }} L={{ s.l }}. Loop: IREF pushes I_LSB into D{{ loop.index0 }}; EG raises
* the gate until the unit sinks all of it with its drain at VD (gain 1e5: VD off by < 10 uV)
IREF{{ loop.index0 }} 0 D{{ loop.index0 }} {{ b.i_lsb }}
XL{{ loop.index0 }} D{{ loop.index0 }} G{{ loop.index0 }} 0 0 sky130_fd_pr__nfet_01v8 L={{ s.l }} W={{ s.w }} nf=1 ad={{ j.a }} as={{ j.a }} pd={{ j.p }} ps={{ j.p }}
EG{{ loop.index0 }} G{{ loop.index0 }} 0 D{{ loop.index0 }} VDR {{ b.gain }}
* the measured unit: same gate, drain exactly at VD, body on the trim source
VT{{ loop.index0 }} T{{ loop.index0 }} 0 {{ b.vd }}
XT{{ loop.index0 }} T{{ loop.index0 }} G{{ loop.index0 }} 0 BT sky130_fd_pr__nfet_01v8 L={{ s.l }} W={{ s.w }} nf=1 ad={{ j.a }} as={{ j.a }} pd={{ j.p }} ps={{ j.p }}
{% endfor %}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save all{% for s in b.sizes %} @m.xt{{ loop.index0 }}.msky130_fd_pr__nfet_01v8[gm] @m.xt{{ loop.index0 }}.msky130_fd_pr__nfet_01v8[id]{% endfor %}

{% for t in b.temps %}
option temp={{ t }}
* Vb = 0: the working point (VB returns to 0 after each sweep)
op
{% for s in b.sizes %}
let vg{{ loop.index0 }} = v(g{{ loop.index0 }})
let gmid{{ loop.index0 }} = @m.xt{{ loop.index0 }}.msky130_fd_pr__nfet_01v8[gm] / @m.xt{{ loop.index0 }}.msky130_fd_pr__nfet_01v8[id]
let id{{ loop.index0 }} = -i(vt{{ loop.index0 }})
{% endfor %}
wrdata op_{{ t }}.txt{% for s in b.sizes %} vg{{ loop.index0 }} gmid{{ loop.index0 }} id{{ loop.index0 }}{% endfor %}

* body sensitivity d ln I / d Vb at Vb = 0: a 3-point analysis of its own at +-10 mV (not the trim sweep)
dc VB -0.01 0.01 0.01
{% for s in b.sizes %}
let sens{{ loop.index0 }} = (i(vt{{ loop.index0 }})[0] - i(vt{{ loop.index0 }})[2]) / (0.02 * (-i(vt{{ loop.index0 }})[1]))
{% endfor %}
wrdata sens_{{ t }}.txt{% for s in b.sizes %} sens{{ loop.index0 }}{% endfor %}

dc VB {{ b.vb.vmin }} {{ b.vb.vmax }} {{ b.vb.step }}
{% for s in b.sizes %}
let i{{ loop.index0 }} = -i(vt{{ loop.index0 }})
{% endfor %}
wrdata trim_{{ t }}.txt{% for s in b.sizes %} i{{ loop.index0 }}{% endfor %}

{% endfor %}
quit
.endc
.end
