.subckt amp_sink INP FB OUT EN ENB IB VDD VSS

* BIAS MIRROR
* 5 uA per W 10, gm/ID 8, ID/W 0.5 uA/um (gm/ID table, L 2)
xbias IB IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail tail IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfeed clamp IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* INPUT PAIR
* 784 um2 each, so the kit's 12 mV um gives the pair 0.61 mV of offset at
* 1 sigma. 5 uA at gm/ID 8 (gm/ID table, L 4, ID/W scaled by L). Bodies sit
* at VDD so the body effect lifts the tail node and keeps the pair saturated
* with the inputs a few mV above VSS.
xin1 x1 INP tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=56 l=14 nf=4 ad=16.24 as=16.24 pd=113.16 ps=113.16
xin2 d2 gfb tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=56 l=14 nf=4 ad=16.24 as=16.24 pd=113.16 ps=113.16

* MIRROR LOAD
* 5 uA at gm/ID 6, ID/W 0.25 uA/um (gm/ID table, L 4, ID/W scaled by L).
* 400 um2 each, because the load's offset reaches the input at 3/4. With
* the kit's 8.2 mV um it adds 0.43 mV, 0.75 mV at 1 sigma with the pair.
xld1 d2 d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xld2 x1 d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* FEEDBACK INPUT SELECT
* Break before make, so the held input is never joined to FB, which sits at
* VSS while the output device is off. The FB switch closes a few ns after
* EN rises and opens at once when it falls. It is 1 um long and only as wide
* as the phase margin needs against the gate of the input pair, which keeps
* the leakage of the held input to a few pA at 85 C.
xselfb gfb selfb FB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselin gfb selin INP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* select delay
xdly1n endn EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xdly1p endn EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdly endn VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdly2n end endn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdly2p end endn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FB select, EN and its delayed copy
xfbna selfbn EN fbm VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbnb fbm end VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbpa selfbn EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbpb selfbn end VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbin selfb selfbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbip selfb selfbn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INP select, neither EN nor its delayed copy
xinna selin EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinnb selin end VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinpa inm EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinpb selin end inm VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SECOND STAGE
* 40 uA at the gate voltage of the mirror load, gm/ID 6, ID/W 2.5 uA/um
* (gm/ID table, L 2). The short driver keeps its channel charge small, since
* x1 has to supply it when the stage is enabled.
xdrv OUT x1 src6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xen6 src6 EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xen7 src2 ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpull OUT IB src2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* COMPENSATION
xcc x1 mid sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xrz mid OUT VSS sky130_fd_pr__res_high_po w=1.41 l=20

* FIRST-STAGE PRESET
* While disabled, x1 is tied to the mirror gate, which is its level in
* regulation. Left free, the input offset drove it towards a rail, and at
* code 1 the loop then took more than 5 us to recover.
xpreset x1 ENB d2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT CLAMP
* The disabled output sits on a replica of the output device carrying
* 1 uA, just below threshold, so a loop enabled at code 1 starts close to
* conduction instead of slewing up from VSS.
xrep clamp clamp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 nf=10 ad=58 as=58 pd=405.8 ps=405.8
* The clamp follows the delayed enable, so at disable the output holds for
* some tens of ns while the FB switch opens. Clamped at once, FB fell before
* the switch opened and the held node took 14 mV in the drawn core.
xclamp OUT endn clamp VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends amp_sink
