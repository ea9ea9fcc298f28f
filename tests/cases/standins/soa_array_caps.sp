* Stand-in for soa_array: fixed capacitors on VOUT and VG, a coupling between them, and a leaky path

.subckt soa_array vcm vg vout vbp en0 en1 en2 en3 en4 vdda vss
cout vout vss 2p
cg vg vss 0.5p
ccouple vout vg 0.3p
rout vout vss 1meg
.ends
