{% import '_bench.j2' as bench %}
{{ bench.header('dactrim_unary_pair DC bench (trim sweep, body current, steering)', b) }}
{{ bench.pair(b, 0, '') }}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save all {{ b.body_save }}
dc VBS {{ b.vmin }} {{ b.vmax }} {{ b.vstep }}
let i0 = -i(vop)
let i1 = -i(von)
* body current = junction currents of the devices on each body net plus the
* p-well/DNW diode, read per device: a series ammeter on the kit's diode reads
* back garbage (its rs makes a 1e11 S branch)
let ib0 = {{ b.body_expr['B0'] }}
let ib1 = {{ b.body_expr['B1'] }}
wrdata trim.txt i0 i1 ib0 ib1
* steering: both cells to OUTP, then both to OUTN, bodies on the reference tap
alter VBS dc = {{ b.vref }}
alter VSWP1 dc = {{ b.vhi }}
alter VSWN1 dc = {{ b.vlo }}
op
let p_on = -i(vop)
let n_off = -i(von)
wrdata steer_p.txt p_on n_off
alter VSWP0 dc = {{ b.vlo }}
alter VSWN0 dc = {{ b.vhi }}
alter VSWP1 dc = {{ b.vlo }}
alter VSWN1 dc = {{ b.vhi }}
op
let p_off = -i(vop)
let n_on = -i(von)
wrdata steer_n.txt p_off n_on
quit
.endc
.end
