* Sink and source loop gain at codes 1, 8 and 31 and three contact voltages
.include matrix_block.inc
.include contacts.inc

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
Vhigh high 0 {vdd}
Ibiasn vdd ibiasn 10u
Ibiasp vdd ibiasp 10u
xbiasn ibiasn ibnn ibpn vdd 0 vdd 0 bias
xbiasp ibiasp ibnp ibpp vdd 0 vdd 0 bias

* HELD VOLTAGES
Vheldn heldn 0 0.31
Rheldn heldn vhn 10k
xchn vhn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
Vheldp heldp 0 {vdd-0.31}
Rheldp heldp vhp 10k
xchp vhp vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* SINK LOOP, SC OF E0 ON
Ren1 high en_snk1 1k
Ren2 0 en_snkb1 1k
Ren3 0 en_src1 1k
Ren4 high en_srcb1 1k
xcoren vhn vhp snkn srcn en_snk1 en_snkb1 en_src1 en_srcb1 ibnn ibpn vdd 0 vdd 0
+ vdd 0 snsn fbn snsp1 snsp1 coren_gn coren_gp driver_core
xmatrixn srcn snkn estimn e1n e2n e3n e4n e5n e6n e7n casen
+ high 0 0 0 high 0 high high high high high 0 high 0 vdd 0 matrix_block
xothersn e1n e2n e3n e4n e5n e6n e7n casen other_contacts
xloadn estimn casen electrode
Vcontactn estimn 0 2.5

* SOURCE LOOP, SA OF E0 ON
Ren5 0 en_snk2 1k
Ren6 high en_snkb2 1k
Ren7 high en_src2 1k
Ren8 0 en_srcb2 1k
xcorep vhn vhp snkp srcp en_snk2 en_snkb2 en_src2 en_srcb2 ibnp ibpp vdd 0 vdd 0
+ vdd 0 snsn2 snsn2 snsp fbp corep_gn corep_gp driver_core
xmatrixp srcp snkp estimp e1p e2p e3p e4p e5p e6p e7p casep
+ 0 high 0 0 high 0 0 0 0 0 high 0 high 0 vdd 0 matrix_block
xothersp e1p e2p e3p e4p e5p e6p e7p casep other_contacts
xloadp estimp casep electrode
Vcontactp estimp 0 2.5

* LOOP BREAKS
* Closed at DC through the inductor, driven from the test source above a
* few kHz through the capacitor.
Lbreakn snsn fbn 1k
Cinjn fbn injn 1
Vinjn injn 0 dc 0 ac 1
Lbreakp snsp fbp 1k
Cinjp fbp injp 1
Vinjp injp 0 dc 0 ac 1

.control
set num_threads=1
save v(vdd) v(snsn) v(fbn) v(snsp) v(fbp)
op
let value = v(vdd)
set supply = "$&value"
let value = v(vdd)/2
set middle = "$&value"
let value = v(vdd)-0.7
set top = "$&value"
set codes = ( 1 8 31 )
set contacts = ( 0.7 $middle $top )
foreach code $codes
  let vheld = 0.01 * $code
  alter vheldn dc = $&vheld
  let vheld = $supply - 0.01 * $code
  alter vheldp dc = $&vheld
  foreach contact $contacts
    alter vcontactn dc = $contact
    alter vcontactp dc = $contact
    ac dec 40 10k 1g
    let loopn = -v(snsn)/v(fbn)
    let loopp = -v(snsp)/v(fbp)
    let magn = mag(loopn)
    let magp = mag(loopp)
    let phasen = 180/pi*cph(loopn)
    let phasep = 180/pi*cph(loopp)
    meas ac fc_sink when magn=1 fall=1
    meas ac fc_source when magp=1 fall=1
    meas ac ph_sink find phasen at=fc_sink
    meas ac ph_source find phasep at=fc_source
    let value = 180+ph_sink
    echo "pm_sink_deg = $&value"
    let value = 180+ph_source
    echo "pm_source_deg = $&value"
    let value = fc_sink/1e6
    echo "ugf_sink_mhz = $&value"
    let value = fc_source/1e6
    echo "ugf_source_mhz = $&value"
    destroy
  end
end

* LOOP GAIN FOR THE DATASHEET, CODE 31 AT MID-SWING
alter vheldn dc = 0.31
let vheld = $supply - 0.31
alter vheldp dc = $&vheld
alter vcontactn dc = $middle
alter vcontactp dc = $middle
ac dec 40 10k 1g
let gain_sink_db = db(-v(snsn)/v(fbn))
let gain_source_db = db(-v(snsp)/v(fbp))
let phase_sink_deg = 180/pi*cph(-v(snsn)/v(fbn))
let phase_source_deg = 180/pi*cph(-v(snsp)/v(fbp))
wrdata loop_gain.txt gain_sink_db phase_sink_deg gain_source_db phase_source_deg
.endc

.end
