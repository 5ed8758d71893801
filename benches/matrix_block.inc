* contact matrix of the block benches: the E0 and case cells whole, the other seven as their switches
* The seven idle switches keep the loading of SRC, SNK and the contacts. The
* bench drives the shared controls (CAB and CCB low, CH and CL high to
* close), the soft return gates (GHS low, GLS high), the dump gates (GDA and
* GDAS high, GDC and GDCS low) and the E0 and case masks (S0 high and SB0 low
* for STIM, RB0 and RB8 low for RET).
.include ../spice/contact_matrix.spice

.subckt matrix_block SRC SNK E0 E1 E2 E3 E4 E5 E6 E7 CASE CAB CCB CH CL GHS GLS GDA GDC GDAS GDCS
+ S0 SB0 RB0 RB8 VDD VSS
Xgate0 CAB CCB CH CL S0 SB0 RB0 gan0 gap0 gcn0 gcp0 gh0 gl0 rsel0 rselb0 VDD VSS contact_gate
Xswitch0 E0 SRC SNK gan0 gap0 gcn0 gcp0 gh0 gl0 GHS GLS rsel0 rselb0 VDD VSS contact_switch
Xgate8 CH CL VSS RB8 gh8 gl8 rsel8 rselb8 VDD VSS return_gate
Xswitch8 CASE gh8 gl8 GHS GLS rsel8 rselb8 VDD VSS return_switch
Xidle1 E1 SRC SNK VSS VDD VSS VDD VDD VSS GHS GLS VSS VDD VDD VSS contact_switch
Xidle2 E2 SRC SNK VSS VDD VSS VDD VDD VSS GHS GLS VSS VDD VDD VSS contact_switch
Xidle3 E3 SRC SNK VSS VDD VSS VDD VDD VSS GHS GLS VSS VDD VDD VSS contact_switch
Xidle4 E4 SRC SNK VSS VDD VSS VDD VDD VSS GHS GLS VSS VDD VDD VSS contact_switch
Xidle5 E5 SRC SNK VSS VDD VSS VDD VDD VSS GHS GLS VSS VDD VDD VSS contact_switch
Xidle6 E6 SRC SNK VSS VDD VSS VDD VDD VSS GHS GLS VSS VDD VDD VSS contact_switch
Xidle7 E7 SRC SNK VSS VDD VSS VDD VDD VSS GHS GLS VSS VDD VDD VSS contact_switch
Xdumps SRC SNK GDA GDC GDAS GDCS VDD VSS matrix_dumps
.ends matrix_block
