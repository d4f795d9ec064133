{#- Decision threshold, b.count instances one after another in one process: `setseed`, then
    for each instance mc_source (a new mismatch draw at the mismatch sections, the same
    circuit at the nominal ones), one decision at dI = -sense and one at +sense (the sense
    check), then a bisection of b.steps decisions over +-span, each its own transient (with
    trnoise on, each its own draws: b.trnoise.p[j] / .n[j], the j-th draw of every transient
    in order, set on INP / INN before it). The flip point is the middle of the last bracket. -#}
{% import '_decide.j2' as d %}
{% macro draws() -%}
{% if b.trnoise %}
  {% for side in ('p', 'n') %}
  {% for j in range(4) %}
  let a{{ j }} = z{{ side }}{{ j }}[r]
  {% endfor %}
  alter @in{{ side }}[pwl] = [ {% for j in range(4) %}{{ j * b.trnoise.nt }} $&a{{ j }} {% endfor %}]
  {% endfor %}
  let r = r + 1
{% endif %}
{%- endmacro %}
{{ d.header('comparator decision threshold: %d instances, %s, %s C, %s' % (b.count, b.section, b.temp, b.mode), b) }}
.control
set num_threads=1
{% if b.seed is not none %}
* the draws (mismatch and trnoise) from this seed; ngspice reports it (flow/ngspice.seeds)
setseed {{ b.seed }}
{% endif %}
* -1: not decided (vector(n) is 0 .. n-1, not zeros)
let flips = 0 * vector({{ b.count }})
let weak = 0 * vector({{ b.count }}) - 1
let strong = 0 * vector({{ b.count }}) - 1
* transients whose operating point put VREF outside 0.5 .. 1.3 V (a false solution: bench.nodeset)
let badop = 0 * vector({{ b.count }})
{% if b.trnoise %}
* the trnoise draws, A: z<side><j>[r] is draw j of transient r on OUTP (p) or OUTN (n)
* (one element per line: ngspice cuts long control lines short without a word)
{% for side in ('p', 'n') %}
{% for j in range(4) %}
let z{{ side }}{{ j }} = 0 * vector({{ b.trnoise[side][j] | length }})
{% for x in b.trnoise[side][j] %}
let z{{ side }}{{ j }}[{{ loop.index0 }}] = {{ x }}
{% endfor %}
{% endfor %}
{% endfor %}
let r = 0
{% endif %}
let k = 0
repeat {{ b.count }}
  mc_source
{% for name, v in (('weak', -b.sense), ('strong', b.sense)) %}
  alter vdi = {{ v }}
{{ draws() }}
  tran {{ b.tstep }} {{ b.tstop }}
  meas tran q find v(cmp) at={{ b.t_read }}
  meas tran vr find v(x0.vref) at=0
  let {{ name }}[k] = q gt {{ b.vdd / 2 }}
  let lowop = vr lt 0.5
  let highop = vr gt 1.3
  let badop[k] = badop[k] + lowop + highop
  destroy all
{% endfor %}
  let lo = {{ -b.span }}
  let hi = {{ b.span }}
  repeat {{ b.steps }}
    let m = (lo + hi) / 2
    alter vdi = $&m
  {{ draws() | indent(2) }}
    tran {{ b.tstep }} {{ b.tstop }}
    meas tran q find v(cmp) at={{ b.t_read }}
    meas tran vr find v(x0.vref) at=0
    let lowop = vr lt 0.5
    let highop = vr gt 1.3
    let badop[k] = badop[k] + lowop + highop
    let w = q gt {{ b.vdd / 2 }}
    let lo = lo + w * (m - lo)
    let hi = hi + (1 - w) * (m - hi)
    destroy all
  end
  let flips[k] = (lo + hi) / 2
  remcirc
  let k = k + 1
end
* a table (index, flip point, weak-side decision, strong-side decision, false operating
* points): wrdata would take
* the constants plot's one-point scale and write the first row only
set width=200
print flips weak strong badop > decide.prn
quit
.endc
.end
