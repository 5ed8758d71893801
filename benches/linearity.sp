* Sink and source current against code, DAC, holds, core and bridge, 32 codes
* Each code gets a window of 25 us: the bits change, four flying-capacitor
* cycles carry the one-LSB step onto the holds (residue 0.2^4 of an LSB), then
* the sink loop and the source loop each regulate onto the contact for 5 us.

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
Vhigh high 0 {vdd}
Vref vref_source 0 0.32
Rref vref_source vref 10
Ibias vdd ibias 10u
Vcontact contact 0 {vdd/2}

* CODE COUNTER
* Bit i toggles every 2^i windows.
Vb0 b0_source 0 PULSE(0 {vddl} 25u 10n 10n 24.99u 50u)
Vb1 b1_source 0 PULSE(0 {vddl} 50u 10n 10n 49.99u 100u)
Vb2 b2_source 0 PULSE(0 {vddl} 100u 10n 10n 99.99u 200u)
Vb3 b3_source 0 PULSE(0 {vddl} 200u 10n 10n 199.99u 400u)
Vb4 b4_source 0 PULSE(0 {vddl} 400u 10n 10n 399.99u 800u)

* SAMPLE TIMING, REPEATED EVERY WINDOW
Vtrk trk_source 0 PULSE(0 {vddl} 0.1u 10n 10n 13.79u 25u)
Vtrkb trkb_source 0 PULSE({vddl} 0 0.1u 10n 10n 13.79u 25u)
Vphi1 phi1_source 0 PWL(0 0 0.3u 0 0.31u {vdd} 2.3u {vdd} 2.31u 0 3.5u 0 3.51u {vdd}
+ 5.5u {vdd} 5.51u 0 6.7u 0 6.71u {vdd} 8.7u {vdd} 8.71u 0 9.9u 0 9.91u {vdd}
+ 11.9u {vdd} 11.91u 0 25u 0) r=0
Vphi1b phi1b_source 0 PWL(0 {vdd} 0.3u {vdd} 0.31u 0 2.3u 0 2.31u {vdd} 3.5u {vdd} 3.51u 0
+ 5.5u 0 5.51u {vdd} 6.7u {vdd} 6.71u 0 8.7u 0 8.71u {vdd} 9.9u {vdd} 9.91u 0
+ 11.9u 0 11.91u {vdd} 25u {vdd}) r=0
Vphi2 phi2_source 0 PWL(0 0 2.4u 0 2.41u {vdd} 3.4u {vdd} 3.41u 0 5.6u 0 5.61u {vdd}
+ 6.6u {vdd} 6.61u 0 8.8u 0 8.81u {vdd} 9.8u {vdd} 9.81u 0 12u 0 12.01u {vdd}
+ 13u {vdd} 13.01u 0 25u 0) r=0
Vphi2b phi2b_source 0 PWL(0 {vdd} 2.4u {vdd} 2.41u 0 3.4u 0 3.41u {vdd} 5.6u {vdd} 5.61u 0
+ 6.6u 0 6.61u {vdd} 8.8u {vdd} 8.81u 0 9.8u 0 9.81u {vdd} 12u {vdd} 12.01u 0
+ 13u 0 13.01u {vdd} 25u {vdd}) r=0
Vpre pre_source 0 PWL(0 {vdd} 0.1u {vdd} 0.11u 0)
Vpreb preb_source 0 PWL(0 0 0.1u 0 0.11u {vdd})

* LOOPS, REPEATED EVERY WINDOW
* Sink on the contact from 14.2 us to 19.2 us, source from 19.7 us to 24.7 us.
Vsink sink_source 0 PULSE(0 {vdd} 14.2u 10n 10n 4.99u 25u)
Vsinkb sinkb_source 0 PULSE({vdd} 0 14.2u 10n 10n 4.99u 25u)
Vsrc src_source 0 PULSE(0 {vdd} 19.7u 10n 10n 4.99u 25u)
Vsrcb srcb_source 0 PULSE({vdd} 0 19.7u 10n 10n 4.99u 25u)

* SOURCE IMPEDANCES
Rb0 b0_source b0 1k
Rb1 b1_source b1 1k
Rb2 b2_source b2 1k
Rb3 b3_source b3 1k
Rb4 b4_source b4 1k
Rtrk trk_source trk 1k
Rtrkb trkb_source trkb 1k
Rphi1 phi1_source phi1 1k
Rphi1b phi1b_source phi1b 1k
Rphi2 phi2_source phi2 1k
Rphi2b phi2b_source phi2b 1k
Rpre pre_source pre 1k
Rpreb preb_source preb 1k
Rsink sink_source sink 1k
Rsinkb sinkb_source sinkb 1k
Rsrc src_source src_on 1k
Rsrcb srcb_source src_onb 1k
Roff 0 off 1k
Ron high offb 1k

* DRIVER
Xdac vref vdac b0 b1 b2 b3 b4 vddl 0 dac_r2r
Xhold_sink vdac vhn trk trkb vddl 0 sh_sink
Xhold_source vdac vhp phi1 phi1b phi2 phi2b pre preb vdd 0 vdd 0 sh_flying
Xbias ibias ibn ibp vdd 0 bias
Xcore vhn vhp snk src sink sinkb src_on src_onb ibn ibp vdd 0 vdd 0
+ snsn snsn snsp snsp driver_core
Xbridge src snk e_stim e_ret src_on src_onb sink sinkb off offb off offb off offb off offb
+ vdd 0 hbridge
Vprobe contact e_stim 0
Rreturn e_ret contact 1meg

* Gear, because trapezoidal integration rings on the switched capacitors.
.option method=gear

.control
set num_threads=1
save i(vprobe)
tran 10n 800u 0 100n
echo "code sink_a source_a" > linearity.txt
let code = 0
while code < 32
  let start = code*25u
  let sink_from = start + 18.2u
  let sink_to = start + 19.2u
  let source_from = start + 23.7u
  let source_to = start + 24.7u
  meas tran sink_current avg i(vprobe) from=$&sink_from to=$&sink_to
  meas tran source_current avg i(vprobe) from=$&source_from to=$&source_to
  let sink_value = sink_current
  let source_value = -source_current
  echo "$&code $&sink_value $&source_value" >> linearity.txt
  let code = code + 1
end
.endc
.end
