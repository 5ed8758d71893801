* Both loops at full scale, each steered onto its own contact node (contactn,
* contactp), with the held voltages vhn and vhp from the including deck

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
Vhigh high 0 {vdd}
Ibiasn vdd ibiasn 10u
Ibiasp vdd ibiasp 10u
xbiasn ibiasn ibnn ibpn vdd 0 bias
xbiasp ibiasp ibnp ibpp vdd 0 bias

* CONTROLS
Ron high on 1k
Ronb 0 onb 1k
Roff 0 off 1k
Roffb high offb 1k

* SINK LOOP ON THE CONTACT
xcoren vhn vhp snkn srcn on onb off offb ibnn ibpn vdd 0 vdd 0
+ snsn snsn snsp1 snsp1 driver_core
xbridgen srcn snkn contactn eretn
+ off offb on onb off offb off offb off offb off offb vdd 0 hbridge
Reretn eretn 0 1g

* SOURCE LOOP ON THE CONTACT
xcorep vhn vhp snkp srcp off offb on onb ibnp ibpp vdd 0 vdd 0
+ snsn2 snsn2 snsp snsp driver_core
xbridgep srcp snkp contactp eretp
+ on onb off offb off offb off offb off offb off offb vdd 0 hbridge
Reretp eretp 0 1g
