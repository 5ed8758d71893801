.subckt compliance_sink GN IB FLAG VDD VDDL VSS

* BIAS
* 5 uA per W 10, gm/ID 6, ID/W 0.5 uA/um (gm/ID table, L 4). The PMOS stay
* at L 4, because the kit's narrow L 2 PMOS gains several times its current
* with VSD above 2.5 V.
xbias IB IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcopy nref IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.2 uA, as the narrow copy runs a little denser than its diode. gm/ID 8,
* ID/W 1.5 uA/um (gm/ID table, L 2)
xref nref nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xload det nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18

* GATE SENSE
* Carries the load current at VSG 1.5 V, gm/ID 3.5, ID/W 1.2 uA/um (gm/ID
* table, L 4), so det falls once VDD-GN drops below that. In regulation the
* device is in triode and GN sees its whole gate, about 12 fF.
xsense det GN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
