{% import '_path.j2' as path %}
{% call path.header('trim path DC bench: every code through the ladder and the mux into each cell', b) %}
VCODE code 0 0
{% endcall %}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save all {{ b.body_save }}
* one operating point per code and cell (a DC sweep of the code carries the last solution
* across a bit change and, like a zero guess, can land below VSS): cell k alone on OUTP
{% for k in range(b.cells) %}
{{ path.steer(b, k) }}
{% for c in range(b.taps) %}
alter VCODE dc = {{ c }}
op
let i{{ k }} = -i(vop)
let ib{{ k }} = {{ b.body_expr['B%d' % k] }}
let ia{{ k }} = i(va{{ k }})
let vb{{ k }} = v(b{{ k }})
wrdata p{{ k }}_{{ c }}.txt i{{ k }} ib{{ k }} ia{{ k }} vb{{ k }}{% if k == 0 and c == 0 %}{% for t in range(1, b.taps) %} v(t{{ t }}){% endfor %}{% endif %}

{% endfor %}
{% endfor %}
quit
.endc
.end
