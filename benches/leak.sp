SOA array off current

* Bias every unit from the generator, on its own supply
vddb vddb 0 {vdd}
xbias vbp vcm vddb 0 bias_gen

* Drive the supply through the array's own ammeter
vdda vdda 0 {vdd}
vsupply vdda vdda_array 0

* Hold VG and VOUT at VCM, their level in use, with every enable low
vcm vcm 0 0.4
vg vg 0 0.4
vout vout 0 0.4
ven0 en0 0 0
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 0
ven4 en4 0 0

xdut vcm vg vout vbp en0 en1 en2 en3 en4 vdda_array 0 soa_array

.nodeset v(vbp)={vdd - 0.65}

.control
op

* Read the current into the array's VDDA
let array_ua = 1e6*i(vsupply)
let bias_ua = -1e6*i(vddb)
let vbp_v = v(vbp)
print array_ua bias_ua vbp_v
.endc

.end
