{#- The bench around one comparator (the DUT, X0): its own DAC model of ideal sources (bench
    only): parked cells on both outputs (b.park each), the cell under test c = r + dI and the
    reference r (b.iref) steered as the FSM steers them (blocks/digital):
      settle  cell and reference on OUTN (the FSM's parked steering before a comparison)
      PHI1    cell on OUTP, reference on OUTN; the comparator samples
      swap    one clock period after PHI1 falls: cell on OUTN, reference on OUTP
      LATCH   the strobe; the decision is read one period after it falls (the FSM's DECIDE)
    dI is source VDI (A as volts), set by the control block between runs.
    mode raw: a bench switch shorts the input capacitors' DAC-side plates in PHI1, so the
      comparator compares one phase against its own zero (the loads' mismatch is not cancelled).
    trnoise: one current source on each output, a Gaussian draw of rms b.trnoise.na every
      b.trnoise.nt, linear in between (what ngspice's TRNOISE does), the draws made by the bench
      from a fixed seed and set before each transient (decide.cir.j2): ngspice-45's TRNOISE
      draws from a generator no seed reaches. The two sampling instants fall on draws. -#}
{% macro header(title, b) -%}
* {{ title }}
.lib "{{ b.lib }}" {{ b.section }}
.include "{{ b.netlist }}"
.temp {{ b.temp }}
* ngspice reports the seed `setseed` sets (flow/ngspice.seeds: read back, held against the spec)
.option seedinfo
* the operating point starts from the design's levels (blocks/comparator/bench.nodeset)
{{ b.nodeset }}
VDD VDD 0 {{ b.vdd }}
VSS VSS 0 0
VSUB VSUB 0 0
VEN EN 0 {{ b.vdd }}
{% set e = b.edge %}
* the inputs start held at VREF (the FSM's previous comparison reset them: PHI1 for the first
* period, so the operating point has them there), then PHI1 as the FSM gives it
VPHI PHI1 0 PWL({{ b.phi1_pwl }})
VLAT LATCH 0 PWL(0 0 {{ b.t_latch }} 0 {{ b.t_latch + e }} {{ b.vdd }} {{ b.t_latch_off }} {{ b.vdd }} {{ b.t_latch_off + e }} 0)
* the bench DAC's steering: SA = cell on OUTP, SB = reference on OUTP
VSA SA 0 PWL(0 0 {{ b.t_phi1 }} 0 {{ b.t_phi1 + b.steer }} 1 {{ b.t_swap }} 1 {{ b.t_swap + b.steer }} 0)
VSB SB 0 PWL(0 0 {{ b.t_swap }} 0 {{ b.t_swap + b.steer }} 1)
X0 OUTP OUTN EN PHI1 LATCH IBIAS CMP VDD VSS VSUB {{ b.cell }}
IB VDD IBIAS {{ b.ibias }}
VDI DI 0 0
BP OUTP 0 I={{ b.park }} + v(SA)*({{ b.iref }} + v(DI)) + v(SB)*{{ b.iref }}
BN OUTN 0 I={{ b.park }} + (1 - v(SA))*({{ b.iref }} + v(DI)) + (1 - v(SB))*{{ b.iref }}
CP OUTP 0 {{ b.cdac }}
CN OUTN 0 {{ b.cdac }}
{% if b.trnoise %}
INP OUTP 0 PWL({% for j in range(4) %}{{ j * b.trnoise.nt }} 0 {% endfor %})
INN OUTN 0 PWL({% for j in range(4) %}{{ j * b.trnoise.nt }} 0 {% endfor %})
{% endif %}
{% if b.mode == 'raw' %}
.model swshort sw vt={{ b.vdd / 2 }} vh=0.1 ron=1 roff=1e12
SZ X0.IP X0.IN PHI1 0 swshort
{% endif %}
{%- endmacro %}
