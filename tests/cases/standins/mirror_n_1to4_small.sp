* Stand-in for mirror_n_1to4_small, 1:4

* The output sinks 4 (1 + small_error) times the current into D0
.subckt mirror_n_1to4_small d0 d1 vss
vsense d0 diode 0
rdiode diode vss 10k
fout d1 vss vsense {4*(1 + small_error)}
.ends
