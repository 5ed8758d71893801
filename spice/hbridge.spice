* LOGIC CELLS
.subckt hb_inv a y vdd vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends hb_inv

.subckt hb_nand2 a b y vdd vss
xna y a m vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb m b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends hb_nand2

.subckt hb_nand3 a b c y vdd vss
xna y a m1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb m1 b m2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnc m2 c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc y c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends hb_nand3

.subckt hb_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa m a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb y b m vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends hb_nor2

* Non-inverting delay of about 4 ns at tt. Long-channel inverters charge
* 50 fF MIM loads at 70 to 120 uA (ID/W 0.07 and 0.23 mA/um at |VGS| 5,
* gm/ID tables, L 2).
.subckt hb_delay a y vdd vss
xn1 m a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 m a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1 m vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xn2 y m vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 y m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2 y vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends hb_delay

* Request is valid only while the control and its complement agree, so a
* pair caught mid-transition or inconsistent at power-up requests nothing.
.subckt hb_request x xb req reqb vdd vss
xinv x xn vdd vss hb_inv
xnor xb xn req vdd vss hb_nor2
xinvr req reqb vdd vss hb_inv
.ends hb_request

* SWITCH DRIVERS
* Contact and dump switches turn on at once and off after two delays, so the
* current always has a path when it is steered between dump and contact.
* The sequencer swaps the return on the same clock edge as it steers, so the
* dump must also outlast the single delay before the new return switch closes.
.subckt hb_drive_slowoff raw onb vdd vss
xdly1 raw rawm vdd vss hb_delay
xdly2 rawm rawd vdd vss hb_delay
xnor raw rawd onb vdd vss hb_nor2
.ends hb_drive_slowoff

* Return switches turn off at once and on after the delay.
.subckt hb_drive_slowon raw onb vdd vss
xdly raw rawd vdd vss hb_delay
xnand raw rawd onb vdd vss hb_nand2
.ends hb_drive_slowon

* H-BRIDGE
.subckt hbridge SRC SNK E_STIM E_RET SA SAB SC SCB SRH SRHB SRL SRLB DA DAB DC DCB VDD VSS

* input requests
xreqa SA SAB reqa reqan VDD VSS hb_request
xreqc SC SCB reqc reqcn VDD VSS hb_request
xreqh SRH SRHB reqh reqhn VDD VSS hb_request
xreql SRL SRLB reql reqln VDD VSS hb_request
xreqda DA DAB reqda reqdan VDD VSS hb_request
xreqdc DC DCB reqdc reqdcn VDD VSS hb_request

* contact interlock
* Each contact switch needs its own request, no request on the other one and
* the other one seen off at its gates.
xila reqa reqcn offc rawan VDD VSS hb_nand3
xinva rawan rawa VDD VSS hb_inv
xilc reqc reqan offa rawcn VDD VSS hb_nand3
xinvc rawcn rawc VDD VSS hb_inv

* return interlock
xilh reqh reqln offl rawhn VDD VSS hb_nand3
xinvh rawhn rawh VDD VSS hb_inv
xill reql reqhn offh rawln VDD VSS hb_nand3
xinvl rawln rawl VDD VSS hb_inv

* timing
xtima rawa onan VDD VSS hb_drive_slowoff
xtimc rawc oncn VDD VSS hb_drive_slowoff
xtimda reqda ondan VDD VSS hb_drive_slowoff
xtimdc reqdc ondcn VDD VSS hb_drive_slowoff
xtimh rawh onhn VDD VSS hb_drive_slowon
xtiml rawl onln VDD VSS hb_drive_slowon

* SA gate drive and off sense
xga onan gan VDD VSS hb_inv wn=4 wp=8
xgap1 onan gapm VDD VSS hb_inv wn=1 wp=2
xgap2 gapm gap VDD VSS hb_inv wn=8 wp=16
xsa1 gap gapn VDD VSS hb_inv
xsa2 gan gapn offa VDD VSS hb_nor2

* SC gate drive and off sense
xgc oncn gcn VDD VSS hb_inv wn=4 wp=8
xgcp1 oncn gcpm VDD VSS hb_inv wn=1 wp=2
* The PMOS of SC turns off slowly, in an estimated 20 to 30 ns. Its charge drains
* through the 1 kohm access resistance and does not kick E_STIM above VDD at
* the end of a closing cathodic phase, when E_STIM returns to VDD.
* 2 um at L 2 gives about 150 uA (ID/W 73 uA/um at VGS 5, gm/ID tables)
* into roughly 0.5 to 1 pF of switch gate.
xgcp2n gcp gcpm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgcp2p gcp gcpm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsc1 gcp gcpn VDD VSS hb_inv
xsc2 gcn gcpn offc VDD VSS hb_nor2

* SRH gate drive, low is on
xgh1 onhn ghm VDD VSS hb_inv wn=1 wp=2
xgh2 ghm gh VDD VSS hb_inv wn=8 wp=16
xsh1 gh ghi VDD VSS hb_inv
xsh2 ghi offh VDD VSS hb_inv

* SRL gate drive, high is on
xgl onln gl VDD VSS hb_inv wn=4 wp=8
xsl gl offl VDD VSS hb_inv

* dump gate drive
xgda ondan gda VDD VSS hb_inv wn=4 wp=8
xgdc1 ondcn gdcm VDD VSS hb_inv wn=1 wp=2
xgdc2 gdcm gdc VDD VSS hb_inv wn=8 wp=16

* SWITCHES
* Triode ron is about 1.8 kohm um for the NMOS and 5.4 kohm um for the PMOS
* at |VGS| 4.5 (ID/W 0.50 and 0.23 mA/um in saturation, gm/ID tables,
* L 0.5). The contact switches are transmission gates. Their resistance
* peaks at about 40 ohm with VDD at 4.5 V and the electrode near 3.2 V,
* where the body effect has nearly cut off the NMOS.

* SA, SRC to E_STIM
xsan E_STIM gan SRC VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xsap E_STIM gap SRC VDD sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=58 as=58 pd=411.6 ps=411.6

* SC, SNK to E_STIM
xscn E_STIM gcn SNK VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xscp E_STIM gcp SNK VDD sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=58 as=58 pd=411.6 ps=411.6

* SRH and SRL, E_RET to the rails
xsrh E_RET gh VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=15 ad=43.5 as=43.5 pd=308.7 ps=308.7
xsrl E_RET gl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48

* DA and DC dumps
xda SRC gda VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
xdc SNK gdc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=15 ad=43.5 as=43.5 pd=308.7 ps=308.7

.ends hbridge
