SOA unit off-current budget

* Bias every unit from the generator, on its own supply
vddb vddb 0 {vdd}
xbias vbp vcm vddb 0 bias_gen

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
