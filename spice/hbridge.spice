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

* Release is the valid off state of a pair, as held by the shifters in reset.
.subckt hb_release x xb rel vdd vss
xinv xb xbn vdd vss hb_inv
xnor x xbn rel vdd vss hb_nor2
.ends hb_release

* SWITCH DRIVERS
* A contact switch closes once its main dump is seen off and opens after two
* delays, so the loop current always has a path through the soft dump.
.subckt hb_drive_contact raw dumpoff onb vdd vss
xgate raw dumpoff gaten vdd vss hb_nand2
xgatei gaten gated vdd vss hb_inv
xdly1 gated gatedm vdd vss hb_delay
xdly2 gatedm gatedd vdd vss hb_delay
xnor gated gatedd onb vdd vss hb_nor2
.ends hb_drive_contact

* The soft dump holds while the loop is dumped or parked and until two
* delays after its contact is seen on. The main dump closes one delay after
* the contact is seen off and opens at once.
.subckt hb_drive_dump dump contacton contactoff softb mainb vdd vss
xcd1 contacton cond1 vdd vss hb_delay
xcd2 cond1 cond2 vdd vss hb_delay
xcd2i cond2 cond2n vdd vss hb_inv
xsoft dump cond2n softb vdd vss hb_nor2
xmainon mainb mainon vdd vss hb_inv
xhold contactoff mainon holdn vdd vss hb_nor2
xdumpn dump dumpn vdd vss hb_inv
xready holdn dumpn ready vdd vss hb_nor2
xdly ready readyd vdd vss hb_delay
xmain dump readyd mainb vdd vss hb_nand2
.ends hb_drive_dump

* Return switches open after a lag of four inverters. The soft return closes
* one delay after its request once a contact is seen on, and the main return
* one delay after the soft dump of the loop is seen off. Both then hold until
* the return is released.
.subckt hb_drive_return raw contacton dumpoff softb mainb vdd vss
* lag
xlag1 raw lag1 vdd vss hb_inv
xlag2 lag1 lag2 vdd vss hb_inv
xlag3 lag2 lag3 vdd vss hb_inv
xlag4 lag3 rawl vdd vss hb_inv
xdly1 raw rawd1 vdd vss hb_delay
xrawd1n rawd1 rawd1n vdd vss hb_inv
xsofton softb softon vdd vss hb_inv
xshold contacton softon sholdn vdd vss hb_nor2
xsready sholdn rawd1n sready vdd vss hb_nor2
xsoft rawl sready softb vdd vss hb_nand2
xmainon mainb mainon vdd vss hb_inv
xhold dumpoff mainon holdn vdd vss hb_nor2
xsoftbi softb softbn vdd vss hb_inv
xsoftn softbn softoffb vdd vss hb_inv
xready holdn softoffb ready vdd vss hb_nor2
xdly2 ready readyd vdd vss hb_delay
xmain rawl readyd mainb vdd vss hb_nand2
.ends hb_drive_return

* H-BRIDGE
.subckt hbridge SRC SNK E_STIM E_RET SA SAB SC SCB SRH SRHB SRL SRLB DA DAB DC DCB VDD VSS

* input requests
xreqa SA SAB reqa reqan VDD VSS hb_request
xreqc SC SCB reqc reqcn VDD VSS hb_request
xreqh SRH SRHB reqh reqhn VDD VSS hb_request
xreql SRL SRLB reql reqln VDD VSS hb_request
xreqda DA DAB reqda reqdan VDD VSS hb_request
xreqdc DC DCB reqdc reqdcn VDD VSS hb_request
xrela SA SAB rela VDD VSS hb_release
xrelc SC SCB relc VDD VSS hb_release

* parking
* A loop whose contact switch is released stays in its dump, so the loop
* node never floats at a rail where the switching edges could kick it past.
xparka reqda rela parkan VDD VSS hb_nor2
xparkai parkan dumpa VDD VSS hb_inv
xparkc reqdc relc parkcn VDD VSS hb_nor2
xparkci parkcn dumpc VDD VSS hb_inv

* contact interlock
* Each contact switch needs its own request, no request on the other one and
* the other one seen off at its gates.
xila reqa reqcn offc rawan VDD VSS hb_nand3
xinva rawan rawa VDD VSS hb_inv
xilc reqc reqan offa rawcn VDD VSS hb_nand3
xinvc rawcn rawc VDD VSS hb_inv
xona offa ona VDD VSS hb_inv
xonc offc onc VDD VSS hb_inv
xcon offa offc conn VDD VSS hb_nand2
xconi conn conin VDD VSS hb_inv

* return interlock
* A return that is being swapped stays closed until the new contact switch
* is seen on, so the return is never left floating on its rail.
xilh reqh reqln offl rawhn VDD VSS hb_nand3
xinvh rawhn rawhr VDD VSS hb_inv
xill reql reqhn offh rawln VDD VSS hb_nand3
xinvl rawln rawlr VDD VSS hb_inv
xholdh onh conin holdhn VDD VSS hb_nand2
xrawhr rawhr rawhrn VDD VSS hb_inv
xrawh rawhrn holdhn rawh VDD VSS hb_nand2
xholdl onl conin holdln VDD VSS hb_nand2
xrawlr rawlr rawlrn VDD VSS hb_inv
xrawl rawlrn holdln rawl VDD VSS hb_nand2

* timing
xtima rawa offdas onan VDD VSS hb_drive_contact
xtimc rawc offdcs oncn VDD VSS hb_drive_contact
xtimda dumpa ona offas ondasn ondan VDD VSS hb_drive_dump
xtimdc dumpc onc offcs ondcsn ondcn VDD VSS hb_drive_dump
xtimh rawh conn offdcso onhsn onhn VDD VSS hb_drive_return
xtiml rawl conn offdaso onlsn onln VDD VSS hb_drive_return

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

* strict contact off sense
* Skewed inverters see a contact gate only near its far rail. The PMOS gate
* of SC is sensed by a replica against an L 8 pull-down, which trips about
* 1 V below VDD, so the main dump cannot pull SNK to VDD through a PMOS that
* is still turning off.
xsans gan sanoff VDD VSS hb_inv wn=4 wp=0.42
xsansi sanoff sanoffn VDD VSS hb_inv
xsaps gap sapoffn VDD VSS hb_inv wn=0.42 wp=8
xsas sanoffn sapoffn offas VDD VSS hb_nor2
xscns gcn scnoff VDD VSS hb_inv wn=4 wp=0.42
xscnsi scnoff scnoffn VDD VSS hb_inv
xscpsp scpoffn gcp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xscpsn scpoffn gcp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xscs scnoffn scpoffn offcs VDD VSS hb_nor2

* SRH gate drive, low is on
* The return switches open over 1 to 2 ns through narrow pull-ups and
* pull-downs, so their gate charge leaves through the contact that is by then
* closed instead of kicking E_RET past its rail.
xgh1 onhn ghm VDD VSS hb_inv wn=1 wp=2
xgh2n gh ghm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgh2p gh ghm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xghs1 onhsn ghsm VDD VSS hb_inv
xghs2n ghs ghsm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xghs2p ghs ghsm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsh1 gh ghs offhn VDD VSS hb_nand2
xsh2 offhn offh VDD VSS hb_inv
xonh offh onh VDD VSS hb_inv

* SRL gate drive, high is on
xglp gl onln VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgln gl onln VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xglsp gls onlsn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xglsn gls onlsn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsl gl gls offl VDD VSS hb_nor2
xonl offl onl VDD VSS hb_inv

* dump gate drive
* The main dumps open over 5 to 7 ns and close over 7 to 12 ns through L 2
* devices (ID/W 0.07 and 0.23 mA/um, gm/ID tables), so the loop node moves
* slowly and does not kick a floating contact past the rail.
xgdap gda ondan VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdan gda ondan VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgdc1 ondcn gdcm VDD VSS hb_inv wn=1 wp=2
xgdcn gdc gdcm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgdcp gdc gdcm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgdas ondasn gdas VDD VSS hb_inv wn=2 wp=4
xgdcs1 ondcsn gdcsm VDD VSS hb_inv
xgdcs2 gdcsm gdcs VDD VSS hb_inv wn=2 wp=4

* dump off sense
* Main dumps are seen off near the far rail, where they have stopped
* conducting, and the soft dumps at mid-rail.
xsda gda offdas VDD VSS hb_inv wn=4 wp=0.42
xsdc gdc offdcn VDD VSS hb_inv wn=0.42 wp=8
xsdci offdcn offdcs VDD VSS hb_inv
xsdas gdas offdaso VDD VSS hb_inv
xsdcs gdcs offdcson VDD VSS hb_inv
xsdcsi offdcson offdcso VDD VSS hb_inv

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

* SOFT RETURNS AND DUMPS
* Each is a 20 um PMOS or 10 um NMOS in series with 29 squares of generic
* poly, 1.6 kohm in all. At a closing edge the electrode holds up to 1.65 V
* against the new return, so at 1.6 mA the contact ends within 20 mV of that
* rail. The loop reaches the contact through its soft dump and the soft
* return first, and the contact approaches that level from inside the rails.
* At a phase end the soft dump takes the loop current without driving the
* electrode backwards, which needs more than the electrode voltage over the
* loop current, about 1.0 kohm. At 1.6 kohm the loop node stays above 1.7 V
* at ss_cold while the soft dump carries the whole loop current.
xsrhs rhs ghs VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xrhs E_RET rhs sky130_fd_pr__res_generic_po w=2 l=58
xsrls rls gls VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrls E_RET rls sky130_fd_pr__res_generic_po w=2 l=58

xdas rdas gdas VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrdas SRC rdas sky130_fd_pr__res_generic_po w=2 l=58
xdcs rdcs gdcs VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xrdcs SNK rdcs sky130_fd_pr__res_generic_po w=2 l=58

* DA and DC dumps
xda SRC gda VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
xdc SNK gdc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=15 ad=43.5 as=43.5 pd=308.7 ps=308.7

.ends hbridge
