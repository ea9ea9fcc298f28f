SOA array load with every unit off

* Bias every unit from the generator, on its own supply
vddb vddb 0 {vdd}
xbias vbp vcm vddb 0 bias_gen

* Hold VOUT and VG at VCM with every enable low; each gets its AC drive in turn
vdda vdda 0 {vdd}
vcm vcm 0 0.4
vout vout 0 dc 0.4 ac 1
vg vg 0 dc 0.4 ac 0
ven0 en0 0 0
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 0
ven4 en4 0 0

xdut vcm vg vout vbp en0 en1 en2 en3 en4 vdda 0 soa_array

.nodeset v(vbp)={vdd - 0.65}

.control
* Capacitance of each node to AC ground at 1 MHz, the other node held
ac lin 1 1meg 1meg
let cvout_pf = 1e12*imag(-i(vout))/(2*pi*1e6)
alter @vout[acmag] = 0
alter @vg[acmag] = 1
ac lin 1 1meg 1meg
let cvg_pf = 1e12*imag(-i(vg))/(2*pi*1e6)
let vout_pf = ac1.cvout_pf
let vg_pf = cvg_pf
print vout_pf vg_pf
.endc

.end
