* Stand-in for mirror_n_load, 1:1

* The output sinks (1 + load_error) times the current into D0
.subckt mirror_n_load d0 d1 vss
vsense d0 diode 0
rdiode diode vss 10k
fout d1 vss vsense {1*(1 + load_error)}
.ends
