* Full-scale biphasic pulses at the 100 us width limit of the sequencer, core and contact matrix, both phase orders
.include matrix_pulse.inc

* CONTROLS
* The sequence of the sequencer outputs: loop into its dump at enable, steer
* and set the return 5 us later, back into the dump 100 us after the steer,
* loop off one clock later. The return holds between the two phases of a
* pulse. Cathodic first from 1 us, anodic from 127 us. Anodic first from
* 251 us, cathodic from 377 us.
.param edge=10n
Ven_snk en_snk_source 0 PWL(0 0 1u 0 {1u+edge} {vdd} 107u {vdd} {107u+edge} 0
+ 377u 0 {377u+edge} {vdd} 483u {vdd} {483u+edge} 0)
Ven_snkb en_snkb_source 0 PWL(0 {vdd} 1u {vdd} {1u+edge} 0 107u 0 {107u+edge} {vdd}
+ 377u {vdd} {377u+edge} 0 483u 0 {483u+edge} {vdd})
Vdc dc_source 0 PWL(0 0 1u 0 {1u+edge} {vdd} 6u {vdd} {6u+edge} 0
+ 106u 0 {106u+edge} {vdd} 107u {vdd} {107u+edge} 0
+ 377u 0 {377u+edge} {vdd} 382u {vdd} {382u+edge} 0
+ 482u 0 {482u+edge} {vdd} 483u {vdd} {483u+edge} 0)
Vdcb dcb_source 0 PWL(0 {vdd} 1u {vdd} {1u+edge} 0 6u 0 {6u+edge} {vdd}
+ 106u {vdd} {106u+edge} 0 107u 0 {107u+edge} {vdd}
+ 377u {vdd} {377u+edge} 0 382u 0 {382u+edge} {vdd}
+ 482u {vdd} {482u+edge} 0 483u 0 {483u+edge} {vdd})
Vsc sc_source 0 PWL(0 0 6u 0 {6u+edge} {vdd} 106u {vdd} {106u+edge} 0
+ 382u 0 {382u+edge} {vdd} 482u {vdd} {482u+edge} 0)
Vscb scb_source 0 PWL(0 {vdd} 6u {vdd} {6u+edge} 0 106u 0 {106u+edge} {vdd}
+ 382u {vdd} {382u+edge} 0 482u 0 {482u+edge} {vdd})
Vsrh srh_source 0 PWL(0 0 6u 0 {6u+edge} {vdd} 132u {vdd} {132u+edge} 0
+ 382u 0 {382u+edge} {vdd} 483.1u {vdd} {483.1u+edge} 0)
Vsrhb srhb_source 0 PWL(0 {vdd} 6u {vdd} {6u+edge} 0 132u 0 {132u+edge} {vdd}
+ 382u {vdd} {382u+edge} 0 483.1u 0 {483.1u+edge} {vdd})
Ven_src en_src_source 0 PWL(0 0 127u 0 {127u+edge} {vdd} 233u {vdd} {233u+edge} 0
+ 251u 0 {251u+edge} {vdd} 357u {vdd} {357u+edge} 0)
Ven_srcb en_srcb_source 0 PWL(0 {vdd} 127u {vdd} {127u+edge} 0 233u 0 {233u+edge} {vdd}
+ 251u {vdd} {251u+edge} 0 357u 0 {357u+edge} {vdd})
Vda da_source 0 PWL(0 0 127u 0 {127u+edge} {vdd} 132u {vdd} {132u+edge} 0
+ 232u 0 {232u+edge} {vdd} 233u {vdd} {233u+edge} 0
+ 251u 0 {251u+edge} {vdd} 256u {vdd} {256u+edge} 0
+ 356u 0 {356u+edge} {vdd} 357u {vdd} {357u+edge} 0)
Vdab dab_source 0 PWL(0 {vdd} 127u {vdd} {127u+edge} 0 132u 0 {132u+edge} {vdd}
+ 232u {vdd} {232u+edge} 0 233u 0 {233u+edge} {vdd}
+ 251u {vdd} {251u+edge} 0 256u 0 {256u+edge} {vdd}
+ 356u {vdd} {356u+edge} 0 357u 0 {357u+edge} {vdd})
Vsa sa_source 0 PWL(0 0 132u 0 {132u+edge} {vdd} 232u {vdd} {232u+edge} 0
+ 256u 0 {256u+edge} {vdd} 356u {vdd} {356u+edge} 0)
Vsab sab_source 0 PWL(0 {vdd} 132u {vdd} {132u+edge} 0 232u 0 {232u+edge} {vdd}
+ 256u {vdd} {256u+edge} 0 356u 0 {356u+edge} {vdd})
Vsrl srl_source 0 PWL(0 0 132u 0 {132u+edge} {vdd} 233.1u {vdd} {233.1u+edge} 0
+ 256u 0 {256u+edge} {vdd} 382u {vdd} {382u+edge} 0)
Vsrlb srlb_source 0 PWL(0 {vdd} 132u {vdd} {132u+edge} 0 233.1u 0 {233.1u+edge} {vdd}
+ 256u {vdd} {256u+edge} 0 382u 0 {382u+edge} {vdd})

* DISCHARGE
* The returns are released one clock after the closing loop is disabled and
* DIS closes RL of E0 and the case one clock later, until the next opening
* ENABLE is taken. The masks show only that discharge set meanwhile.
Vdis dis_source 0 PWL(0 0 233.2u 0 {233.2u+edge} {vdd} 250.9u {vdd} {250.9u+edge} 0
+ 483.2u 0 {483.2u+edge} {vdd})
Vdisb disb_source 0 PWL(0 {vdd} 233.2u {vdd} {233.2u+edge} 0 250.9u 0 {250.9u+edge} {vdd}
+ 483.2u {vdd} {483.2u+edge} 0)
Vstim stim_source 0 PWL(0 {vdd} 233.2u {vdd} {233.2u+edge} 0 251u 0 {251u+edge} {vdd}
+ 483.2u {vdd} {483.2u+edge} 0)
Vstimb stimb_source 0 PWL(0 0 233.2u 0 {233.2u+edge} {vdd} 251u {vdd} {251u+edge} 0
+ 483.2u 0 {483.2u+edge} {vdd})

* SOURCE IMPEDANCES OF THE SHIFTER OUTPUTS
Ren_snk en_snk_source en_snk 1k
Ren_snkb en_snkb_source en_snkb 1k
Ren_src en_src_source en_src 1k
Ren_srcb en_srcb_source en_srcb 1k
Rsa sa_source sa 1k
Rsab sab_source sab 1k
Rsc sc_source sc 1k
Rscb scb_source scb 1k
Rsrh srh_source srh 1k
Rsrhb srhb_source srhb 1k
Rsrl srl_source srl 1k
Rsrlb srlb_source srlb 1k
Rda da_source da 1k
Rdab dab_source dab 1k
Rdc dc_source dc 1k
Rdcb dcb_source dcb 1k
Rdis dis_source dis 1k
Rdisb disb_source disb 1k
Rstim stim_source stim0 1k
Rstimb stimb_source stimb0 1k
Rretb0 stim_source retb0 1k

* Gear, because trapezoidal integration rings on the switched electrode.
.option method=gear

.control
set num_threads=1
save v(e_stim) v(e_ret) v(snk) v(src) v(vdd) i(vsense)
tran 10n 490u 0 200n

* ORDER 1, cathodic then anodic
meas tran i_cat1 avg i(vsense) from=16u to=105u
meas tran i_an1 avg i(vsense) from=142u to=231u
meas tran iend_cat1 find i(vsense) at=105.8u
meas tran iend_an1 find i(vsense) at=231.8u
* ORDER 2, anodic then cathodic
meas tran i_an2 avg i(vsense) from=266u to=355u
meas tran i_cat2 avg i(vsense) from=392u to=481u
meas tran iend_an2 find i(vsense) at=355.8u
meas tran iend_cat2 find i(vsense) at=481.8u

* CONTACTS AND SWITCH NODES
meas tran supply find v(vdd) at=1u
let node_high = max(max(v(e_stim), v(e_ret)), max(v(snk), v(src)))
let node_low = min(min(v(e_stim), v(e_ret)), min(v(snk), v(src)))
let contact_high = max(v(e_stim), v(e_ret))
let contact_low = min(v(e_stim), v(e_ret))
meas tran low1 min contact_low from=0 to=245u
meas tran high1 max contact_high from=0 to=245u
meas tran node_low1 min node_low from=0 to=245u
meas tran node_high1 max node_high from=0 to=245u
meas tran low2 min contact_low from=245u to=490u
meas tran high2 max contact_high from=245u to=490u
meas tran node_low2 min node_low from=245u to=490u
meas tran node_high2 max node_high from=245u to=490u

* FIGURES
compose phase_mean values i_cat1 i_an1 i_an2 i_cat2
compose phase_end values iend_cat1 iend_an1 iend_an2 iend_cat2
let end_error = 100*abs(phase_end-phase_mean)/abs(phase_mean)
compose contact_lows values low1 low2
compose contact_highs values high1 high2
compose node_lows values node_low1 node_low2
compose node_highs values node_high1 node_high2
let high_margin = supply - contact_highs
let switch_vgs = max(node_highs, supply - node_lows)
let index = 0
while index < 2
  let value = contact_lows[index]
  echo "contact_low_v = $&value"
  let value = high_margin[index]
  echo "contact_high_margin_v = $&value"
  let value = end_error[2*index]
  echo "end_error_pct = $&value"
  let value = end_error[2*index+1]
  echo "end_error_pct = $&value"
  let value = switch_vgs[index]
  echo "switch_vgs_v = $&value"
  let index = index + 1
end
.endc
.end
