{% import '_path.j2' as path %}
{% call path.header('trim path settling: code %d to %d' % (b.code_from, b.code_to), b) %}
* the code steps at one time step in, with a one-step edge
VCODE code 0 PWL(0 {{ b.code_from }} {{ b.tstep }} {{ b.code_from }} {{ 2 * b.tstep }} {{ b.code_to }})
{% endcall %}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {{ b.tstep }} {{ b.tstep * b.steps }} 0 {{ b.tstep }}
linearize
wrdata settle.txt{% for k in range(b.cells) %} v(b{{ k }}){% endfor %} v(t{{ b.code_to }}) v(t{{ b.code_to - 1 if b.code_to > 0 else 1 }})
quit
.endc
.end
