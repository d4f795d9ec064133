{#- Shared bench body: supplies, bias and the bench-only parts around N row tiles.
    Ideal sources live here only; the DUT netlist has none. -#}
{% macro header(title, b) -%}
* {{ title }}: corner {{ b.corner }} ({{ b.section }}), {{ b.temp }} C
.lib "{{ b.lib }}" {{ b.section }}
.include "{{ b.netlist }}"
.temp {{ b.temp }}
.option seed={{ b.seed }}
* ngspice reports the seed it draws with (flow/ngspice.seeds: read back, held against the spec)
.option seedinfo
* the solver's gmin (1e-12 S default) sits across every junction: at the window's
* forward end it would add ~20 % to the pA-scale body current these benches read
.option gmin=1e-15
* bench stand-in for the bias block's unary gate line: a replica of {{ b.rep.units }} units
* (mult: each its own mismatch) in its own p-well on the reference tap, fed {{ b.rep.units }} x I_LSB,
* under {{ b.rep.cascodes }} cascodes at VCAS with the gate taken from the cascodes' drain (a
* cascoded diode): the replica's units sit at the cells' VDS, so the mirror has no VDS error
{% set j = sd(b.unit.w) %}
{% set jc = sd(b.cascode.w, sdband) %}
VREFB VREFB 0 {{ b.vref }}
XREF NR VBIAS 0 VREFB sky130_fd_pr__nfet_01v8 L={{ b.unit.l }} W={{ b.unit.w }} nf=1 ad={{ j.a }} as={{ j.a }} pd={{ j.p }} ps={{ j.p }} m={{ b.rep.units }} mult={{ b.rep.units }}
XRC VBIAS VCAS NR 0 sky130_fd_pr__nfet_01v8 L={{ b.cascode.l }} W={{ b.cascode.w }} nf=1 ad={{ jc.a }} as={{ jc.a }} pd={{ jc.p }} ps={{ jc.p }} m={{ b.rep.cascodes }} mult={{ b.rep.cascodes }}
IREF 0 VBIAS {{ b.rep.i }}
VCAS VCAS 0 {{ b.vcas }}
VSS VSS 0 0
VSUB VSUB 0 0
VDNW VDNW 0 {{ b.vdnw }}
* steering: cell k alone to OUTP (its current), the others to OUTN; `steer k` moves it
{% for k in range(b.cells) %}
VSWP{{ k }} SWP{{ k }} 0 {{ b.vhi if k == 0 else b.vlo }}
VSWN{{ k }} SWN{{ k }} 0 {{ b.vlo if k == 0 else b.vhi }}
{% endfor %}
* every body follows the trim sweep (the bodies stay distinct nets in the DUT)
VBS BSW 0 0
{%- endmacro %}

{% macro steer(b, on) -%}
{% for k in range(b.cells) %}
alter VSWP{{ k }} dc = {{ b.vhi if k == on else b.vlo }}
alter VSWN{{ k }} dc = {{ b.vlo if k == on else b.vhi }}
{% endfor %}
{%- endmacro %}

{% macro tile(b, sfx) -%}
VOP{{ sfx }} OUTP{{ sfx }} 0 {{ b.vout }}
VON{{ sfx }} OUTN{{ sfx }} 0 {{ b.vout }}
{% for k in range(b.cells) %}
VB{{ k }}{{ sfx }} B{{ k }}{{ sfx }} BSW 0
* p-well / deep n-well junction: Magic does not extract it, so the bench adds it
XDW{{ k }}{{ sfx }} B{{ k }}{{ sfx }} VDNW sky130_fd_pr__model__parasitic__diode_pw2dn area={{ b.pw_area }} perim={{ b.pw_perim }}
{% endfor %}
{% if b.tie_sub %}
* extraction merged {{ b.tie_sub | join(', ') }} into the substrate: that port is the substrate, held at 0 V
{% endif %}
XDUT{{ sfx }} {% for p in b.ports %}{{ 'VSUB' if p in b.tie_sub else (p ~ sfx if p in b.local else p) }} {% endfor %}{{ b.top }}
{%- endmacro %}
