SOA unit off-current budget

* Scale the bias: I0 at R0, the tt value of the sense segment
.param i0 = 10u
.param r0 = 3318.348
.param isense = 10u

* Size the VBP diode as one unit of the tail
.param diode_w = 1.5
.param diode_l = 1
.param diode_fingers = 8

* Sense the corner's res_high_po
isense 0 rsense {isense}
xsense rsense 0 0 sky130_fd_pr__res_high_po_5p73 l=57.3

* Feed the diode I0 (R0/R)^2, as a beta multiplier would
vbias vbp bias 0
bbias bias 0 i = i0*(r0*isense/v(rsense))^2
xdiode vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w={diode_w} l={diode_l} m={diode_fingers}

* Feed each part from VDDA through its own ammeter
vdda vdda 0 {vdd}
vunit vdda vdda_unit 0
vdummy vdda vdda_dummy 0
varray vdda vdda_array 0

* Hold VG and VOUT at VCM, their level in use
vcm vcm 0 0.4
vg vg 0 0.4
vout vout 0 0.4

* Turn one unit off, with an ammeter on its VBP pin
ven en 0 0
venb enb 0 {vdd}
vpass vbp_unit vbp 0
xunit vcm vg vout vbp_unit en enb vdda_unit 0 soa_unit

* Tie the dummy unit as the array does
xdummy 0 0 0 vdda_dummy 0 vdda_dummy vdda_dummy 0 soa_unit

* Hold the whole array off, for its enable gates
xarray vcm vg vout vbp 0 0 0 0 0 vdda_array 0 soa_array

* Keep every device's terminal currents for benches/budget.py
.options savecurrents
.nodeset v(vbp)={vdd - 0.65}

.control
op

* Read the ammeters
let unit_na = 1e9*i(vunit)
let pass_na = 1e9*i(vpass)
let dummy_na = 1e9*i(vdummy)
let array_ua = 1e6*i(varray)
let vbp_v = v(vbp)
print unit_na pass_na dummy_na array_ua vbp_v

* Write the device currents
set filetype=ascii
write budget.raw
.endc

.end
