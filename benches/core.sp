* Driver core full-scale current, sink and source, drains at mid-supply

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Ibn1 ibn1 0 10u
Ibp1 vdd ibp1 10u
Ibn2 ibn2 0 10u
Ibp2 vdd ibp2 10u

* HELD VOLTAGES, FULL SCALE
Vhn vhn 0 0.31
Vhp vhp 0 {vdd-0.31}

* SINK ENABLED
* The sense taps are joined to the current nodes here, as at the level above.
xsink vhn vhp snk1 src1 vdd 0 0 vdd ibn1 ibp1 vdd 0 vdd 0
+ vdd 0 snsn1 snsn1 snsp1 snsp1 sink_gn sink_gp driver_core
Vsnk mid snk1 0
Vsrc1 mid src1 0

* SOURCE ENABLED
xsource vhn vhp snk2 src2 0 vdd vdd 0 ibn2 ibp2 vdd 0 vdd 0
+ vdd 0 snsn2 snsn2 snsp2 snsp2 source_gn source_gp driver_core
Vsrc src2 mid 0
Vsnk2 mid snk2 0

.control
set num_threads=1
op
let isink = i(vsnk)
let isource = i(vsrc)
let ideal = 0.31/206.7
let sink_ma = 1000*isink
let source_ma = 1000*isource
let fs_error_pct = 100*abs(isink-ideal)/ideal
let balance_pct = 100*abs(isink-isource)/isink
echo "sink_ma = $&sink_ma"
echo "source_ma = $&source_ma"
echo "fs_error_pct = $&fs_error_pct"
echo "balance_pct = $&balance_pct"
.endc

.end
