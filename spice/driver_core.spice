.include amp_sink.spice
.include amp_source.spice

* INTERLOCK GATES
.subckt core_inv A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends core_inv

.subckt core_nand2 A B Y VDD VSS
xna Y A mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb mid B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb Y B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends core_nand2

.subckt driver_core VHN VHP SNK SRC EN_SNK EN_SNKB EN_SRC EN_SRCB IBN IBP VDD VSS VDDP VSSP VDDS VSSS
+ SNSN FBN SNSP FBP GN GP

* ENABLE INTERLOCK
* Each loop is enabled only while the other one is requested off.
xnandn EN_SNK EN_SRCB snk_enb VDD VSS core_nand2
xinvn snk_enb snk_en VDD VSS core_inv
xnandp EN_SRC EN_SNKB src_enb VDD VSS core_nand2
xinvp src_enb src_en VDD VSS core_inv

* SINK LOOP
xampn VHN FBN GN snk_en snk_enb IBN VDD VSS amp_sink
* 7.5 uA/um at 1.5 mA, gm/ID 5 in saturation (gm/ID table, L 1). L 1
* keeps the drain conductance low, so the current moves little when the
* drain steps from the dump to the contact.
* MN sits in an isolated p-well (deep n-well) tied to SNSN, so the
* impact-ionization current at high drain voltage returns through RSN and is
* regulated. With the body at VSS it bypassed RSN and added 0.9% at 4.3 V.
xmn SNK GN SNSN SNSN sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 nf=10 ad=58 as=58 pd=405.8 ps=405.8

* RSN, 206.7 ohm in four equal segments, 3846 um2
xrsn1 SNSN rsnm sky130_fd_pr__res_generic_po w=15 l=64.1
xrsn2 SNSN rsnm sky130_fd_pr__res_generic_po w=15 l=64.1
xrsn3 rsnm VSSS sky130_fd_pr__res_generic_po w=15 l=64.1
xrsn4 rsnm VSSS sky130_fd_pr__res_generic_po w=15 l=64.1

* current strap
* The output current leaves the resistor ends through this strap to VSSP.
* VSSS is only the Kelvin tap at the resistor ends, so the rail's own drop
* never enters the sense path.
rstrapn VSSS VSSP sky130_fd_pr__res_generic_m1 w=31.9 l=1

* SOURCE LOOP
xampp VHP FBP GP src_en src_enb IBP VDD VSS amp_source
* 5 uA/um at 1.5 mA, gm/ID 3.5 in saturation (gm/ID table, L 1).
* The n-well of MP is tied to SNSP, so its body current also passes
* through RSP.
xmp SRC GP SNSP SNSP sky130_fd_pr__pfet_g5v0d10v5 w=300 l=1 nf=20 ad=87 as=87 pd=611.6 ps=611.6

* RSP, matched to RSN
xrsp1 VDDS rspm sky130_fd_pr__res_generic_po w=15 l=64.1
xrsp2 VDDS rspm sky130_fd_pr__res_generic_po w=15 l=64.1
xrsp3 rspm SNSP sky130_fd_pr__res_generic_po w=15 l=64.1
xrsp4 rspm SNSP sky130_fd_pr__res_generic_po w=15 l=64.1

* current strap
rstrapp VDDP VDDS sky130_fd_pr__res_generic_m1 w=31.9 l=1

.ends driver_core
