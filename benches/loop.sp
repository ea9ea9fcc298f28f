SOA array loop gain by Tian probe

* Bias every unit from the generator, on its own supply
vddb vddb 0 {vdd}
xbias vbp vcm vddb 0 bias_gen

* Decode units into the enable bits
.param bit0 = {units - 2*floor(units/2)}
.param bit1 = {floor(units/2) - 2*floor(units/4)}
.param bit2 = {floor(units/4) - 2*floor(units/8)}
.param bit3 = {floor(units/8) - 2*floor(units/16)}
.param bit4 = {floor(units/16) - 2*floor(units/32)}

* Drive supply, common mode and enables
vdda vdda 0 {vdd}
vcm vcm 0 0.4
ven0 en0 0 {vdd*bit0}
ven1 en1 0 {vdd*bit1}
ven2 en2 0 {vdd*bit2}
ven3 en3 0 {vdd*bit3}
ven4 en4 0 {vdd*bit4}

* Load the array with 1 pF, every off unit in place
xdut vcm vg vout vbp en0 en1 en2 en3 en4 vdda 0 soa_array
cload vout 0 1p

* Break the feedback wire from VOUT to VG with the probe. Its DC value holds VOUT at vout_level while the loop
* holds VG at VCM, so a row can move the output through its swing.
.param vout_level = 0.4
vprobe vg vout dc {0.4 - vout_level} ac 1
iprobe 0 vg dc 0 ac 0

* Start Newton at the loop's level. VG is left out because KLU refuses a nodeset on a node with no
* element of its own, and VG has none in a behavioural stand-in.
.nodeset v(vout)={vout_level} v(vbp)={vdd - 0.65}

.control
* Inject voltage, then current
ac dec 8 1k 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 8 1k 1g

* Combine the two runs into the loop gain T
let a = ac1.vprobe#branch
let b = ac1.v(vg)
let c = ac2.vprobe#branch
let d = ac2.v(vg)
let t = -1/(1 - 1/(2*(a*d - b*c) + b + c))

* Write T for benches/loop_gain.py
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt t
.endc

.end
