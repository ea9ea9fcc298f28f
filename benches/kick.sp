VBP kick and recovery when units wake

* Wake the units of `units` at 200 ns, every unit off before
.param units = 31
.param bit0 = {units - 2*floor(units/2)}
.param bit1 = {floor(units/2) - 2*floor(units/4)}
.param bit2 = {floor(units/4) - 2*floor(units/8)}
.param bit3 = {floor(units/8) - 2*floor(units/16)}
.param bit4 = {floor(units/16) - 2*floor(units/32)}
.param wake = 200n

* Bias every unit from the generator, on its own supply
vddb vddb 0 {vdd}
xbias vbp vcm vddb 0 bias_gen

* Drive supply, common mode and enables
vdda vdda 0 {vdd}
vcm vcm 0 0.4
ven0 en0 0 pwl(0 0 {wake} 0 {wake + 1n} {vdd*bit0})
ven1 en1 0 pwl(0 0 {wake} 0 {wake + 1n} {vdd*bit1})
ven2 en2 0 pwl(0 0 {wake} 0 {wake + 1n} {vdd*bit2})
ven3 en3 0 pwl(0 0 {wake} 0 {wake + 1n} {vdd*bit3})
ven4 en4 0 pwl(0 0 {wake} 0 {wake + 1n} {vdd*bit4})

* Close unity feedback into 1 pF
xdut vcm vout vout vbp en0 en1 en2 en3 en4 vdda 0 soa_array
cload vout 0 1p

.nodeset v(vout)=0.4 v(vbp)={vdd - 0.65}

.control
tran 1n 3u

* VBP against its level at the end, and the last time it lies 1 mV and 5 mV away
let error = v(vbp) - v(vbp)[length(v(vbp)) - 1]
meas tran peak max error from=200n to=3u
meas tran back_1mv when error=1m cross=last
meas tran back_5mv when error=5m cross=last
let vbp_kick_mv = 1e3*peak
let vbp_back_1mv_ns = 1e9*(back_1mv - 201n)
let vbp_back_5mv_ns = 1e9*(back_5mv - 201n)
print vbp_kick_mv vbp_back_1mv_ns vbp_back_5mv_ns
.endc

.end
