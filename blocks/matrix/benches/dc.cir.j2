{#- The matrix at one condition, nominal devices: full scale and the steering (codes 255 and
    0), the calibration unit, each element's current with every p-well at the window's ends
    (the window check), VDS and VDSAT of every unit source, cascode and line copy at the
    compliance range's ends; with b.sweep, the 256-code transfer. Results go into vectors made
    before the first analysis (the constants plot: `destroy all` keeps them). -#}
{% import '_bench.j2' as bench %}
{% set ne = b.elements | length %}
{% set nh = b.headroom | length %}
{{ bench.header('%s DC bench' % b.top, b) }}
.control
set num_threads=1
set numdgt=10
set width=400
* sc: OUTP and OUTN at code 255, the supply, OUTP and OUTN at code 0, C alone on OUTP
let sc = 0 * vector(6)
let el_fs = 0 * vector({{ ne }})
let el_lo = 0 * vector({{ ne }})
let el_hi = 0 * vector({{ ne }})
let hv_lo = 0 * vector({{ nh }})
let hs_lo = 0 * vector({{ nh }})
let hv_hi = 0 * vector({{ nh }})
let hs_hi = 0 * vector({{ nh }})
let tr = 0 * vector({{ 2 ** (b.cells_bits + b.bits) }})
* full scale: code 255 on OUTP, the calibration unit off; every element's current
{{ bench.cal(b, False, False) }}
{{ bench.code(255) }}
op
let sc[0] = -i(vop)
let sc[1] = -i(von)
let sc[2] = -i(vdd)
let j = 0
{{ bench.elements(b, 'el_fs') }}
destroy all
* code 0: everything on OUTN
{{ bench.code(0) }}
op
let sc[3] = -i(vop)
let sc[4] = -i(von)
destroy all
* the calibration unit alone on OUTP
{{ bench.cal(b, True, True) }}
op
let sc[5] = -i(vop)
destroy all
{% if not b.path %}
* the window check: every element's current with every cell's p-well at tap 0, then at the top
{% for end, v in (('lo', b.vmin), ('hi', b.vmax)) %}
{% for k in range(b.cells) %}
alter vb{{ k }} dc = {{ v }}
{% endfor %}
op
let j = 0
{{ bench.elements(b, 'el_' ~ end) }}
destroy all
{% endfor %}
{% for k in range(b.cells) %}
alter vb{{ k }} dc = {{ b.vref }}
{% endfor %}
{% endif %}
* headroom: code 255 and C on OUTP, both outputs at each end of the compliance range
{{ bench.code(255) }}
{% for end, v in (('lo', b.vlo), ('hi', b.vhi)) %}
alter vop dc = {{ v }}
alter von dc = {{ v }}
op
{% for dev, model in b.headroom %}
let hv_{{ end }}[{{ loop.index0 }}] = abs(@m.{{ dev }}.m{{ model }}[vds])
let hs_{{ end }}[{{ loop.index0 }}] = abs(@m.{{ dev }}.m{{ model }}[vdsat])
{% endfor %}
destroy all
{% endfor %}
alter vop dc = {{ b.vout }}
alter von dc = {{ b.vout }}
print sc > dc.prn
print el_fs el_lo el_hi > el.prn
print hv_lo hs_lo hv_hi hs_hi > hr.prn
{% if b.sweep %}
* the 256-code transfer on OUTP
let j = 0
{{ bench.sweep(b, 'tr') }}
print tr > tr.prn
{% endif %}
quit
.endc
.end
