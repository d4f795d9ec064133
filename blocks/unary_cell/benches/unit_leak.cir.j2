{#- Forward body current of one whole cell of units (make char), one deck per corner,
    one cell per size: the units' drawn S/D geometry, drains at VD, sources at 0. -#}
* dactrim cell body current: corner {{ b.corner }} ({{ b.section }}), {{ b.count }} units per cell, {{ b.temp }} C
.lib "{{ b.lib }}" {{ b.section }}
.temp {{ b.temp }}
* gmin across each junction would add ~20 % to the pA-scale currents read here
.option gmin=1e-15
VDR VDR 0 {{ b.vd }}
VDL DL 0 {{ b.vd }}
* cell body, swept: characterisation bench only (ideal source)
VBL BL 0 0
{% for s in b.sizes %}
{% set k = loop.index0 %}
{% set j = sd(s.w) %}
* size {{ k }}: W={{ s.w }} L={{ s.l }}; the units carry I_LSB each (gate from the loop reference,
* body at 0), so the channel sits where it does in the cell
IREF{{ k }} 0 R{{ k }} {{ b.i_lsb }}
XR{{ k }} R{{ k }} G{{ k }} 0 0 sky130_fd_pr__nfet_01v8 L={{ s.l }} W={{ s.w }} nf=1 ad={{ j.a }} as={{ j.a }} pd={{ j.p }} ps={{ j.p }}
EG{{ k }} G{{ k }} 0 R{{ k }} VDR {{ b.gain }}
{% for src, drn in s.junctions %}
XC{{ k }}_{{ loop.index0 }} DL G{{ k }} 0 BL sky130_fd_pr__nfet_01v8 L={{ s.l }} W={{ s.w }} nf=1 ad={{ drn.a }} as={{ src.a }} pd={{ drn.p }} ps={{ src.p }}
{% endfor %}
{% endfor %}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save all{% for s in b.sizes %}{% set k = loop.index0 %}{% for _ in s.junctions %} @m.xc{{ k }}_{{ loop.index0 }}.msky130_fd_pr__nfet_01v8[ibs] @m.xc{{ k }}_{{ loop.index0 }}.msky130_fd_pr__nfet_01v8[ibd]{% endfor %}{% endfor %}

dc VBL {{ b.vb.vmin }} {{ b.vb.vmax }} {{ b.vb.step }}
* body current read per device (junction currents), not through a series ammeter
{% for s in b.sizes %}
{% set k = loop.index0 %}
let ib{{ k }} = {% for _ in s.junctions %}{{ ' + ' if not loop.first }}@m.xc{{ k }}_{{ loop.index0 }}.msky130_fd_pr__nfet_01v8[ibs] + @m.xc{{ k }}_{{ loop.index0 }}.msky130_fd_pr__nfet_01v8[ibd]{% endfor %}

{% endfor %}
wrdata leak.txt{% for s in b.sizes %} ib{{ loop.index0 }}{% endfor %}

quit
.endc
.end
