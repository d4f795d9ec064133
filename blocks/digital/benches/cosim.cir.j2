* dactrim_digital co-simulated: the FSM as XSPICE digital (d_cosim + Icarus, {{ b.netlist }}),
* the 15 cells, the reference and the comparator as bench stand-ins (ideal, bench only).
* Case: M1 model die seed {{ b.seed }}; clock {{ b.period }} s; {{ b.cycles }} cycles expected.
* Currents: 1 LSB = {{ b.ilsb }} A into {{ b.rl }} ohm loads.

.model dac1 dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={{ b.tedge }} t_fall={{ b.tedge }})
.model adc1 adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)

* ---- clock, reset, start (bench sources); din, scan held low
* rising edges at (k + 1/2) period; reset released and start raised on falling edges
VCLK aclk 0 PULSE(0 1 {{ b.period / 2 }} {{ b.tedge }} {{ b.tedge }} {{ b.period / 2 - b.tedge }} {{ b.period }})
VRST arst 0 PWL(0 0 {{ b.t_rst }} 0 {{ b.t_rst + b.tedge }} 1)
VSTART astart 0 PWL(0 0 {{ b.t_start }} 0 {{ b.t_start + b.tedge }} 1 {{ b.t_start + b.period }} 1 {{ b.t_start + b.period + b.tedge }} 0)
VLO alo 0 0
ain [aclk arst astart alo] [clk rst_n start lo] adc1

* ---- the digital block: inputs then outputs in declaration order, vectors MSB first
adut [clk rst_n start{% for k in range(7, -1, -1) %} lo{% endfor %} cmp_out lo lo]
+ [scan_out busy done
+{% for k in range(14, -1, -1) %} sel{{ k }}{% endfor %}

+{% for k in range(14, -1, -1) %} sw{{ k }}{% endfor %}

+ bsw3 bsw2 bsw1 bsw0 cal_on cal_sw phi1 phi2 latch
{% for i in range(15) %}
+ t{{ i }}_3 t{{ i }}_2 t{{ i }}_1 t{{ i }}_0
{% endfor %}
+ ] fsm
.model fsm d_cosim simulation="ivlng" sim_args=["{{ b.vvp }}"]

aout [done busy latch{% for k in range(15) %} sw{{ k }}{% endfor %}{% for k in range(4) %} bsw{{ k }}{% endfor %} cal_on cal_sw phi1 phi2]
+ [adone abusy alatch{% for k in range(15) %} asw{{ k }}{% endfor %}{% for k in range(4) %} absw{{ k }}{% endfor %} acal_on acal_sw aphi1 aphi2] dac1

* ---- the 15 cells: the code on t<i> picks the die's current at that code (LSB, table of the
* M1 model), steered by sw<i>: 1 = OUTP
{% for i in range(15) %}
at{{ i }} [t{{ i }}_3 t{{ i }}_2 t{{ i }}_1 t{{ i }}_0] [at{{ i }}_3 at{{ i }}_2 at{{ i }}_1 at{{ i }}_0] dac1
Bcode{{ i }} code{{ i }} 0 V = 8*V(at{{ i }}_3) + 4*V(at{{ i }}_2) + 2*V(at{{ i }}_1) + V(at{{ i }}_0)
Bcell{{ i }} cell{{ i }} 0 V = pwl(V(code{{ i }}),{% for c in range(b.taps) %} {{ c }},{{ '%.17g' % b.table[i][c] }}{{ ',' if not loop.last }}{% endfor %})
Bp{{ i }} 0 outp I = {{ b.ilsb }}*V(cell{{ i }})*V(asw{{ i }})
Bn{{ i }} 0 outn I = {{ b.ilsb }}*V(cell{{ i }})*(1 - V(asw{{ i }}))
{% endfor %}

* ---- the reference R = binary (all on) + calibration unit: bits 1, 2, 4, 8 LSB steered by
* bsw<k>, the unit (R - 15 LSB) on with cal_on, steered by cal_sw (1 = OUTP)
{% for k in range(4) %}
Bbp{{ k }} 0 outp I = {{ b.ilsb * 2 ** k }}*V(absw{{ k }})
Bbn{{ k }} 0 outn I = {{ b.ilsb * 2 ** k }}*(1 - V(absw{{ k }}))
{% endfor %}
Bcp 0 outp I = {{ '%.17g' % (b.ilsb * b.cal) }}*V(acal_on)*V(acal_sw)
Bcn 0 outn I = {{ '%.17g' % (b.ilsb * b.cal) }}*V(acal_on)*(1 - V(acal_sw))

RLP outp 0 {{ b.rl }}
RLN outn 0 {{ b.rl }}

* ---- comparator stand-in. V(OUTP) - V(OUTN) tracked while phi1 (phi2) is high, held after:
* the charging current is zero with the phase low; the 1e15 ohm is the DC path only (with
* {{ b.chold }} F it droops 1e-6 per second). Tracking time constant {{ b.chold / b.gtrack }} s.
* Phase 1 - phase 2 = 2 RL (I_cell - R): the parked cells, on one output in both, cancel.
Bdiff diff 0 V = V(outp) - V(outn)
Bh1 0 h1 I = {{ b.gtrack }}*V(aphi1)*(V(diff) - V(h1))
Ch1 h1 0 {{ b.chold }}
Rh1 h1 0 1e15
Bh2 0 h2 I = {{ b.gtrack }}*V(aphi2)*(V(diff) - V(h2))
Ch2 h2 0 {{ b.chold }}
Rh2 h2 0 1e15

* offset + noise (LSB) of decision k: k counts the latch strobes (ripple counter, bumped on
* the strobe's falling edge), so the noise comes in the FSM's own decision order
.model inv1 d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model tff1 d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)
.model one1 d_pullup
aone one one1
ainvl latch nlatch inv1
atf0 one nlatch null null q0 nq0 tff1
{% for k in range(1, b.cbits) %}
atf{{ k }} one nq{{ k - 1 }} null null q{{ k }} nq{{ k }} tff1
{% endfor %}
acnt [{% for k in range(b.cbits) %}q{{ k }} {% endfor %}] [{% for k in range(b.cbits) %}aq{{ k }} {% endfor %}] dac1
Bcount count 0 V = {% for k in range(b.cbits) %}{{ 2 ** k }}*V(aq{{ k }}){{ ' + ' if not loop.last }}{% endfor %}

Berr err 0 V = {{ '%.17g' % b.offset }} + pwl(V(count),{% for v in b.noise %} {{ loop.index0 }},{{ '%.17g' % v }}{{ ',' if not loop.last }}{% endfor %})

* the decision: (phase 1 - phase 2) / 2 + RL (offset + noise) = RL (I_cell + e - R) < 0 is
* "weaker" (cmp_out = 1); latched on the strobe's rising edge
Bvd vd 0 V = (V(h1) - V(h2))/2 + {{ b.ilsb * b.rl }}*V(err)
Bweak weak 0 V = u(-V(vd))
aweak [weak] [weak_d] adc1
.model dff1 d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)
acmp weak_d latch null null cmp_out cmp_n dff1

.control
set num_threads=1
set numdgt=15
tran {{ b.tstep }} {{ b.tstop }} 0 {{ b.tstep }}
* read back: done and busy as events; the codes and the decision count half a cycle before
* the stop (whole numbers: 7 digits do); what the comparator saw at each strobe, in full
eprint done busy
meas tran ndec find v(count) at={{ b.t_read }}
{% for i in range(15) %}
meas tran code{{ i }} find v(code{{ i }}) at={{ b.t_read }}
{% endfor %}
set wr_vecnames
set wr_singlescale
wrdata strobe.txt v(vd) v(alatch)
quit
.endc
.end
