* Fingers as Magic writes them, for tests/test_merge.py: written for the test, not extracted
.subckt fingers D1 D2 G1 G2 P VDDA VSS
X0 D1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.0588 ps=0.7 w=0.42 l=0.5
X1 VSS G1 D1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.5
X2 D1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.1218 ps=1.42 w=0.42 l=0.5
X3 D2 G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.5
X4 D2 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=1 l=0.5
X5 P G2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=1 m=2
X6 VDDA G2 P VDDA sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=3.16 as=0.29 ps=2.58 w=1 l=1
X7 P VSS VSS sky130_fd_pr__res_high_po_0p69 l=14
Cw0 D1 VSS 1.5e-15
Cw1 P D2 0.8e-15
.ends fingers
