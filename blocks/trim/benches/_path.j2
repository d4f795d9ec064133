{#- The trim path around the row tile: the ladder, one mux per cell, the bias replica on
    the reference tap, the code bits. Ideal sources live here only.
    No p-well/DNW diode here: the kit's diode has a 1e11 S series branch, and on a node driven
    through the mux (~10 kohm) the solver's residue across it reads as ~0.2 uA into the p-well
    (measured: the window top sags from 66 to 48 mV). Its reverse current (-1.9 pA at 85 C)
    only lowers the p-well's net current: row 5 reads the forward junctions alone (ib<k>),
    above the net by that much. Its capacitance comes with the extracted row in the
    settling bench. -#}
{% macro header(title, b) -%}
* {{ title }}: corner {{ b.corner }} ({{ b.section }}), {{ b.temp }} C
.lib "{{ b.lib }}" {{ b.section }}
.include "{{ b.row }}"
.include "{{ b.trim }}"
.temp {{ b.temp }}
.option seed={{ b.seed }}
* gmin across every junction would add ~20 % to the pA-scale body currents read here
.option gmin=1e-15
VDD VDD 0 {{ b.vdd }}
VSS VSS 0 0
VSUB VSUB 0 0
VDNW VDNW 0 {{ b.vdnw }}
VCAS VCAS 0 {{ b.vcas }}
VOP OUTP 0 {{ b.vout }}
VON OUTN 0 {{ b.vout }}
* the ladder: tap 0 is VSS. Its taps start from the design's voltages: from a zero guess
* Newton can land on a solution with the taps volts below VSS (res_xhigh_po's voltage
* terms), measured at tt 27 C code 7
.nodeset{% for k in range(1, b.taps) %} v(T{{ k }})={{ '%.6f' % b.tapv[k] }}{% endfor %}

XL VDD {% for k in range(1, b.taps) %}T{{ k }} {% endfor %}VSS VSUB dactrim_ladder
* the unary gate line's replica (bench stand-in for the bias block: {{ b.rep.units }} units under
* {{ b.rep.cascodes }} cascodes, a cascoded diode), its p-well on the ladder's reference tap
{% set j = sd(b.unit.w) %}
{% set jc = sd(b.cascode.w, sdband) %}
XREF NR VBIAS 0 T{{ b.ref_tap }} sky130_fd_pr__nfet_01v8 L={{ b.unit.l }} W={{ b.unit.w }} nf=1 ad={{ j.a }} as={{ j.a }} pd={{ j.p }} ps={{ j.p }} m={{ b.rep.units }} mult={{ b.rep.units }}
XRC VBIAS VCAS NR 0 sky130_fd_pr__nfet_01v8 L={{ b.cascode.l }} W={{ b.cascode.w }} nf=1 ad={{ jc.a }} as={{ jc.a }} pd={{ jc.p }} ps={{ jc.p }} m={{ b.rep.cascodes }} mult={{ b.rep.cascodes }}
IREF 0 VBIAS {{ b.rep.i }}
{{ caller() }}
* the code's bits, one per mux level (bench only): muxes of `moving` cells follow node
* code, the others hold node hold (in calibration one cell changes code at a time)
{% for src in ('code', 'hold') %}
{% for jb in range(4) %}
{% set net = 'S%d' % jb if src == 'code' else 'H%d' % jb %}
B{{ net }} {{ net }} 0 V = {{ b.vdd }} * (floor(v({{ src }}) / {{ 2 ** jb }} + 0.25 / {{ 2 ** jb }}) - 2 * floor(v({{ src }}) / {{ 2 ** (jb + 1) }} + 0.25 / {{ 2 ** (jb + 1) }}))
{% endfor %}
{% endfor %}
VHOLD hold 0 {{ b.hold }}
* one mux per cell; cell k's window-top input through its own ammeter (what that tap supplies)
{% for k in range(b.cells) %}
VA{{ k }} T{{ b.taps - 1 }} T{{ b.taps - 1 }}_{{ k }} 0
{% set sel = 'S' if k in b.moving else 'H' %}
XM{{ k }} VSS {% for t in range(1, b.taps - 1) %}T{{ t }} {% endfor %}T{{ b.taps - 1 }}_{{ k }} B{{ k }} {% for jb in range(4) %}{{ sel }}{{ jb }} {% endfor %}VDD VSS VSUB dactrim_mux16
VSWP{{ k }} SWP{{ k }} 0 {{ b.vhi if k == 0 else b.vlo }}
VSWN{{ k }} SWN{{ k }} 0 {{ b.vlo if k == 0 else b.vhi }}
{% endfor %}
XDUT {{ b.ports | join(' ') }} {{ b.top }}
{% endmacro %}

{% macro steer(b, on) -%}
{% for k in range(b.cells) %}
alter VSWP{{ k }} dc = {{ b.vhi if k == on else b.vlo }}
alter VSWN{{ k }} dc = {{ b.vlo if k == on else b.vhi }}
{% endfor %}
{%- endmacro %}
