{#- The reference/calibration unit and cascode bias (issue 16). The rendered text is both the
    simulation netlist and the LVS reference: no ideal element, every body on a named net
    (nfets of the replicas and the calibration unit in p-wells on PREF, the reference tap;
    other nfets on VSUB; pfets on VDD). Sizes in um (the kit's models use scale=1u); S/D area
    and perimeter as a minimum drawn region. m > 1 is written with mult = m: each of the m
    devices draws its own mismatch, as m drawn devices do. `b`: blocks/refbias/netlist.py. -#}
{% macro fet(name, kind, d, g, s, body, wl, m=1) -%}
{%- set j = sd(wl[0], sdmin) -%}
{{ name }} {{ d }} {{ g }} {{ s }} {{ body }} sky130_fd_pr__{{ 'nfet_01v8' if kind == 'n' else 'pfet_01v8' }} L={{ wl[1] }} W={{ wl[0] }} nf=1 ad={{ j.a }} as={{ j.a }} pd={{ j.p }} ps={{ j.p }}{{ ' mult=%d m=%d' % (m, m) if m > 1 else '' }}
{%- endmacro %}
{% macro inv(name, a, y, wn, wp) -%}
{{ fet(name ~ 'N', 'n', y, a, 'VSS', 'VSUB', wn) }}
{{ fet(name ~ 'P', 'p', y, a, 'VDD', 'VDD', wp) }}
{%- endmacro %}
{% macro nand(name, a, c, y, wn, wp) -%}
{{ fet(name ~ 'NA', 'n', y, a, name ~ '_S', 'VSUB', wn) }}
{{ fet(name ~ 'NB', 'n', name ~ '_S', c, 'VSS', 'VSUB', wn) }}
{{ fet(name ~ 'PA', 'p', y, a, 'VDD', 'VDD', wp) }}
{{ fet(name ~ 'PB', 'p', y, c, 'VDD', 'VDD', wp) }}
{%- endmacro %}
* dactrim_refbias: the DAC's gate lines and cascode bias, set by the reference current drawn
* from IREF (the bench's ideal sink; the PTAT generator in the next release).
* - pfet mirror, one diode (XP0, {{ b.units.ref }} units) and a copy per branch at the same unit: the unary
*   line ({{ b.units.unary }} units), the binary line ({{ b.units.binary }}) and the cascode bias ({{ b.units.vcas }}).
*   Only the two lines' ratio matters to the calibration (a common error scales full scale).
* - unary line VBU: a cascoded diode replica of {{ b.rep.unary }} unary units ({{ b.rep.unary_cas }} cell cascodes), each at
*   I_LSB and at the cells' VDS; binary line VBB: {{ b.rep.binary }} binary units under one bit-{{ b.rep.binary }} cascode.
*   Both replicas in p-wells on PREF, the reference tap, as the binary segment and the
*   calibration unit are: a cell's trim moves only its own p-well.
* - cascode bias VCAS: a diode (XCA) on a device held in triode by the same gate (XCB, long):
*   VCAS = VGS(diode) + VDS(triode), the units' VDS a triode drop above VDSAT that follows
*   mobility and threshold over corners and temperature (the headroom row holds it).
* VDNW: the deep n-well under the replicas' p-wells (a pin so LVS keeps the ring net apart).
.subckt dactrim_refbias IREF VBU VBB VCAS PREF VDD VSS VDNW VSUB
{{ fet('XP0', 'p', 'IREF', 'IREF', 'VDD', 'VDD', b.pmirror, b.units.ref) }}
{{ fet('XPU', 'p', 'VBU', 'IREF', 'VDD', 'VDD', b.pmirror, b.units.unary) }}
{{ fet('XPB', 'p', 'VBB', 'IREF', 'VDD', 'VDD', b.pmirror, b.units.binary) }}
{{ fet('XPC', 'p', 'VCAS', 'IREF', 'VDD', 'VDD', b.pmirror, b.units.vcas) }}
{{ fet('XRU', 'n', 'NRU', 'VBU', 'VSS', 'PREF', b.unary, b.rep.unary) }}
{{ fet('XRUC', 'n', 'VBU', 'VCAS', 'NRU', 'VSUB', b.cascode, b.rep.unary_cas) }}
{{ fet('XRB', 'n', 'NRB', 'VBB', 'VSS', 'PREF', b.binary, b.rep.binary) }}
{{ fet('XRBC', 'n', 'VBB', 'VCAS', 'NRB', 'VSUB', b.rep.binary_cas) }}
{{ fet('XCA', 'n', 'VCAS', 'VCAS', 'NX', 'VSUB', b.dev.vcas_diode) }}
{{ fet('XCB', 'n', 'NX', 'VCAS', 'VSS', 'VSUB', b.dev.vcas_triode) }}
.ends dactrim_refbias

* dactrim_calunit: the calibration unit C, one device of the calibration geometry drawn
* {{ '%.4f' % b.cal_wscale }} x wide (W {{ b.cal[0] }} um: it carries cal_lsb = {{ '%.4f' % b.cal_lsb }} I_LSB at tt 27 C on the
* binary line), in its own p-well on PREF, its cascode and steering pair. CALON & CALSW steer
* it to OUTP, CALON & !CALSW to OUTN; CALON low turns both switches off (normal mode).
.subckt dactrim_calunit OUTP OUTN CALON CALSW VBB VCAS PREF VDD VSS VDNW VSUB
{{ fet('XU', 'n', 'NS', 'VBB', 'VSS', 'PREF', b.cal) }}
{{ fet('XC', 'n', 'NC', 'VCAS', 'NS', 'VSUB', b.dev.cal_cascode) }}
{{ fet('XSP', 'n', 'OUTP', 'CP', 'NC', 'VSUB', b.dev.cal_switch) }}
{{ fet('XSN', 'n', 'OUTN', 'CN', 'NC', 'VSUB', b.dev.cal_switch) }}
{{ inv('XI0', 'CALSW', 'SWB', b.dev.inv_n, b.dev.inv_p) }}
{{ nand('XGP', 'CALON', 'CALSW', 'NP', b.dev.inv_n, b.dev.inv_p) }}
{{ inv('XIP', 'NP', 'CP', b.dev.inv_n, b.dev.inv_p) }}
{{ nand('XGN', 'CALON', 'SWB', 'NN', b.dev.inv_n, b.dev.inv_p) }}
{{ inv('XIN', 'NN', 'CN', b.dev.inv_n, b.dev.inv_p) }}
.ends dactrim_calunit
