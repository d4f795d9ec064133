{#- Decision time and supply current: one instance at the nominal section, three decisions in
    one transient, each b.period long: dI = +od (stronger), -od (weaker), +od, so the second and
    the third each flip the held output. Time from the strobe's rise to CMP crossing VDD/2;
    supply current: VDD's average over the third decision less the bench DAC's current
    through the loads (2 park + 2 iref + dI, its sources' own). A decision that does not flip
    the output leaves its measure undefined: ngspice's error names it. -#}
* comparator decision time and supply, {{ b.section }}, {{ b.temp }} C
.lib "{{ b.lib }}" {{ b.section }}
.include "{{ b.netlist }}"
.temp {{ b.temp }}
* the operating point starts from the design's levels (blocks/comparator/bench.nodeset)
{{ b.nodeset }}
VDD VDD 0 {{ b.vdd }}
VSS VSS 0 0
VSUB VSUB 0 0
VEN EN 0 {{ b.vdd }}
{% set e = b.edge %}
{% set P = b.period %}
VPHI PHI1 0 PWL({{ b.phi1_pwl }})
VLAT LATCH 0 PULSE(0 {{ b.vdd }} {{ b.t_latch }} {{ e }} {{ e }} {{ b.t_latch_off - b.t_latch - e }} {{ P }})
VSA SA 0 PULSE(0 1 {{ b.t_phi1 }} {{ b.steer }} {{ b.steer }} {{ b.t_swap - b.t_phi1 - b.steer }} {{ P }})
VSB SB 0 PULSE(0 1 {{ b.t_swap }} {{ b.steer }} {{ b.steer }} {{ P - b.t_swap - 2 * b.steer }} {{ P }})
VDI DI 0 PWL(0 {{ b.od }} {{ P - b.steer }} {{ b.od }} {{ P }} {{ -b.od }} {{ 2 * P - b.steer }} {{ -b.od }} {{ 2 * P }} {{ b.od }})
X0 OUTP OUTN EN PHI1 LATCH IBIAS CMP VDD VSS VSUB {{ b.cell }}
IB VDD IBIAS {{ b.ibias }}
BP OUTP 0 I={{ b.park }} + v(SA)*({{ b.iref }} + v(DI)) + v(SB)*{{ b.iref }}
BN OUTN 0 I={{ b.park }} + (1 - v(SA))*({{ b.iref }} + v(DI)) + (1 - v(SB))*{{ b.iref }}
CP OUTP 0 {{ b.cdac }}
CN OUTN 0 {{ b.cdac }}
.control
set num_threads=1
tran {{ b.tstep }} {{ 3 * P }} 0 {{ b.tmax }}
* the last crossing within the strobe: the D-latch passes the reset latch's default (low)
* first, so a decision of 1 may dip before it settles
meas tran trise when v(cmp)={{ b.vdd / 2 }} cross=LAST from={{ P + b.t_latch }} to={{ P + b.t_latch_off }}
meas tran tfall when v(cmp)={{ b.vdd / 2 }} cross=LAST from={{ 2 * P + b.t_latch }} to={{ 2 * P + b.t_latch_off }}
meas tran ivdd avg i(vdd) from={{ 2 * P }} to={{ 3 * P }}
let trise = trise - {{ P + b.t_latch }}
let tfall = tfall - {{ 2 * P + b.t_latch }}
let idd = -ivdd - {{ 2 * b.park + 2 * b.iref + b.od }}
print trise tfall idd > speed.prn
quit
.endc
.end
