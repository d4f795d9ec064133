{#- One-device characterisation for the numpy model, separate from the decks under
    test: a lone unit source at its unit current (gm/Id) and a lone cascode at the
    cell current (the unit sources' drain voltage), swept over temperature. -#}
{% set ju = sd(b.unit.w) %}
{% set jc = sd(b.cascode.w) %}
* dactrim unit-source characterisation: corner {{ b.corner }} ({{ b.section }}), {{ b.tmin }} .. {{ b.tmax }} C
.lib "{{ b.lib }}" {{ b.section }}
.temp 27
* unit source, diode-connected, at I_cell / count, body on the reference tap: its gm/Id at
* the cell's current density where the cell is nominal
VR VR 0 {{ b.vref }}
XU D D 0 VR sky130_fd_pr__nfet_01v8 L={{ b.unit.l }} W={{ b.unit.w }} nf=1 ad={{ ju.a }} as={{ ju.a }} pd={{ ju.p }} ps={{ ju.p }}
IU 0 D {{ b.i_unit }}
* cascode at the cell current, gate at VCAS, drain at VOUT: its source is the units' drain
XC VO VC S 0 sky130_fd_pr__nfet_01v8 L={{ b.cascode.l }} W={{ b.cascode.w }} nf=1 ad={{ jc.a }} as={{ jc.a }} pd={{ jc.p }} ps={{ jc.p }}
VO VO 0 {{ b.vout }}
VC VC 0 {{ b.vcas }}
IC S 0 {{ b.i_cell }}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save all @m.xu.msky130_fd_pr__nfet_01v8[gm] @m.xu.msky130_fd_pr__nfet_01v8[id]
dc temp {{ b.tmin }} {{ b.tmax }} {{ b.tstep }}
let gm_id = @m.xu.msky130_fd_pr__nfet_01v8[gm] / @m.xu.msky130_fd_pr__nfet_01v8[id]
let vns = v(s)
wrdata char.txt gm_id vns
quit
.endc
.end
