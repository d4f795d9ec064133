{% import '_bench.j2' as bench %}
{{ bench.header('dactrim_unary_pair Monte Carlo bench: %d pair instances, one fixed seed' % b.count, b) }}
* each instance draws its own mismatch; all share one reference, so the
* spread between cells is the cell-to-cell error that calibration removes
{% for k in range(b.count) %}
{{ bench.pair(b, k, '_%d' % k) }}
{% endfor %}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc VBS {{ b.vmin }} {{ b.vmax }} {{ b.vstep }}
{% for k in range(b.count) %}
let c{{ 2*k }} = -i(vop_{{ k }})
let c{{ 2*k+1 }} = -i(von_{{ k }})
{% endfor %}
wrdata mc.txt{% for k in range(2*b.count) %} c{{ k }}{% endfor %}

quit
.endc
.end
