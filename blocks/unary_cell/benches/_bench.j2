{#- Shared bench body: supplies, bias and the bench-only parts around N pairs.
    Ideal sources live here only; the DUT netlist has none. -#}
{% macro header(title, b) -%}
* {{ title }}: corner {{ b.corner }} ({{ b.section }}), {{ b.temp }} C
.lib "{{ b.lib }}" {{ b.section }}
.include "{{ b.netlist }}"
.temp {{ b.temp }}
.option seed={{ b.seed }}
* the solver's gmin (1e-12 S default) sits across every junction: at the window's
* forward end it would add ~20 % to the pA-scale body current these benches read
.option gmin=1e-15
* bench-only bias: reference diode of one cell's worth of units (mult gives
* independent mismatch per unit), fed the nominal cell current, its p-well on the
* window's reference tap (the ladder's, here a source): the cell is nominal there
{% set j = sd(b.unit.w) %}
VREFB VREFB 0 {{ b.vref }}
XREF VBIAS VBIAS 0 VREFB sky130_fd_pr__nfet_01v8 L={{ b.unit.l }} W={{ b.unit.w }} nf=1 ad={{ j.a }} as={{ j.a }} pd={{ j.p }} ps={{ j.p }} m={{ b.unit.count }} mult={{ b.unit.count }}
IREF 0 VBIAS {{ b.i_cell }}
VCAS VCAS 0 {{ b.vcas }}
VSS VSS 0 0
VSUB VSUB 0 0
VDNW VDNW 0 {{ b.vdnw }}
* cell 0 steers to OUTP, cell 1 to OUTN: each output reads one cell
VSWP0 SWP0 0 {{ b.vhi }}
VSWN0 SWN0 0 {{ b.vlo }}
VSWP1 SWP1 0 {{ b.vlo }}
VSWN1 SWN1 0 {{ b.vhi }}
* both bodies follow the trim sweep through their own 0 V ammeters
VBS BSW 0 0
{%- endmacro %}

{% macro pair(b, k, sfx) -%}
VOP{{ sfx }} OUTP{{ sfx }} 0 {{ b.vout }}
VON{{ sfx }} OUTN{{ sfx }} 0 {{ b.vout }}
VB0{{ sfx }} B0{{ sfx }} BSW 0
VB1{{ sfx }} B1{{ sfx }} BSW 0
* p-well / deep n-well junctions: Magic does not extract them, so the bench adds them
XDW0{{ sfx }} B0{{ sfx }} VDNW sky130_fd_pr__model__parasitic__diode_pw2dn area={{ b.pw_area }} perim={{ b.pw_perim }}
XDW1{{ sfx }} B1{{ sfx }} VDNW sky130_fd_pr__model__parasitic__diode_pw2dn area={{ b.pw_area }} perim={{ b.pw_perim }}
{% if b.tie_sub %}
* extraction merged {{ b.tie_sub | join(', ') }} into the substrate: that port is the substrate, held at 0 V
{% endif %}
XDUT{{ sfx }} {% for p in b.ports %}{{ 'VSUB' if p in b.tie_sub else (p ~ sfx if p in ('OUTP', 'OUTN', 'B0', 'B1') else p) }} {% endfor %}{{ b.top }}
{%- endmacro %}
