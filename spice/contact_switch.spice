* RETURN SWITCHES
* Triode ron is about 1.8 kohm um for the NMOS and 5.4 kohm um for the PMOS
* at |VGS| 4.5 (ID/W 0.50 and 0.23 mA/um in saturation, gm/ID tables, L 0.5).
* The soft returns are 1.6 kohm paths that reach the contact before the main
* return at a closing edge, so the contact approaches the new rail from inside.
* Their shared gates sit on the rail side and the static select devices on
* the contact side, so the shared gate edges never couple into an unselected
* contact.
.subckt return_switch E GH GL GHS GLS RSEL RSELB VDD VSS
xrh E GH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=15 ad=43.5 as=43.5 pd=308.7 ps=308.7
xrl E GL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48

* soft return high, 270 + 135 ohm of switch
xrhs rhs GHS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xrhsel rhsel RSELB rhs VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xrrhs E rhsel sky130_fd_pr__res_generic_po w=2 l=54

* soft return low, 180 + 90 ohm of switch
xrls rls GLS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrlsel rlsel RSEL rls VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xrrls E rlsel sky130_fd_pr__res_generic_po w=2 l=55
.ends return_switch

* CONTACT SWITCHES
* SA and SC are transmission gates. Their resistance peaks at about 40 ohm
* with VDD at 4.5 V and the contact near 3.2 V, where the body effect has
* nearly cut off the NMOS.
.subckt contact_switch E SRC SNK GAN GAP GCN GCP GH GL GHS GLS RSEL RSELB VDD VSS
xsan E GAN SRC VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xsap E GAP SRC VDD sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=58 as=58 pd=411.6 ps=411.6
xscn E GCN SNK VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xscp E GCP SNK VDD sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=58 as=58 pd=411.6 ps=411.6
xreturn E GH GL GHS GLS RSEL RSELB VDD VSS return_switch
.ends contact_switch
