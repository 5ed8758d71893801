.subckt compliance_sink GN IB FLAG VDD VDDL VSS

* BIAS
* 5 uA per W 10, gm/ID 6, ID/W 0.5 uA/um (gm/ID table, L 4). The PMOS stay
* at L 4, because the kit's narrow L 2 PMOS gains several times its current
* with VSD above 2.5 V.
xbias IB IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload det IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GATE SENSE
* Same type as MN and referred to VSS as its gate is, so the trip follows
* the output device's threshold over the corners. MN regulates full scale at
* GN of 1.43 to 1.50 V and loses 2% at 1.85 V on a phase beyond compliance,
* so the sense carries the load current at VGS of about 1.65 V, deep in
* strong inversion at W/L 0.05. It adds about 5 fF to GN.
xsense det GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT
* The first inverter is small, since det crosses its threshold slowly.
xi1n n1 det VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1p n1 det VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2n n2 n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p n2 n1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Thick-oxide inverter on VDDL, driven from the 5 V domain as in the supply
* guard. Its PMOS gate sits up to VDD-VDDL above its source while FLAG is low.
xon FLAG n2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop FLAG n2 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends compliance_sink
