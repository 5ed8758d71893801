.subckt supply_guard VDDL VDD VSS RST RSTB OKL

* PULL-UP
* A stack of long PMOS with gates on VDDL sets about 0.2 uA at the trip
* point and less once VDDL is good. The last two devices are bypassed while
* RST is asserted, which raises the rising threshold for some hysteresis.
xpu1 p1 VDDL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu2 p2 VDDL p1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu3 p3 VDDL p2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu4 p4 VDDL p3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu5 p5 VDDL p4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu6 p6 VDDL p5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu7 p7 VDDL p6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu8 p8 VDDL p7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu9 p9 VDDL p8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu10 det VDDL p9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhys det RSTB p8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcdet det VDD sky130_fd_pr__cap_mim_m3_1 w=4 l=4  ; det follows a VDD ramp

* DETECTOR
* ID/W is 2.1 uA/um at VGS 1.2 (gm/ID table, L 4). Scaled to W/L 0.8/20 it
* matches the pull-up current near VDDL 1.2 V. Both stacks are long and of
* similar drive, so the threshold moves little with process and temperature.
xdet det VDDL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=20 ad=0.232 as=0.232 pd=2.18 ps=2.18

* OUTPUT
xi1n n1 det VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1p n1 det VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2n n2 n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p n2 n1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xorn RST n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xorp RST n1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xobn RSTB n2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xobp RSTB n2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RELEASE ON VDDL
* Thick-oxide inverter on VDDL, so that RST at 5 V can drive it. Its PMOS
* has at most VDDL of gate drive, and its gate sits up to 3.9 V above its
* source while RST is high, within the 5 V oxide.
xokn OKL RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xokp OKL RST VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends supply_guard
