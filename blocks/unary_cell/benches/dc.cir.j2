{% import '_bench.j2' as bench %}
{{ bench.header('%s DC bench (trim sweep per cell, body current, steering)' % b.top, b) }}
{{ bench.tile(b, '') }}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save all {{ b.body_save }}
* trim sweep over the window, once per cell: cell k alone on OUTP
{% for k in range(b.cells) %}
{{ bench.steer(b, k) }}
dc VBS {{ b.vmin }} {{ b.vmax }} {{ b.vstep }}
let i{{ k }} = -i(vop)
let off{{ k }} = -i(von)
* body current = junction currents of the devices on the body net plus the
* p-well/DNW diode, read per device: a series ammeter on the kit's diode reads
* back garbage (its rs makes a 1e11 S branch)
let ib{{ k }} = {{ b.body_expr['B%d' % k] }}
wrdata trim{{ k }}.txt i{{ k }} off{{ k }} ib{{ k }}
{% endfor %}
* steering: every cell to OUTP, then every cell to OUTN, bodies on the reference tap
alter VBS dc = {{ b.vref }}
{% for k in range(b.cells) %}
alter VSWP{{ k }} dc = {{ b.vhi }}
alter VSWN{{ k }} dc = {{ b.vlo }}
{% endfor %}
op
let p_on = -i(vop)
let n_off = -i(von)
wrdata steer_p.txt p_on n_off
{% for k in range(b.cells) %}
alter VSWP{{ k }} dc = {{ b.vlo }}
alter VSWN{{ k }} dc = {{ b.vhi }}
{% endfor %}
op
let p_off = -i(vop)
let n_on = -i(von)
wrdata steer_n.txt p_off n_on
quit
.endc
.end
