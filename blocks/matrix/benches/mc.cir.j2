{#- The matrix over b.count Monte Carlo dies, drawn one after another in one process
    (setseed, then mc_source per die: a new draw at the mismatch section). Per die: every
    element's current (cascode drains, code 255, C on) and the two lines' pfet copies, then
    the 256-code transfer on OUTP. -#}
{% import '_bench.j2' as bench %}
{{ bench.header('%s Monte Carlo: %d dies' % (b.top, b.count), b) }}
.control
set num_threads=1
set numdgt=10
set width=400
setseed {{ b.seed }}
let el = 0 * vector({{ b.count * (b.elements | length) }})
let tr = 0 * vector({{ b.count * 2 ** (b.cells_bits + b.bits) }})
let pu = 0 * vector({{ b.count }})
let pb = 0 * vector({{ b.count }})
let p0 = 0 * vector({{ b.count }})
let je = 0
let jt = 0
let k = 0
repeat {{ b.count }}
  mc_source
{{ bench.cal(b, True, False) }}
{{ bench.code(255) }}
  op
  let j = je
{{ bench.elements(b, 'el') }}
  let je = j
  let pu[k] = @m.xdut.xbias.xpu.msky130_fd_pr__pfet_01v8[id]
  let pb[k] = @m.xdut.xbias.xpb.msky130_fd_pr__pfet_01v8[id]
  let p0[k] = @m.xdut.xbias.xp0.msky130_fd_pr__pfet_01v8[id]
  destroy all
  let j = jt
{{ bench.sweep(b, 'tr') }}
  let jt = j
  remcirc
  let k = k + 1
end
print el > el.prn
print tr > tr.prn
print pu pb p0 > lines.prn
quit
.endc
.end
