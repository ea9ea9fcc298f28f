Bias generator start-up and output current

* Ramp the supply from zero, or with held = 1 start at full supply with the loop held off
.param ramp = 1m
.param held = 0
vddb vddb 0 dc {vdd} pwl(0 {held*vdd} {ramp} {vdd})
vcm vcm 0 dc 0.4 pwl(0 {held*0.4} {ramp} 0.4)
vramp tramp 0 {ramp}

xbias vbp vcm vddb 0 bias_gen

* Load VBP with one unit's tail and both pair halves, their gates at VCM
xtail tail vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=6 l=1 m=2
vtail tail common 0
xpair 0 vcm common vddb sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.65 m=32

* Hold the core's loop off at the start: both mirror gates at their off levels
.ic v(xbias.pb)={held*vdd} v(xbias.nb)=0 v(vbp)={held*vdd}

.control
* Operating point at full supply
op
let bias_ua = 1e6*i(vtail)
let supply_ua = -1e6*i(vddb)
let tstop = v(tramp) + 10u
let tstep = tstop/2000

* Start from zero supply, or from the held state, and read the current 10 us after the ramp
tran $&tstep $&tstop uic
let end_ua = 1e6*i(vtail)[length(time) - 1]
let start_ok = (end_ua ge 0.9*op1.bias_ua) * (op1.bias_ua gt 1)
let bias_ua = op1.bias_ua
let supply_ua = op1.supply_ua
print bias_ua supply_ua end_ua start_ok
.endc

.end
