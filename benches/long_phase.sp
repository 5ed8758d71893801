* Full-scale biphasic pulse at the 100 us width limit of the sequencer, core and bridge

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
Vhigh high 0 {vdd}
Ibias vdd ibias 10u
xbias ibias ibn ibp vdd 0 bias

* HELD VOLTAGES, CODE 31
* The hold capacitors charge through 100 Mohm, so they keep the charge that
* the loop enables put on them.
Vheldn heldn 0 0.31
Rheldn heldn vhn 100meg
xchn vhn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
Vheldp heldp 0 {vdd-0.31}
Rheldp heldp vhp 100meg
xchp vhp vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* CONTROLS
* The sequence of the sequencer outputs: loop into its dump at enable, steer
* and set the return 5 us later, back into the dump 100 us after the steer,
* loop off one clock later. Cathodic from 1 us, anodic from 127 us.
.param edge=10n
Ven_snk en_snk_source 0 PWL(0 0 1u 0 {1u+edge} {vdd} 107u {vdd} {107u+edge} 0)
Ven_snkb en_snkb_source 0 PWL(0 {vdd} 1u {vdd} {1u+edge} 0 107u 0 {107u+edge} {vdd})
Vdc dc_source 0 PWL(0 0 1u 0 {1u+edge} {vdd} 6u {vdd} {6u+edge} 0
+ 106u 0 {106u+edge} {vdd} 107u {vdd} {107u+edge} 0)
Vdcb dcb_source 0 PWL(0 {vdd} 1u {vdd} {1u+edge} 0 6u 0 {6u+edge} {vdd}
+ 106u {vdd} {106u+edge} 0 107u 0 {107u+edge} {vdd})
Vsc sc_source 0 PWL(0 0 6u 0 {6u+edge} {vdd} 106u {vdd} {106u+edge} 0)
Vscb scb_source 0 PWL(0 {vdd} 6u {vdd} {6u+edge} 0 106u 0 {106u+edge} {vdd})
Vsrh srh_source 0 PWL(0 0 6u 0 {6u+edge} {vdd} 132u {vdd} {132u+edge} 0)
Vsrhb srhb_source 0 PWL(0 {vdd} 6u {vdd} {6u+edge} 0 132u 0 {132u+edge} {vdd})
Ven_src en_src_source 0 PWL(0 0 127u 0 {127u+edge} {vdd} 233u {vdd} {233u+edge} 0)
Ven_srcb en_srcb_source 0 PWL(0 {vdd} 127u {vdd} {127u+edge} 0 233u 0 {233u+edge} {vdd})
Vda da_source 0 PWL(0 0 127u 0 {127u+edge} {vdd} 132u {vdd} {132u+edge} 0
+ 232u 0 {232u+edge} {vdd} 233u {vdd} {233u+edge} 0)
Vdab dab_source 0 PWL(0 {vdd} 127u {vdd} {127u+edge} 0 132u 0 {132u+edge} {vdd}
+ 232u {vdd} {232u+edge} 0 233u 0 {233u+edge} {vdd})
Vsa sa_source 0 PWL(0 0 132u 0 {132u+edge} {vdd} 232u {vdd} {232u+edge} 0)
Vsab sab_source 0 PWL(0 {vdd} 132u {vdd} {132u+edge} 0 232u 0 {232u+edge} {vdd})
Vsrl srl_source 0 PWL(0 0 132u 0 {132u+edge} {vdd})
Vsrlb srlb_source 0 PWL(0 {vdd} 132u {vdd} {132u+edge} 0)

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

* CORE, BRIDGE AND ELECTRODE
xcore vhn vhp snk src en_snk en_snkb en_src en_srcb ibn ibp vdd 0 vdd 0
+ snsn snsn snsp snsp driver_core
xbridge src snk e_stim e_ret sa sab sc scb srh srhb srl srlb da dab dc dcb vdd 0 hbridge
Cw_estim e_stim 0 200f
Cw_eret e_ret 0 200f
Vsense e_stim e_access 0
Raccess e_access e_double 1k
Rfaradaic e_double e_ret 10k
Cdouble e_double e_ret 100n

* Gear, because trapezoidal integration rings on the switched electrode.
.option method=gear

.control
set num_threads=1
save v(e_stim) v(e_ret) v(vdd) i(vsense)
tran 10n 240u 0 200n

meas tran i_cat avg i(vsense) from=16u to=105u
meas tran i_an avg i(vsense) from=142u to=231u
meas tran iend_cat find i(vsense) at=105.8u
meas tran iend_an find i(vsense) at=231.8u
meas tran stim_low min v(e_stim)
meas tran ret_low min v(e_ret)
meas tran stim_high max v(e_stim)
meas tran ret_high max v(e_ret)
meas tran supply find v(vdd) at=1u

let low = stim_low
if ret_low < low
  let low = ret_low
end
let high = stim_high
if ret_high > high
  let high = ret_high
end
let margin = supply - high
echo "contact_low_v = $&low"
echo "contact_high_margin_v = $&margin"
let end_cat = 100*abs(iend_cat-i_cat)/abs(i_cat)
let end_an = 100*abs(iend_an-i_an)/abs(i_an)
echo "end_error_pct = $&end_cat"
echo "end_error_pct = $&end_an"
.endc
.end
