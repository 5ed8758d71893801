* Sink and source settling from enable into the dump, then steered onto the electrode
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
* The hold capacitors charge through 100 Mohm, so they float for the 5 us
* after enable (time constants 0.6 and 1 ms) and keep the step that the
* enable puts on them. A larger resistor loses several mV to the simulator's
* gmin. Each core has held nodes of its own, sized as the CH of the sink
* hold (10.1 pF to VSS) and of the flying hold (6.0 pF from VHP to VDD, with
* 20 fF of wire).
Vheldn_sink heldn_sink 0 0.31
Rheldn_sink heldn_sink vhn_sink 100meg
xchn_sink vhn_sink 0 sky130_fd_pr__cap_mim_m3_1 w=71 l=71
Vheldp_sink heldp_sink 0 {vdd-0.31}
Rheldp_sink heldp_sink vhp_sink 100meg
xchp_sink vhp_sink vdd sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
Cwirep_sink vhp_sink 0 20f

Vheldn_source heldn_source 0 0.31
Rheldn_source heldn_source vhn_source 100meg
xchn_source vhn_source 0 sky130_fd_pr__cap_mim_m3_1 w=71 l=71
Vheldp_source heldp_source 0 {vdd-0.31}
Rheldp_source heldp_source vhp_source 100meg
xchp_source vhp_source vdd sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
Cwirep_source vhp_source 0 20f

* CONTROLS
* Enable at 1 us, steer from dump to contact at 6 us, back to the dump at
* 10.2 us and disable at 10.3 us, as at the end of a phase.
Ven en 0 PWL(0 0 1u 0 1.01u {vdd} 10.3u {vdd} 10.31u 0)
Venb enb 0 PWL(0 {vdd} 1u {vdd} 1.01u 0 10.3u 0 10.31u {vdd})
* The main dump opens 20 ns before the contact switch closes and the soft
* dump 20 ns after it, and at the end the contact opens with the soft dump
* closed and the main dump closes 20 ns later, as the shared chains of the
* contact matrix order them.
Vsteerb steerb 0 PWL(0 {vdd} 6.02u {vdd} 6.03u 0 10.2u 0 10.21u {vdd})
Vdump dump 0 PWL(0 {vdd} 6u {vdd} 6.01u 0 10.22u 0 10.23u {vdd})
Vdumpb dumpb 0 PWL(0 0 6u 0 6.01u {vdd} 10.22u {vdd} 10.23u 0)
Vsoft soft 0 PWL(0 {vdd} 6.04u {vdd} 6.05u 0 10.19u 0 10.2u {vdd})
Vsoftb softb 0 PWL(0 0 6.04u 0 6.05u {vdd} 10.19u {vdd} 10.2u 0)

* SINK, DC THEN SC OF E0, RH OF THE CASE ON
Ren1 en en_snk1 1k
Ren2 enb en_snkb1 1k
Ren3 0 en_src1 1k
Ren4 high en_srcb1 1k
xcoren vhn_sink vhp_sink snkn srcn en_snk1 en_snkb1 en_src1 en_srcb1 ibnn ibpn vdd 0 vdd 0
+ vdd 0 snsn snsn snsp1 snsp1 coren_gn coren_gp driver_core
Vprobe snkn snkn_bridge 0
xmatrixn srcn snkn_bridge estimn e1n e2n e3n e4n e5n e6n e7n eretn
+ high steerb high 0 0 0 high dumpb high softb high 0 high 0 vdd 0 matrix_block
xothersn e1n e2n e3n e4n e5n e6n e7n eretn other_contacts
Raccessn estimn doublen 1k
Rfaradaicn doublen eretn 10k
Cdoublen doublen eretn 100n

* SOURCE, DA THEN SA OF E0, RL OF THE CASE ON
Ren5 0 en_snk2 1k
Ren6 high en_snkb2 1k
Ren7 en en_src2 1k
Ren8 enb en_srcb2 1k
xcorep vhn_source vhp_source snkp srcp en_snk2 en_snkb2 en_src2 en_srcb2 ibnp ibpp vdd 0 vdd 0
+ vdd 0 snsn2 snsn2 snsp snsp corep_gn corep_gp driver_core
Vprobep srcp_bridge srcp 0
xmatrixp srcp_bridge snkp estimp e1p e2p e3p e4p e5p e6p e7p eretp
+ steerb high 0 high high high dump 0 soft 0 high 0 high 0 vdd 0 matrix_block
xothersp e1p e2p e3p e4p e5p e6p e7p eretp other_contacts
Raccessp estimp doublep 1k
Rfaradaicp doublep eretp 10k
Cdoublep doublep eretp 100n

* Gear integration, because the trapezoidal rule rings on the probe currents
* once the electrode capacitor is switched in.
.option method=gear
.control
set num_threads=1
save v(vdd) v(vhn_sink) v(vhp_source) i(vprobe) i(vprobep)
op
let supply = v(vdd)
set supply = "$&supply"
set codes = ( 1 8 31 )
foreach code $codes
  let vheld = 0.01 * $code
  alter vheldn_sink dc = $&vheld
  alter vheldn_source dc = $&vheld
  let vheld = $supply - 0.01 * $code
  alter vheldp_sink dc = $&vheld
  alter vheldp_source dc = $&vheld
  tran 2n 12u 0 50n
  let isink = -i(vprobe)
  let isource = -i(vprobep)

* final current on the contact, 1% band around it
  meas tran sink_final avg isink from=9u to=10u
  meas tran source_final avg isource from=9u to=10u
  let sink_error = abs(isink-sink_final)-0.01*sink_final
  let source_error = abs(isource-source_final)-0.01*source_final

* Settling is taken in the dump up to the steering edge. The switch charge
* at the edge is reported on its own as steer_*_us. A current still
* outside the band at the edge is timed to its last exit over the run.
  meas tran sink_dump when sink_error=0 cross=last from=1u to=5.99u
  meas tran source_dump when source_error=0 cross=last from=1u to=5.99u
  meas tran sink_run when sink_error=0 cross=last to=10.1u
  meas tran source_run when source_error=0 cross=last to=10.1u
  meas tran sink_edge find sink_error at=5.99u
  meas tran source_edge find source_error at=5.99u
  let value = (sink_dump-1u)*1e6
  if sink_edge > 0
    let value = (sink_run-1u)*1e6
  end
  echo "sink_us = $&value"
  let value = (source_dump-1u)*1e6
  if source_edge > 0
    let value = (source_run-1u)*1e6
  end
  echo "source_us = $&value"
  let value = (sink_run-6u)*1e6
  echo "steer_sink_us = $&value"
  let value = (source_run-6u)*1e6
  echo "steer_source_us = $&value"

* held-voltage step at enable
  meas tran vhn_before find v(vhn_sink) at=0.95u
  meas tran vhn_after find v(vhn_sink) at=5.95u
  meas tran vhp_before find v(vhp_source) at=0.95u
  meas tran vhp_after find v(vhp_source) at=5.95u
  let value = 1000*(vhn_after-vhn_before)
  echo "step_sink_mv = $&value"
  let value = -1000*(vhp_after-vhp_before)
  echo "step_source_mv = $&value"

* held voltage after a whole enable and disable, which the next pulse uses
  meas tran vhn_end find v(vhn_sink) at=11.9u
  meas tran vhp_end find v(vhp_source) at=11.9u
  let value = 1000*(vhn_end-vhn_before)
  echo "cycle_sink_mv = $&value"
  let value = -1000*(vhp_end-vhp_before)
  echo "cycle_source_mv = $&value"
end
.endc

.end
