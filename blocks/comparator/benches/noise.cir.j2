{#- The front end's noise (.noise) and gains (.ac) in the deciding configuration (PHI1 low, the
    steering swapped, the latch reset), one instance at the nominal section; the DAC's sources
    are ideal here (noiseless bench sources): what is measured is the comparator itself, loads
    included. Output: the latch input v(LIP, LIM), what the strobe decides on. The gains from the
    pins (v(OUTP, OUTN)) to each stage come from .ac (inputs IACP/IACN, +1/-1 A on OUTP/OUTN).
    The operating point gives the loads' drop (the lowest output at the heavier side).
    ngspice gives the kit's res_xhigh_po body (a behavioural resistor) no thermal noise: each
    body gets it back from a noisy resistor of the body's value in parallel with a noiseless one
    of minus that value (no net conductance), the value taken from the operating point less
    the heads' (whose noise ngspice keeps). -#}
* comparator front-end noise, {{ b.section }}, {{ b.temp }} C
.lib "{{ b.lib }}" {{ b.section }}
.include "{{ b.netlist }}"
.temp {{ b.temp }}
* the operating point starts from the design's levels (blocks/comparator/bench.nodeset)
{{ b.nodeset }}
VDD VDD 0 {{ b.vdd }}
VSS VSS 0 0
VSUB VSUB 0 0
VEN EN 0 {{ b.vdd }}
VLAT LATCH 0 0
VPHI PHI1 0 0
IB VDD IBIAS {{ b.ibias }}
X0 OUTP OUTN EN PHI1 LATCH IBIAS CMP VDD VSS VSUB {{ b.cell }}
CP OUTP 0 {{ b.cdac }}
CN OUTN 0 {{ b.cdac }}
IP OUTP 0 {{ b.park + b.iref }}
IN OUTN 0 {{ b.park + b.iref }}
IACP OUTP 0 DC 0 AC 1
IACN OUTN 0 DC 0 AC 1 180
* the held reset levels: with PHI1 open the DC solution would let the switches' junctions pull
* the floating inputs towards VSS; 10 Gohm to VREF holds them there (their noise lies below
* ~1 kHz, out of the band: the two-phase difference takes out what is slower than its interval)
{% for n in ('ap', 'an', 'gp', 'gm', 'lip', 'lim') %}
RH{{ n }} x0.{{ n }} x0.vref 1e10
{% endfor %}
* the bodies' thermal noise (values set in the control block)
{% for name, a, c, i, h in b.bodies %}
RNB{{ name }} {{ a }} {{ c }} 1e6
RXB{{ name }} {{ a }} {{ c }} -1e6 noisy=0
{% endfor %}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
{% for name, a, c, i, h in b.bodies %}
let r{{ name }} = (v({{ a }}) - v({{ c }})) / ({{ i }}) - {{ h }}
let x{{ name }} = -r{{ name }}
alter rnb{{ name }} = $&r{{ name }}
alter rxb{{ name }} = $&x{{ name }}
{% endfor %}
let vp = v(outp)
let vref = v(x0.vref)
let tail = v(x0.tp)
wrdata op.txt vp vref tail{% for name, a, c, i, h in b.bodies %} r{{ name }}{% endfor %}

noise v(x0.lip, x0.lim) iacp dec {{ b.points }} {{ b.fmin }} {{ b.fmax }}
setplot noise1
wrdata decide.txt onoise_spectrum
setplot const
ac dec {{ b.points }} {{ b.fmin }} {{ b.fmax }}
let gin = mag(v(outp, outn))
let g1 = mag(v(x0.pp, x0.pm))
let g2 = mag(v(x0.qqp, x0.qqm))
let gl = mag(v(x0.lip, x0.lim))
wrdata gains.txt gin g1 g2 gl
quit
.endc
.end
