.subckt bias IBIAS IBN IBP IDN IDP VDD VSS

* NMOS MIRROR
* 10 uA at gm/ID 8, ID/W 1.25 uA/um (gm/ID table, L 2)
xref IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkn IBN IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkp pdiode IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 uA for the sink compliance detector
xsinkd IDN IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS MIRROR
* 10 uA at gm/ID 8, ID/W 0.5 uA/um (gm/ID table, L 2)
xpdiode pdiode pdiode VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsrcp IBP pdiode VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 5 uA for the source compliance detector
xsrcd IDP pdiode VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends bias
