* Anodic-to-cathodic current mismatch at full scale, DAC, holds, core and bridge
.include matrix_block.inc
.include contacts.inc
* One sample sequence at code 31 from the preset, then the sink loop and the
* source loop each regulate onto the contact for 8 us.

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
Vhigh high 0 {vdd}
Vref vref_source 0 0.32
Rref vref_source vref 10
Ibias vdd ibias 10u
Vcontact contact 0 {vdd/2}

* SAMPLE SEQUENCE
* Bits and TRK rise at 1 us, PHI1 100 ns later, 16 cycles of 3.2 us, and TRK
* falls 2 us after the last PHI1.
Vbits bits_source 0 PWL(0 0 1u 0 1.01u {vddl})
Vtrk trk_source 0 PWL(0 0 1u 0 1.01u {vddl} 53.1u {vddl} 53.11u 0)
Vtrkb trkb_source 0 PWL(0 {vddl} 1u {vddl} 1.01u 0 53.1u 0 53.11u {vddl})
Vpre pre_source 0 PWL(0 {vdd} 1u {vdd} 1.01u 0)
Vpreb preb_source 0 PWL(0 0 1u 0 1.01u {vdd})
Vphi1 phi1_source 0 PULSE(0 {vdd} 1.095u 10n 10n 1.99u 3.2u 16)
Vphi1b phi1b_source 0 PULSE({vdd} 0 1.095u 10n 10n 1.99u 3.2u 16)
Vphi2 phi2_source 0 PULSE(0 {vdd} 3.195u 10n 10n 0.99u 3.2u 16)
Vphi2b phi2b_source 0 PULSE({vdd} 0 3.195u 10n 10n 0.99u 3.2u 16)

* LOOPS
* Sink on the contact from 55 us to 63 us, source from 64 us to 72 us.
Vsink sink_source 0 PWL(0 0 55u 0 55.01u {vdd} 63u {vdd} 63.01u 0)
Vsinkb sinkb_source 0 PWL(0 {vdd} 55u {vdd} 55.01u 0 63u 0 63.01u {vdd})
Vsrc src_source 0 PWL(0 0 64u 0 64.01u {vdd} 72u {vdd} 72.01u 0)
Vsrcb srcb_source 0 PWL(0 {vdd} 64u {vdd} 64.01u 0 72u 0 72.01u {vdd})

* SOURCE IMPEDANCES
Rbits bits_source bits 1k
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
Xdac vref vdac bits bits bits bits bits vddl 0 dac_r2r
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
* A truncation-error tolerance of 20 in place of 7 takes a third fewer steps
* and moved an_cat_pct by 0.01 %-points at tt.
.option method=gear klu trtol=20

.control
set num_threads=1
save i(vprobe) v(vdd) v(vdac) v(vhn) v(vhp) v(snsn) v(snsp)
tran 10n 72.5u 0 100n
meas tran cathodic avg i(vprobe) from=61u to=63u
meas tran anodic avg i(vprobe) from=70u to=72u
let an_cat = 100*(abs(anodic) - abs(cathodic))/abs(cathodic)
echo "an_cat_pct = $&an_cat"

* SPLIT OF THE MISMATCH
* Hold errors against the DAC, loop offsets between held voltage and sense
* node, and the sense resistor ratio. No row judges them, and the sigma over
* the samples of the run gives the share of each term.
meas tran supply avg v(vdd) from=70u to=72u
meas tran dac_sink avg v(vdac) from=61u to=63u
meas tran held_sink avg v(vhn) from=61u to=63u
meas tran sense_sink avg v(snsn) from=61u to=63u
meas tran dac_source avg v(vdac) from=70u to=72u
meas tran held_source avg v(vhp) from=70u to=72u
meas tran sense_source avg v(snsp) from=70u to=72u
let hold_sink_mv = 1000*(held_sink - dac_sink)
let hold_source_mv = 1000*(supply - held_source - dac_source)
let offset_sink_mv = 1000*(sense_sink - held_sink)
let offset_source_mv = 1000*(held_source - sense_source)
let rsn = sense_sink/abs(cathodic)
let rsp = (supply - sense_source)/abs(anodic)
let ratio_pct = 100*(rsp - rsn)/rsn
echo "hold_sink_mv = $&hold_sink_mv"
echo "hold_source_mv = $&hold_source_mv"
echo "offset_sink_mv = $&offset_sink_mv"
echo "offset_source_mv = $&offset_source_mv"
echo "resistor_ratio_pct = $&ratio_pct"
.endc
.end
