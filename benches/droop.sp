* Droop of both held voltages over 1 ms after one sample sequence at code 31
.include matrix_block.inc
.include contacts.inc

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
* Same sequence as the hold bench. The last TRK corner at 61.3 us, 5 us after
* the sequence, is only there to put a time point on the start of the droop.
VTRK trk_src 0 PWL(0 0 5u 0 5.01u {vddl} 57.1u {vddl} 57.11u 0 61.3u 0)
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

* NEXT STAGE, BOTH LOOPS IDLE
* The holds see the amplifier inputs of the core with both loops disabled, as
* between pulses, and the core sees the contact matrix with every contact
* and return switch open and both loop nodes parked in their dumps.
Ibias vdd ibias 10u
Xbias ibias ibn ibp vdd 0 vdd 0 bias
Vhigh high 0 {vdd}
Roff 0 off 1k
Ron high offb 1k
Xcore vhn vhp snk src off offb off offb ibn ibp vdd 0 vdd 0
+ vdd 0 snsn snsn snsp snsp core_gn core_gp driver_core
Xmatrix src snk e_stim e1 e2 e3 e4 e5 e6 e7 e_ret
+ offb offb off off offb off offb off offb off offb off offb off vdd 0 matrix_block
Xothers e1 e2 e3 e4 e5 e6 e7 e_ret other_contacts
Raccess e_stim e_double 1k
Rfaradaic e_double e_ret 10k
Cdouble e_double e_ret 100n

* Gear with a tight charge tolerance, as in the hold bench. The default gmin
* of 1 pS across every junction leaks more than the devices do at 27 C, so
* it is lowered to 1 fS.
.option method=gear chgtol=1e-17 gmin=1e-15

.control
set num_threads=1
save v(vdd) v(vhp) v(vhn)
tran 10n 1061.3u 0 5u

* first time point at or after 61.3 us
let before = time lt 61.3u
let start = mean(before) * length(before)
let last = length(time) - 1
let sink_mv = abs(v(vhn)[last] - v(vhn)[start]) * 1000
let source_mv = abs((v(vdd)[last] - v(vhp)[last]) - (v(vdd)[start] - v(vhp)[start])) * 1000
print time[start]
print sink_mv
print source_mv
.endc
.end
