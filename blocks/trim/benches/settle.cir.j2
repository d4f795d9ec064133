{% import '_path.j2' as path %}
{% call path.header('trim path settling: code %d to %d' % (b.code_from, b.code_to), b) %}
* the code steps at one time step in, with a one-step edge. Its DC value is the new code: the
* operating point (op) is the state the transient settles to, the reference its time is read
* against; the transient starts from the PWL's value at 0, the old code
VCODE code 0 DC {{ b.code_to }} PWL(0 {{ b.code_from }} {{ b.tstep }} {{ b.code_from }} {{ 2 * b.tstep }} {{ b.code_to }})
{% endcall %}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
wrdata settle_final.txt{% for k in range(b.cells) %} v(b{{ k }}){% endfor %} v(t{{ b.code_to }}) v(t{{ b.code_to - 1 if b.code_to > 0 else 1 }})
destroy all
tran {{ b.tstep }} {{ b.tstep * b.steps }} 0 {{ b.tstep }}
linearize
wrdata settle.txt{% for k in range(b.cells) %} v(b{{ k }}){% endfor %} v(t{{ b.code_to }}) v(t{{ b.code_to - 1 if b.code_to > 0 else 1 }})
quit
.endc
.end
