* Stand-in for bias_gen: one tail's diode fed by a fixed current

.subckt bias_gen vbp vcm vddb vss
ibias vbp vss 10u
xdiode vbp vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 m=8
.ends
