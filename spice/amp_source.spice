.subckt amp_source INP FB OUT EN ENB IB VDD VSS

* BIAS MIRROR
* 5 uA per W 4, gm/ID 8, ID/W 1.25 uA/um (gm/ID table, L 2)
xbias IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail tail IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfeed clamp IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR
* 800 um2 each, so the kit's 8.2 mV um gives the pair 0.41 mV of offset at
* 1 sigma. 5 uA at gm/ID 8 (gm/ID table, L 4, ID/W scaled by L).
* The body effect at VSS keeps the pair saturated with the inputs a few mV
* below VDD.
xin1 x1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
xin2 d2 gfb tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16

* MIRROR LOAD
* 5 uA at gm/ID 7.5, ID/W 0.125 uA/um (gm/ID table, L 4, ID/W scaled by L).
* 400 um2 each, because the load's offset reaches the input almost whole.
* With the kit's 12 mV um it adds 0.80 mV, 0.89 mV at 1 sigma with the pair.
* A larger load puts its mirror pole near the loop's crossover.
xld1 d2 d2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
xld2 x1 d2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16

* FEEDBACK INPUT SELECT
* Break before make, so the held input is never joined to FB, which sits at
* VDDS while the output device is off. The FB switch closes a few ns after
* EN rises and opens at once when it falls. It is 1 um long and only as wide
* as the phase margin needs against the gate of the input pair, which keeps
* the leakage of the held input to a few pA at 85 C.
xselfb gfb selfbn FB VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselin gfb selinn INP VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* select delay
xdly1n endn EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xdly1p endn EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdly endn VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdly2n end endn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdly2p end endn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FB select, low while EN and its delayed copy are high
xfbna selfbn EN fbm VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbnb fbm end VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbpa selfbn EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbpb selfbn end VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INP select, low while EN and its delayed copy are low
xinna selin EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinnb selin end VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinpa inm EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinpb selin end inm VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinin selinn selin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinip selinn selin VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND STAGE
* 40 uA at the gate voltage of the mirror load, gm/ID 7, ID/W 1.7 uA/um
* (gm/ID table, L 1). The short driver keeps its channel charge small, since
* x1 has to supply it when the stage is enabled.
xdrv OUT x1 src6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16
xen6 src6 ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xen7 src7 EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpull OUT IB src7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPENSATION
xcc x1 mid sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xrz mid OUT VSS sky130_fd_pr__res_high_po w=1.41 l=20

* FIRST-STAGE PRESET
* While disabled, x1 is tied to the mirror gate, which is its level in
* regulation, so the input offset can't drive it towards a rail.
xpreset x1 EN d2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT CLAMP
* The disabled output sits on a replica of the output device carrying
* 1 uA, just below threshold, so a loop enabled at code 1 starts close to
* conduction instead of slewing down from VDD.
xrep clamp clamp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=300 l=1 nf=20 ad=87 as=87 pd=611.6 ps=611.6
* The clamp follows the delayed enable, so at disable the output holds
* while the FB switch opens.
xclamp OUT end clamp VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends amp_source
