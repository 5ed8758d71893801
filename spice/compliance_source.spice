.subckt compliance_source GP IB FLAG VDD VDDL VSS

* BIAS
* 5 uA per W 4, gm/ID 8, ID/W 1.25 uA/um (gm/ID table, L 2)
xbias IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy pref IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
* 1 uA at gm/ID 6, ID/W 0.5 uA/um (gm/ID table, L 4). The load sees up to
* VDD across it, and the kit's narrow L 2 PMOS gains several times its
* current there.
xref pref pref VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload det pref VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GATE SENSE
* Carries the load current at VGS 1.25 V, gm/ID 4.3, ID/W 2.4 uA/um (gm/ID
* table, L 4), so det rises once GP drops below that. In regulation the
* device is in triode and GP sees its whole gate, about 5 fF.
xsense det GP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT
* The first inverter is small, since det crosses its threshold slowly.
xi1n n1 det VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1p n1 det VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Thick-oxide inverter on VDDL, driven from the 5 V domain as in the supply
* guard. Its PMOS gate sits up to VDD-VDDL above its source while FLAG is low.
xon FLAG n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop FLAG n1 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends compliance_source
