{% import '_bench.j2' as bench %}
{{ bench.header('%s Monte Carlo bench: %d row instances, one fixed seed' % (b.top, b.count), b) }}
* each instance draws its own mismatch; all share one reference, so the
* spread between cells is the cell-to-cell error that calibration removes
{% for i in range(b.count) %}
{{ bench.tile(b, '_%d' % i) }}
{% endfor %}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* cell k of every instance on its OUTP, at the window's ends and the reference tap
{% for k in range(b.cells) %}
{{ bench.steer(b, k) }}
{% for tag, v in (('lo', b.vmin), ('ref', b.vref), ('hi', b.vmax)) %}
alter VBS dc = {{ v }}
op
{% for i in range(b.count) %}
let c{{ i }}_{{ k }} = -i(vop_{{ i }})
{% endfor %}
wrdata mc_{{ k }}_{{ tag }}.txt{% for i in range(b.count) %} c{{ i }}_{{ k }}{% endfor %}

{% endfor %}
{% endfor %}
quit
.endc
.end
