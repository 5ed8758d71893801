* Both loops at full scale, each steered onto its own contact node (contactn,
* contactp), with the held voltages vhn and vhp from the including deck

.include ../../benches/matrix_block.inc
.include ../../benches/contacts.inc

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
Vhigh high 0 {vdd}
Ibiasn vdd ibiasn 10u
Ibiasp vdd ibiasp 10u
xbiasn ibiasn ibnn ibpn vdd 0 vdd 0 bias
xbiasp ibiasp ibnp ibpp vdd 0 vdd 0 bias

* CONTROLS
Ron high on 1k
Ronb 0 onb 1k
Roff 0 off 1k
Roffb high offb 1k

* SINK LOOP ON E0
xcoren vhn vhp snkn srcn on onb off offb ibnn ibpn vdd 0 vdd 0
+ vdd 0 snsn snsn snsp1 snsp1 coren_gn coren_gp driver_core
xmatrixn srcn snkn contactn e1n e2n e3n e4n e5n e6n e7n casen
+ offb onb off off offb off offb offb offb offb on onb offb off vdd 0 matrix_block
xothersn e1n e2n e3n e4n e5n e6n e7n casen other_contacts
xloadn contactn casen electrode

* SOURCE LOOP ON E0
xcorep vhn vhp snkp srcp off offb on onb ibnp ibpp vdd 0 vdd 0
+ vdd 0 snsn2 snsn2 snsp snsp corep_gn corep_gp driver_core
xmatrixp srcp snkp contactp e1p e2p e3p e4p e5p e6p e7p casep
+ onb offb off off offb off off off off off on onb offb off vdd 0 matrix_block
xothersp e1p e2p e3p e4p e5p e6p e7p casep other_contacts
xloadp contactp casep electrode
