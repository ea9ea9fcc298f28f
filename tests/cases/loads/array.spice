* Case for scripts/loads.py: two fingers and wiring on VOUT and VG, in Magic's form
.subckt soa_array VCM VG VOUT VBP EN0 EN1 EN2 EN3 EN4 VDDA VSS
X0 VOUT gate1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X1 VOUT gate2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt ad=0.21 pd=1.78 as=276.78 ps=2.61892k w=1.5 l=1 m=2
X2 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=24
Cw0 VOUT VSS 1p
Cw1 VDDA VOUT 0.5p
Cw2 VOUT net_1 200f
Cw3 VG VCM 0.3p
Cw4 net_2 VG 0.1p
Cw5 VG VOUT 50f
.ends
