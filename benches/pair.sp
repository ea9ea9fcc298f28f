Pair offset at a common mode of 0.4 V

* Supply and tail
vdd vdd 0 {vdd}
itail vdd s 40u

* Pair, drains held at 0.2 V
xdut ga gb da db s vdd pair_p_input
vda da 0 0.2
vdb db 0 0.2

* GB at VCM, GA servoed to equal drain currents
vgb gb 0 0.4
bga ga 0 v = 0.4 + 1e7*(i(vda) - i(vdb))

.control
op
let vos_mv = 1000*(v(ga) - v(gb))
print vos_mv
.endc

.end
