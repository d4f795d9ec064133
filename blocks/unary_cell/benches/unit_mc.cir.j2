{#- Unit-size Monte Carlo (make char): `count` lone units of one size, one deck per
    size and corner, one fixed seed, the corner's mismatch section. -#}
* dactrim unit Monte Carlo: W={{ b.w }} L={{ b.l }}, corner {{ b.corner }} ({{ b.section }}), {{ b.count }} units, {{ b.temp }} C
.lib "{{ b.lib }}" {{ b.section }}
.temp {{ b.temp }}
.option seed={{ b.seed }}
.option gmin=1e-15
{% set j = sd(b.w) %}
VDR VDR 0 {{ b.vd }}
* one reference for all: {{ b.ref_mult }} units (m with mult: each draws its own mismatch, so the
* shared gate moves by 1/sqrt({{ b.ref_mult }}) of a unit's error) sinking {{ b.ref_mult }} I_LSB at VD, held by
* the loop EG; every unit below sees the same gate and its own draw
IREF 0 R {{ b.i_ref }}
XREF R G 0 0 sky130_fd_pr__nfet_01v8 L={{ b.l }} W={{ b.w }} nf=1 ad={{ j.a }} as={{ j.a }} pd={{ j.p }} ps={{ j.p }} m={{ b.ref_mult }} mult={{ b.ref_mult }}
EG G 0 R VDR {{ b.gain }}
{% for k in range(b.count) %}
VD{{ k }} D{{ k }} 0 {{ b.vd }}
XU{{ k }} D{{ k }} G 0 0 sky130_fd_pr__nfet_01v8 L={{ b.l }} W={{ b.w }} nf=1 ad={{ j.a }} as={{ j.a }} pd={{ j.p }} ps={{ j.p }}
{% endfor %}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
{% for k in range(b.count) %}
let c{{ k }} = -i(vd{{ k }})
{% endfor %}
wrdata mc.txt{% for k in range(b.count) %} c{{ k }}{% endfor %}

quit
.endc
.end
