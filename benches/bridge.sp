Bridge switch resistance, level shifter delay and supply guard threshold

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vhi hi 0 {vdd}
vhalf half 0 {vdd/2}
vhalfl halfl 0 {vddl/2}

* BRIDGE WITH SA, SRL AND DC CLOSED
xon1 src1 snk1 stim1 ret1 sa1 sab1 sc1 scb1 srh1 srhb1 srl1 srlb1 da1 dab1 dc1 dcb1 vdd 0 hbridge
rsa1 hi sa1 1k
rsab1 0 sab1 1k
rsc1 0 sc1 1k
rscb1 hi scb1 1k
rsrh1 0 srh1 1k
rsrhb1 hi srhb1 1k
rsrl1 hi srl1 1k
rsrlb1 0 srlb1 1k
rda1 0 da1 1k
rdab1 hi dab1 1k
rdc1 hi dc1 1k
rdcb1 0 dcb1 1k

* full-scale current at the worst voltage of each switch
isa 0 src1 1.5m
vstim1 stim1 0 {vdd-0.7}
isrl 0 ret1 1.5m
idc snk1 0 1.5m

* BRIDGE WITH SC, SRH AND DA CLOSED
xon2 src2 snk2 stim2 ret2 sa2 sab2 sc2 scb2 srh2 srhb2 srl2 srlb2 da2 dab2 dc2 dcb2 vdd 0 hbridge
rsa2 0 sa2 1k
rsab2 hi sab2 1k
rsc2 hi sc2 1k
rscb2 0 scb2 1k
rsrh2 hi srh2 1k
rsrhb2 0 srhb2 1k
rsrl2 0 srl2 1k
rsrlb2 hi srlb2 1k
rda2 hi da2 1k
rdab2 0 dab2 1k
rdc2 0 dc2 1k
rdcb2 hi dcb2 1k

isc snk2 0 1.5m
vstim2 stim2 0 0.7
isrh ret2 0 1.5m
ida 0 src2 1.5m

* LEVEL SHIFTER INTO A BRIDGE INPUT
vin in0 0 pwl(0 0 20n 0 25n {vddl})
rin in0 lsin 1k
rrst 0 lsrst 1k
xls lsin lsrst lsout lsoutb vddl vdd 0 level_shift
cwout lsout 0 20f
cwoutb lsoutb 0 20f
xload 0 0 0 0 lsout lsoutb lo3 hi3 lo3 hi3 lo3 hi3 lo3 hi3 lo3 hi3 vdd 0 hbridge
rlo3 0 lo3 1k
rhi3 hi hi3 1k

* SUPPLY GUARD ON A SLOW VDDL RAMP
* One shifter reset input and a capacitor for the other ten.
vramp vddlr 0 pwl(0 0 1m {vddl} 1.2m {vddl})
xguard vddlr vdd 0 grst grstb okl supply_guard
cokl okl 0 20f
rgin 0 gin 1k
xgls gin grst gout goutb vddlr vdd 0 level_shift
cgrst grst 0 100f

.control
set num_threads=1
save v(src1) v(stim1) v(ret1) v(snk1) v(src2) v(stim2) v(ret2) v(snk2) v(half) v(halfl) v(lsin) v(lsout) v(vdd) v(vddlr) v(grst)
tran 0.02n 200n 0 0.1n
let vh = v(half)[0]
let vhl = v(halfl)[0]
let rsa = (v(src1) - v(stim1)) / 1.5m
let rsrl = v(ret1) / 1.5m
let rdc = (v(vdd) - v(snk1)) / 1.5m
let rsc = (v(stim2) - v(snk2)) / 1.5m
let rsrh = (v(vdd) - v(ret2)) / 1.5m
let rda = v(src2) / 1.5m
meas tran sa_ohm find rsa at=190n
meas tran sc_ohm find rsc at=190n
meas tran srh_ohm find rsrh at=190n
meas tran srl_ohm find rsrl at=190n
meas tran da_ohm find rda at=190n
meas tran dc_ohm find rdc at=190n
meas tran shift_delay_s trig v(lsin) val=$&vhl rise=1 targ v(lsout) val=$&vh rise=1
let shift_delay_ns = shift_delay_s * 1e9
echo "shift_delay_ns = $&shift_delay_ns"

* The bridges stay static over the slow ramp.
tran 0.5u 1.2m 0 1u
let vh = v(half)[0]
meas tran guard_threshold_v find v(vddlr) when v(grst)=$&vh fall=1
.endc

.end
