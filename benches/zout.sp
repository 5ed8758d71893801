* Sink and source output impedance at full scale, contact at mid-swing
.include matrix_block.inc
.include contacts.inc

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
Vhigh high 0 {vdd}
Ibiasn vdd ibiasn 10u
Ibiasp vdd ibiasp 10u
xbiasn ibiasn ibnn ibpn vdd 0 vdd 0 bias
xbiasp ibiasp ibnp ibpp vdd 0 vdd 0 bias

* HELD VOLTAGES, FULL SCALE
Vheldn heldn 0 0.31
Rheldn heldn vhn 10k
xchn vhn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
Vheldp heldp 0 {vdd-0.31}
Rheldp heldp vhp 10k
xchp vhp vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* SINK, SC OF E0 ON
Ren1 high en_snk1 1k
Ren2 0 en_snkb1 1k
Ren3 0 en_src1 1k
Ren4 high en_srcb1 1k
xcoren vhn vhp snkn srcn en_snk1 en_snkb1 en_src1 en_srcb1 ibnn ibpn vdd 0 vdd 0
+ vdd 0 snsn snsn snsp1 snsp1 coren_gn coren_gp driver_core
xmatrixn srcn snkn estimn e1n e2n e3n e4n e5n e6n e7n casen
+ high 0 0 0 high 0 high high high high high 0 high 0 vdd 0 matrix_block
xothersn e1n e2n e3n e4n e5n e6n e7n casen other_contacts
xloadn contact casen electrode

* SOURCE, SA OF E0 ON
Ren5 0 en_snk2 1k
Ren6 high en_snkb2 1k
Ren7 high en_src2 1k
Ren8 0 en_srcb2 1k
xcorep vhn vhp snkp srcp en_snk2 en_snkb2 en_src2 en_srcb2 ibnp ibpp vdd 0 vdd 0
+ vdd 0 snsn2 snsn2 snsp snsp corep_gn corep_gp driver_core
xmatrixp srcp snkp estimp e1p e2p e3p e4p e5p e6p e7p casep
+ 0 high 0 0 high 0 0 0 0 0 high 0 high 0 vdd 0 matrix_block
xothersp e1p e2p e3p e4p e5p e6p e7p casep other_contacts
xloadp contact casep electrode

* CONTACT
Vcontact contact 0 {vdd/2} ac 1
Vsensen contact estimn 0
Vsensep contact estimp 0

.control
set num_threads=1
save i(vsensen) i(vsensep)

* small-signal dV/dI at 1 Hz
ac dec 1 1 1
let sink = 1e-6/mag(i(vsensen))
let source = 1e-6/mag(i(vsensep))
echo "sink_mohm = $&sink"
echo "source_mohm = $&source"
.endc

.end
