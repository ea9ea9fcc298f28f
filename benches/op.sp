SOA array current per unit

* Bias every unit from the generator, on its own supply
vddb vddb 0 {vdd}
xbias vbp vcm vddb 0 bias_gen

* Drive the supply through the array's own ammeter
vdda vdda 0 {vdd}
vsupply vdda vdda_array 0

* Turn on bit 3 alone, 8 units
vcm vcm 0 0.4
ven0 en0 0 0
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 {vdd}
ven4 en4 0 0

* Close unity feedback from VOUT to VG
xdut vcm vout vout vbp en0 en1 en2 en3 en4 vdda_array 0 soa_array
cload vout 0 1p

.nodeset v(vout)=0.4 v(vbp)={vdd - 0.65}

.control
op

* Share the array's supply current over the 8 units on, off units' leakage included
let unit_ua = 1e6*i(vsupply)/8
let bias_ua = -1e6*i(vddb)
let vbp_v = v(vbp)
let vout_v = v(vout)
print unit_ua bias_ua vbp_v vout_v
.endc

.end
