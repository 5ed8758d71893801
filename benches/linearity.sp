* Sink and source current against code, DAC, holds, core and contact matrix, 32 codes
.include matrix_block.inc
.include contacts.inc
* The code counts up twice in windows of 7.5 us. In the first pass the sink
* loop stays on the contact and the sink hold tracks each code. In the second
* the source loop stays on the contact and three flying-capacitor cycles carry
* each code onto the source hold, which leaves it about 0.01 LSB behind the
* DAC. The loops are enabled once, so the step that an enable puts on a held
* voltage is left to the settle bench.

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
Vb0 b0_source 0 PULSE(0 {vddl} 7.5u 10n 10n 7.49u 15u)
Vb1 b1_source 0 PULSE(0 {vddl} 15u 10n 10n 14.99u 30u)
Vb2 b2_source 0 PULSE(0 {vddl} 30u 10n 10n 29.99u 60u)
Vb3 b3_source 0 PULSE(0 {vddl} 60u 10n 10n 59.99u 120u)
Vb4 b4_source 0 PULSE(0 {vddl} 120u 10n 10n 119.99u 240u)

* SINK PASS, 0 TO 240 US
* The sink hold tracks from 0.1 us to 1.5 us of each window.
Vtrk trk_source 0 PULSE(0 {vddl} 0.1u 10n 10n 1.39u 7.5u 32)
Vtrkb trkb_source 0 PULSE({vddl} 0 0.1u 10n 10n 1.39u 7.5u 32)
Vsink sink_source 0 PWL(0 0 50n 0 60n {vdd} 240u {vdd} 240.01u 0)
Vsinkb sinkb_source 0 PWL(0 {vdd} 50n {vdd} 60n 0 240u 0 240.01u {vdd})
Vpre pre_source 0 PWL(0 {vdd} 0.1u {vdd} 0.11u 0)
Vpreb preb_source 0 PWL(0 0 0.1u 0 0.11u {vdd})

* SOURCE PASS, 240 TO 480 US
Vsrc src_source 0 PWL(0 0 240.1u 0 240.11u {vdd})
Vsrcb srcb_source 0 PWL(0 {vdd} 240.1u {vdd} 240.11u 0)
Vphi1 phi1_source 0 PWL(0 0 0.1u 0 0.11u {vdd} 1.3u {vdd} 1.31u 0 2u 0 2.01u {vdd}
+ 3.2u {vdd} 3.21u 0 3.9u 0 3.91u {vdd} 5.1u {vdd} 5.11u 0 7.5u 0) td=240u r=0
Vphi1b phi1b_source 0 PWL(0 {vdd} 0.1u {vdd} 0.11u 0 1.3u 0 1.31u {vdd} 2u {vdd} 2.01u 0
+ 3.2u 0 3.21u {vdd} 3.9u {vdd} 3.91u 0 5.1u 0 5.11u {vdd} 7.5u {vdd}) td=240u r=0
Vphi2 phi2_source 0 PWL(0 0 1.4u 0 1.41u {vdd} 1.9u {vdd} 1.91u 0 3.3u 0 3.31u {vdd}
+ 3.8u {vdd} 3.81u 0 5.2u 0 5.21u {vdd} 5.7u {vdd} 5.71u 0 7.5u 0) td=240u r=0
Vphi2b phi2b_source 0 PWL(0 {vdd} 1.4u {vdd} 1.41u 0 1.9u 0 1.91u {vdd} 3.3u {vdd} 3.31u 0
+ 3.8u 0 3.81u {vdd} 5.2u {vdd} 5.21u 0 5.7u 0 5.71u {vdd} 7.5u {vdd}) td=240u r=0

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
Xbias ibias ibn ibp vdd 0 vdd 0 bias
Xcore vhn vhp snk src sink sinkb src_on src_onb ibn ibp vdd 0 vdd 0
+ vdd 0 snsn snsn snsp snsp core_gn core_gp driver_core
* Each loop sits in its dump while its contact switch is open.
Xmatrix src snk e_stim e1 e2 e3 e4 e5 e6 e7 e_ret
+ src_onb sinkb off off offb off src_onb sink src_onb sink offb off offb off vdd 0 matrix_block
Xothers e1 e2 e3 e4 e5 e6 e7 e_ret other_contacts
Vprobe contact e_stim 0
Xload contact e_ret electrode

* Gear, because trapezoidal integration rings on the switched capacitors.
* A truncation-error tolerance of 20 in place of 7 takes 40% fewer steps at
* the switch edges and moved no code by more than 0.01 LSB at tt.
.option method=gear trtol=20 klu

.control
set num_threads=1
save i(vprobe)
tran 10n 480u 0 200n
echo "code sink_a source_a" > linearity.txt
let code = 0
while code < 32
  let sink_from = code*7.5u + 6.6u
  let sink_to = sink_from + 0.8u
  let source_from = sink_from + 240u
  let source_to = source_from + 0.8u
  meas tran sink_current avg i(vprobe) from=$&sink_from to=$&sink_to
  meas tran source_current avg i(vprobe) from=$&source_from to=$&source_to
  let sink_value = sink_current
  let source_value = -source_current
  echo "$&code $&sink_value $&source_value" >> linearity.txt
  let code = code + 1
end
.endc
.end
