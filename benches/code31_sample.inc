* SUPPLIES
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
VREF vref_src 0 0.32
RREF vref_src vref 10

* CODE 31 FROM THE SEQUENCE START AT 5 US
VB b_src 0 PWL(0 0 5u 0 5.01u {vddl})
RB0 b_src b0 1k
RB1 b_src b1 1k
RB2 b_src b2 1k
RB3 b_src b3 1k
RB4 b_src b4 1k

* TIMING
* PHI1 rises 100 ns after the sequence starts, 16 cycles of 3.2 us follow,
* and TRK falls 2 us after the last PHI1.
VTRK trk_src 0 PWL(0 0 5u 0 5.01u {vddl} 57.1u {vddl} 57.11u 0)
VTRKB trkb_src 0 PWL(0 {vddl} 5u {vddl} 5.01u 0 57.1u 0 57.11u {vddl})
VPRE pre_src 0 PWL(0 {vdd} 5u {vdd} 5.01u 0)
VPREB preb_src 0 PWL(0 0 5u 0 5.01u {vdd})
VPHI1 phi1_src 0 PULSE(0 {vdd} 5.095u 10n 10n 1.99u 3.2u 16)
VPHI1B phi1b_src 0 PULSE({vdd} 0 5.095u 10n 10n 1.99u 3.2u 16)
VPHI2 phi2_src 0 PULSE(0 {vdd} 7.195u 10n 10n 0.99u 3.2u 16)
VPHI2B phi2b_src 0 PULSE({vdd} 0 7.195u 10n 10n 0.99u 3.2u 16)
RTRK trk_src trk 1k
RTRKB trkb_src trkb 1k
RPRE pre_src pre 1k
RPREB preb_src preb 1k
RPHI1 phi1_src phi1 1k
RPHI1B phi1b_src phi1b 1k
RPHI2 phi2_src phi2 1k
RPHI2B phi2b_src phi2b 1k

* DAC AND HOLDS
XDAC vref vin b0 b1 b2 b3 b4 vddl 0 dac_r2r
XSN vin vhn trk trkb vddl 0 sh_sink
XSF vin vhp phi1 phi1b phi2 phi2b pre preb vdd 0 vdd 0 sh_flying
