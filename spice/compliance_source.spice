.subckt compliance_source GP IB FLAG VDD VDDL VSS

* BIAS
* 5 uA per W 4, gm/ID 8, ID/W 1.25 uA/um (gm/ID table, L 2)
xbias IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload det IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18

* GATE SENSE
* Same type as MP and referred to VDD as its gate is. MP regulates full
* scale at VDD-GP of 1.75 to 1.90 V and loses 2% at 2.36 V on a phase beyond
* compliance, so the sense carries the load current at VSG of about 2.07 V.
xsense det GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT
* The first inverter is small, since det crosses its threshold slowly.
xi1n n1 det VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1p n1 det VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Thick-oxide inverter on VDDL, driven from the 5 V domain as in the supply
* guard. Its PMOS gate sits up to VDD-VDDL above its source while FLAG is low.
xon FLAG n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop FLAG n1 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends compliance_source
