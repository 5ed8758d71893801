.include contact_gate.spice
.include contact_switch.spice

* LOGIC CELLS
.subckt cm_inv a y vdd vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends cm_inv

.subckt cm_nand2 a b y vdd vss
xna y a m vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb m b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cm_nand2

.subckt cm_nand3 a b c y vdd vss
xna y a m1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb m1 b m2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnc m2 c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc y c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cm_nand3

.subckt cm_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa m a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb y b m vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cm_nor2

* Non-inverting delay of about 4 ns at tt. Long-channel inverters charge
* 50 fF MIM loads at 70 to 120 uA (ID/W 0.07 and 0.23 mA/um at |VGS| 5,
* gm/ID tables, L 2).
.subckt cm_delay a y vdd vss
xn1 m a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 m a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1 m vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xn2 y m vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 y m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2 y vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends cm_delay

* Delay of about 80 ns at tt on the falling edge only. An L 20 PMOS charges
* 100 fF (ID/W about 7 uA/um at |VGS| 5, gm/ID tables, scaled from L 2).
.subckt cm_slowfall a y vdd vss
xn m a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp m a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc m vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xi m y vdd vss cm_inv
.ends cm_slowfall


* Request is valid only while the control and its complement agree, so a
* pair caught mid-transition or inconsistent at power-up requests nothing.
.subckt cm_request x xb req reqb vdd vss
xinv x xn vdd vss cm_inv
xnor xb xn req vdd vss cm_nor2
xinvr req reqb vdd vss cm_inv
.ends cm_request

* Release is the valid off state of a pair, as held by the shifters in reset.
.subckt cm_release x xb rel vdd vss
xinv xb xbn vdd vss cm_inv
xnor x xbn rel vdd vss cm_nor2
.ends cm_release

* SWITCH DRIVERS
* A contact switch closes once its main dump is seen off and opens after two
* delays, so the loop current always has a path through the soft dump.
.subckt cm_drive_contact raw dumpoff onb vdd vss
xgate raw dumpoff gaten vdd vss cm_nand2
xgatei gaten gated vdd vss cm_inv
xdly1 gated gatedm vdd vss cm_delay
xdly2 gatedm gatedd vdd vss cm_delay
xnor gated gatedd onb vdd vss cm_nor2
.ends cm_drive_contact

* The soft dump holds while the loop is dumped or parked and until two
* delays after its contact is seen on. The main dump closes one delay after
* the contact is seen off and opens at once.
.subckt cm_drive_dump dump contacton contactoff softb mainb vdd vss
xcd1 contacton cond1 vdd vss cm_delay
xcd2 cond1 cond2 vdd vss cm_delay
xcd2i cond2 cond2n vdd vss cm_inv
xsoft dump cond2n softb vdd vss cm_nor2
xmainon mainb mainon vdd vss cm_inv
xhold contactoff mainon holdn vdd vss cm_nor2
xdumpn dump dumpn vdd vss cm_inv
xready holdn dumpn ready vdd vss cm_nor2
xdly ready readyd vdd vss cm_delay
xmain dump readyd mainb vdd vss cm_nand2
.ends cm_drive_dump

* Return switches open after a lag of four inverters. The soft return closes
* one delay after its request once a contact is seen on, and the main return
* one delay after the soft dump of the loop is seen off. Both then hold until
* the return is released. A return released with the other one idle keeps
* its soft return for about 80 ns after the main one opens, so the channel
* charge of the main switch leaves through it instead of lifting a contact
* that is left floating.
.subckt cm_drive_return raw contacton dumpoff idle softb mainb vdd vss
* lag
xlag1 raw lag1 vdd vss cm_inv
xlag2 lag1 lag2 vdd vss cm_inv
xlag3 lag2 lag3 vdd vss cm_inv
xlag4 lag3 rawl vdd vss cm_inv
xdly1 raw rawd1 vdd vss cm_delay
xrawd1n rawd1 rawd1n vdd vss cm_inv
xsofton softb softon vdd vss cm_inv
xshold contacton softon sholdn vdd vss cm_nor2
xsready sholdn rawd1n sready vdd vss cm_nor2
xsoft rawl sready softa vdd vss cm_nand2
xslow rawl rawslow vdd vss cm_slowfall
xlinger idle rawslow softon softh vdd vss cm_nand3
xsoftn softa softh softbn vdd vss cm_nand2
xsoftb softbn softb vdd vss cm_inv
xmainon mainb mainon vdd vss cm_inv
xhold dumpoff mainon holdn vdd vss cm_nor2
xsoftbi softb softbn vdd vss cm_inv
xsoftn softbn softoffb vdd vss cm_inv
xready holdn softoffb ready vdd vss cm_nor2
xdly2 ready readyd vdd vss cm_delay
xmain rawl readyd mainb vdd vss cm_nand2
.ends cm_drive_return

* DUMPS
* Each soft dump is a 10 um NMOS or 20 um PMOS in series with 29 squares of
* generic poly, 1.6 kohm in all. At a phase end the soft dump takes the loop
* current without driving the contact backwards, which needs more than the
* electrode voltage over the loop current, about 1.0 kohm. At 1.6 kohm the
* loop node stays above 1.7 V at ss_cold while the soft dump carries the
* whole loop current.
.subckt matrix_dumps SRC SNK GDA GDC GDAS GDCS VDD VSS
xdas rdas GDAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrdas SRC rdas sky130_fd_pr__res_generic_po w=2 l=58
xdcs rdcs GDCS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xrdcs SNK rdcs sky130_fd_pr__res_generic_po w=2 l=58
xda SRC GDA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
xdc SNK GDC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=15 ad=43.5 as=43.5 pd=308.7 ps=308.7
.ends matrix_dumps

* CONTACT MATRIX
.subckt contact_matrix SRC SNK E0 E1 E2 E3 E4 E5 E6 E7 CASE
+ SA SAB SC SCB SRH SRHB SRL SRLB DA DAB DC DCB DIS DISB
+ S0 S1 S2 S3 S4 S5 S6 S7 SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7
+ RB0 RB1 RB2 RB3 RB4 RB5 RB6 RB7 RB8 VDD VSS

* input requests
xreqa SA SAB reqa reqan VDD VSS cm_request
xreqc SC SCB reqc reqcn VDD VSS cm_request
xreqh SRH SRHB reqh reqhn VDD VSS cm_request
xreql SRL SRLB reql reqln VDD VSS cm_request
xreqda DA DAB reqda reqdan VDD VSS cm_request
xreqdc DC DCB reqdc reqdcn VDD VSS cm_request
xreqdis DIS DISB reqdis reqdisn VDD VSS cm_request
xrela SA SAB rela VDD VSS cm_release
xrelc SC SCB relc VDD VSS cm_release

* parking
* A loop whose contact switch is released stays in its dump, so the loop
* node never floats at a rail where the switching edges could kick it past.
xparka reqda rela parkan VDD VSS cm_nor2
xparkai parkan dumpa VDD VSS cm_inv
xparkc reqdc relc parkcn VDD VSS cm_nor2
xparkci parkcn dumpc VDD VSS cm_inv

* contact interlock
* Each contact control needs its own request, no request on the other one and
* the other one seen off at the replica gates.
xila reqa reqcn offc rawan VDD VSS cm_nand3
xinva rawan rawa VDD VSS cm_inv
xilc reqc reqan offa rawcn VDD VSS cm_nand3
xinvc rawcn rawc VDD VSS cm_inv
xona offa ona VDD VSS cm_inv
xonc offc onc VDD VSS cm_inv
xcon offa offc conn VDD VSS cm_nand2
xconi conn conin VDD VSS cm_inv

* return interlock
* A return that is being swapped for the other one stays closed until the
* new contact control is seen on, so the return is never left floating on
* its rail. The hold is cleared once neither return has been requested for
* two delays, which a swap never lasts, so a released return opens.
xilh reqh reqln offl rawhn VDD VSS cm_nand3
xinvh rawhn rawhr VDD VSS cm_inv
xill reql reqhn offh rawln VDD VSS cm_nand3
xinvl rawln rawlr VDD VSS cm_inv
xidle reqh reql idle VDD VSS cm_nor2
xidled1 idle idled1 VDD VSS cm_delay
xidled2 idled1 idled2 VDD VSS cm_delay
xclear idle idled2 clearn VDD VSS cm_nand2
xholdh onh conin clearn holdhn VDD VSS cm_nand3
xrawhr rawhr rawhrn VDD VSS cm_inv
xrawh rawhrn holdhn rawh VDD VSS cm_nand2
xholdl onl conin clearn holdln VDD VSS cm_nand3
xrawlr rawlr rawlrn VDD VSS cm_inv
xrawl rawlrn holdln rawl VDD VSS cm_nand2

* discharge
* DIS closes the RL switches of the contacts in RET only while SA, SC and
* RH are seen off, and SRH waits for those RL switches to be seen off.
xdisok reqdis conin offh disokn VDD VSS cm_nand3

* timing
xtima rawa offdas onan VDD VSS cm_drive_contact
xtimc rawc offdcs oncn VDD VSS cm_drive_contact
xtimda dumpa ona offas ondasn ondan VDD VSS cm_drive_dump
xtimdc dumpc onc offcs ondcsn ondcn VDD VSS cm_drive_dump
xtimh rawh conn offdcso idle onhsn onhn VDD VSS cm_drive_return
xtiml rawl conn offdaso idle onlsn onln VDD VSS cm_drive_return

* shared controls
* Each drives the gates of every cell and of the replica.
xcab1 onan cabm VDD VSS cm_inv wn=2 wp=4
xcab2 cabm cab VDD VSS cm_inv wn=6 wp=12
xccb1 oncn ccbm VDD VSS cm_inv wn=2 wp=4
xccb2 ccbm ccb VDD VSS cm_inv wn=6 wp=12
xch onhn ch VDD VSS cm_inv wn=4 wp=8
xcl0 onln disokn cl0 VDD VSS cm_nand2
xcl1 cl0 cl1 VDD VSS cm_inv
xcl2 cl1 cl VDD VSS cm_inv wn=2 wp=4

* soft return gates, shared
* The soft switches of the nine cells hang on GHS and GLS, so their drives
* are nine times those of the single bridge and keep its edges.
xghs1 onhsn ghsm VDD VSS cm_inv wn=4 wp=8
xghs2n ghs ghsm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
xghs2p ghs ghsm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.78 l=0.5 ad=1.1 as=1.1 pd=8.34 ps=8.34
xgls1 onlsn glsm1 VDD VSS cm_inv
xgls2 glsm1 glsm2 VDD VSS cm_inv wn=4 wp=8
xglsp gls glsm2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
xglsn gls glsm2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.78 l=0.5 ad=1.1 as=1.1 pd=8.34 ps=8.34


* REPLICA
* The interlocks sense a replica cell instead of the nine cells. Its gate
* loads are MIM capacitors half as large again as the switch gates, so the
* replica switches later than any cell and every interlock that waits on it
* keeps its order.
xrepc cab ccb ch cl VDD VSS VSS gan gap gcn gcp repgh repgl repsel repselb VDD VSS contact_gate
xrepr ch cl VSS VSS gh gl repsel2 repselb2 VDD VSS return_gate
xcgan gan VSS sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
xcgap gap VSS sky130_fd_pr__cap_mim_m3_1 w=18.2 l=18.2
xcgcn gcn VSS sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
xcgcp gcp VSS sky130_fd_pr__cap_mim_m3_1 w=18.2 l=18.2
xcgh gh VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcgl gl VSS sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2

* SA off sense
xsa1 gap gapn VDD VSS cm_inv
xsa2 gan gapn offa VDD VSS cm_nor2

* SC off sense
xsc1 gcp gcpn VDD VSS cm_inv
xsc2 gcn gcpn offc VDD VSS cm_nor2

* strict contact off sense
* Skewed inverters see a contact gate only near its far rail. The PMOS gate
* of SC is sensed against an L 8 pull-down, which trips about 1 V below VDD,
* so the main dump cannot pull SNK to VDD through a PMOS that is still
* turning off.
xsans gan sanoff VDD VSS cm_inv wn=4 wp=0.42
xsansi sanoff sanoffn VDD VSS cm_inv
xsaps gap sapoffn VDD VSS cm_inv wn=0.42 wp=8
xsas sanoffn sapoffn offas VDD VSS cm_nor2
xscns gcn scnoff VDD VSS cm_inv wn=4 wp=0.42
xscnsi scnoff scnoffn VDD VSS cm_inv
xscpsp scpoffn gcp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xscpsn scpoffn gcp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xscs scnoffn scpoffn offcs VDD VSS cm_nor2

* return off sense
xsh1 gh ghs offhn VDD VSS cm_nand2
xsh2 offhn offh VDD VSS cm_inv
xonh offh onh VDD VSS cm_inv
xsl gl gls offl VDD VSS cm_nor2
xonl offl onl VDD VSS cm_inv

* dump gate drive
* The main dumps open over 5 to 7 ns and close over 7 to 12 ns through L 2
* devices (ID/W 0.07 and 0.23 mA/um, gm/ID tables), so the loop node moves
* slowly and does not kick a floating contact past the rail.
xgdap gda ondan VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdan gda ondan VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgdc1 ondcn gdcm VDD VSS cm_inv wn=1 wp=2
xgdcn gdc gdcm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgdcp gdc gdcm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgdas ondasn gdas VDD VSS cm_inv wn=2 wp=4
xgdcs1 ondcsn gdcsm VDD VSS cm_inv
xgdcs2 gdcsm gdcs VDD VSS cm_inv wn=2 wp=4

* dump off sense
* Main dumps are seen off near the far rail, where they have stopped
* conducting, and the soft dumps at mid-rail.
xsda gda offdas VDD VSS cm_inv wn=4 wp=0.42
xsdc gdc offdcn VDD VSS cm_inv wn=0.42 wp=8
xsdci offdcn offdcs VDD VSS cm_inv
xsdas gdas offdaso VDD VSS cm_inv
xsdcs gdcs offdcson VDD VSS cm_inv
xsdcsi offdcson offdcso VDD VSS cm_inv

xdumps SRC SNK gda gdc gdas gdcs VDD VSS matrix_dumps

* CONTACT CELLS
xgate0 cab ccb ch cl S0 SB0 RB0 gan0 gap0 gcn0 gcp0 gh0 gl0 rsel0 rselb0 VDD VSS contact_gate
xswitch0 E0 SRC SNK gan0 gap0 gcn0 gcp0 gh0 gl0 ghs gls rsel0 rselb0 VDD VSS contact_switch
xgate1 cab ccb ch cl S1 SB1 RB1 gan1 gap1 gcn1 gcp1 gh1 gl1 rsel1 rselb1 VDD VSS contact_gate
xswitch1 E1 SRC SNK gan1 gap1 gcn1 gcp1 gh1 gl1 ghs gls rsel1 rselb1 VDD VSS contact_switch
xgate2 cab ccb ch cl S2 SB2 RB2 gan2 gap2 gcn2 gcp2 gh2 gl2 rsel2 rselb2 VDD VSS contact_gate
xswitch2 E2 SRC SNK gan2 gap2 gcn2 gcp2 gh2 gl2 ghs gls rsel2 rselb2 VDD VSS contact_switch
xgate3 cab ccb ch cl S3 SB3 RB3 gan3 gap3 gcn3 gcp3 gh3 gl3 rsel3 rselb3 VDD VSS contact_gate
xswitch3 E3 SRC SNK gan3 gap3 gcn3 gcp3 gh3 gl3 ghs gls rsel3 rselb3 VDD VSS contact_switch
xgate4 cab ccb ch cl S4 SB4 RB4 gan4 gap4 gcn4 gcp4 gh4 gl4 rsel4 rselb4 VDD VSS contact_gate
xswitch4 E4 SRC SNK gan4 gap4 gcn4 gcp4 gh4 gl4 ghs gls rsel4 rselb4 VDD VSS contact_switch
xgate5 cab ccb ch cl S5 SB5 RB5 gan5 gap5 gcn5 gcp5 gh5 gl5 rsel5 rselb5 VDD VSS contact_gate
xswitch5 E5 SRC SNK gan5 gap5 gcn5 gcp5 gh5 gl5 ghs gls rsel5 rselb5 VDD VSS contact_switch
xgate6 cab ccb ch cl S6 SB6 RB6 gan6 gap6 gcn6 gcp6 gh6 gl6 rsel6 rselb6 VDD VSS contact_gate
xswitch6 E6 SRC SNK gan6 gap6 gcn6 gcp6 gh6 gl6 ghs gls rsel6 rselb6 VDD VSS contact_switch
xgate7 cab ccb ch cl S7 SB7 RB7 gan7 gap7 gcn7 gcp7 gh7 gl7 rsel7 rselb7 VDD VSS contact_gate
xswitch7 E7 SRC SNK gan7 gap7 gcn7 gcp7 gh7 gl7 ghs gls rsel7 rselb7 VDD VSS contact_switch
xgate8 ch cl VSS RB8 gh8 gl8 rsel8 rselb8 VDD VSS return_gate
xswitch8 CASE gh8 gl8 ghs gls rsel8 rselb8 VDD VSS return_switch
.ends contact_matrix
