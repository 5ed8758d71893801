* Closed resistance of each switch of one contact at 1.5 mA

VDD vdd 0 {vdd}
Vmid mid 0 {vdd/2}

* SA, CONTACT AT VDD-0.7 V
* The loop node of the open switch is parked at mid-rail in each instance.
Xsa e_sa src_sa mid vdd 0 0 vdd vdd 0 vdd 0 0 vdd vdd 0 contact_switch
Vsa e_sa 0 {vdd-0.7}
Isa 0 src_sa 1.5m

* SC, CONTACT AT 0.7 V
Xsc e_sc mid snk_sc 0 vdd vdd 0 vdd 0 vdd 0 0 vdd vdd 0 contact_switch
Vsc e_sc 0 0.7
Isc snk_sc 0 1.5m

* RH AND RL
* The soft returns stay open, so each figure is the main switch alone.
Xrh e_rh mid mid 0 vdd 0 vdd 0 0 vdd 0 0 vdd vdd 0 contact_switch
Irh e_rh 0 1.5m
Xrl e_rl mid mid 0 vdd 0 vdd vdd vdd vdd 0 0 vdd vdd 0 contact_switch
Irl 0 e_rl 1.5m

.control
set num_threads=1
op
let sa_ohm = (v(src_sa) - v(e_sa)) / 1.5m
let sc_ohm = (v(e_sc) - v(snk_sc)) / 1.5m
let rh_ohm = (v(vdd) - v(e_rh)) / 1.5m
let rl_ohm = v(e_rl) / 1.5m
print sa_ohm sc_ohm rh_ohm rl_ohm
.endc

.end
