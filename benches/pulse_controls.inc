* sequencer outputs of one pulse of two phases and its discharge, for the block pulse benches
* Two phases of width at the contact, cathodic first when cf is 1, with gap
* between the phases at the contact.
* A gap of 6 us is what an interphase of 2 us at ENABLE becomes, because the
* second loop waits for the rest time. The returns are released one clock
* after the closing loop is disabled, and DIS closes RL of E0 and the case
* one clock later for 5,000 clocks, while the masks show only that discharge
* set.
.param cf=1 gap=20u width=90u edge=10n
.param loop1_on=1u contact1_on={loop1_on+5u} contact1_off={contact1_on+width}
+ loop1_off={contact1_off+0.1u} contact2_on={contact1_off+gap} loop2_on={contact2_on-5u}
+ contact2_off={contact2_on+width} loop2_off={contact2_off+0.1u} release={loop2_off+0.1u}
+ dis_on={release+0.1u} dis_off={dis_on+500u}

Ven_snk en_snk_source 0 PWL(0 0 {loop1_on} 0 {loop1_on+edge} {vdd*(cf)} {loop1_off}
+ {vdd*(cf)} {loop1_off+edge} 0 {loop2_on} 0 {loop2_on+edge} {vdd*(1-cf)} {loop2_off}
+ {vdd*(1-cf)} {loop2_off+edge} 0)
Ven_snkb en_snkb_source 0 PWL(0 {vdd} {loop1_on} {vdd} {loop1_on+edge} {vdd-vdd*(cf)}
+ {loop1_off} {vdd-vdd*(cf)} {loop1_off+edge} {vdd} {loop2_on} {vdd} {loop2_on+edge}
+ {vdd-vdd*(1-cf)} {loop2_off} {vdd-vdd*(1-cf)} {loop2_off+edge} {vdd})

Ven_src en_src_source 0 PWL(0 0 {loop1_on} 0 {loop1_on+edge} {vdd*(1-cf)} {loop1_off}
+ {vdd*(1-cf)} {loop1_off+edge} 0 {loop2_on} 0 {loop2_on+edge} {vdd*(cf)} {loop2_off}
+ {vdd*(cf)} {loop2_off+edge} 0)
Ven_srcb en_srcb_source 0 PWL(0 {vdd} {loop1_on} {vdd} {loop1_on+edge}
+ {vdd-vdd*(1-cf)} {loop1_off} {vdd-vdd*(1-cf)} {loop1_off+edge} {vdd} {loop2_on}
+ {vdd} {loop2_on+edge} {vdd-vdd*(cf)} {loop2_off} {vdd-vdd*(cf)} {loop2_off+edge}
+ {vdd})

Vdc dc_source 0 PWL(0 0 {loop1_on} 0 {loop1_on+edge} {vdd*(cf)} {contact1_on}
+ {vdd*(cf)} {contact1_on+edge} 0 {contact1_off} 0 {contact1_off+edge} {vdd*(cf)}
+ {loop1_off} {vdd*(cf)} {loop1_off+edge} 0 {loop2_on} 0 {loop2_on+edge} {vdd*(1-cf)}
+ {contact2_on} {vdd*(1-cf)} {contact2_on+edge} 0 {contact2_off} 0 {contact2_off+edge}
+ {vdd*(1-cf)} {loop2_off} {vdd*(1-cf)} {loop2_off+edge} 0)
Vdcb dcb_source 0 PWL(0 {vdd} {loop1_on} {vdd} {loop1_on+edge} {vdd-vdd*(cf)}
+ {contact1_on} {vdd-vdd*(cf)} {contact1_on+edge} {vdd} {contact1_off} {vdd}
+ {contact1_off+edge} {vdd-vdd*(cf)} {loop1_off} {vdd-vdd*(cf)} {loop1_off+edge} {vdd}
+ {loop2_on} {vdd} {loop2_on+edge} {vdd-vdd*(1-cf)} {contact2_on} {vdd-vdd*(1-cf)}
+ {contact2_on+edge} {vdd} {contact2_off} {vdd} {contact2_off+edge} {vdd-vdd*(1-cf)}
+ {loop2_off} {vdd-vdd*(1-cf)} {loop2_off+edge} {vdd})

Vda da_source 0 PWL(0 0 {loop1_on} 0 {loop1_on+edge} {vdd*(1-cf)} {contact1_on}
+ {vdd*(1-cf)} {contact1_on+edge} 0 {contact1_off} 0 {contact1_off+edge} {vdd*(1-cf)}
+ {loop1_off} {vdd*(1-cf)} {loop1_off+edge} 0 {loop2_on} 0 {loop2_on+edge} {vdd*(cf)}
+ {contact2_on} {vdd*(cf)} {contact2_on+edge} 0 {contact2_off} 0 {contact2_off+edge}
+ {vdd*(cf)} {loop2_off} {vdd*(cf)} {loop2_off+edge} 0)
Vdab dab_source 0 PWL(0 {vdd} {loop1_on} {vdd} {loop1_on+edge} {vdd-vdd*(1-cf)}
+ {contact1_on} {vdd-vdd*(1-cf)} {contact1_on+edge} {vdd} {contact1_off} {vdd}
+ {contact1_off+edge} {vdd-vdd*(1-cf)} {loop1_off} {vdd-vdd*(1-cf)} {loop1_off+edge}
+ {vdd} {loop2_on} {vdd} {loop2_on+edge} {vdd-vdd*(cf)} {contact2_on} {vdd-vdd*(cf)}
+ {contact2_on+edge} {vdd} {contact2_off} {vdd} {contact2_off+edge} {vdd-vdd*(cf)}
+ {loop2_off} {vdd-vdd*(cf)} {loop2_off+edge} {vdd})

Vsc sc_source 0 PWL(0 0 {contact1_on} 0 {contact1_on+edge} {vdd*(cf)} {contact1_off}
+ {vdd*(cf)} {contact1_off+edge} 0 {contact2_on} 0 {contact2_on+edge} {vdd*(1-cf)}
+ {contact2_off} {vdd*(1-cf)} {contact2_off+edge} 0)
Vscb scb_source 0 PWL(0 {vdd} {contact1_on} {vdd} {contact1_on+edge} {vdd-vdd*(cf)}
+ {contact1_off} {vdd-vdd*(cf)} {contact1_off+edge} {vdd} {contact2_on} {vdd}
+ {contact2_on+edge} {vdd-vdd*(1-cf)} {contact2_off} {vdd-vdd*(1-cf)}
+ {contact2_off+edge} {vdd})

Vsa sa_source 0 PWL(0 0 {contact1_on} 0 {contact1_on+edge} {vdd*(1-cf)} {contact1_off}
+ {vdd*(1-cf)} {contact1_off+edge} 0 {contact2_on} 0 {contact2_on+edge} {vdd*(cf)}
+ {contact2_off} {vdd*(cf)} {contact2_off+edge} 0)
Vsab sab_source 0 PWL(0 {vdd} {contact1_on} {vdd} {contact1_on+edge} {vdd-vdd*(1-cf)}
+ {contact1_off} {vdd-vdd*(1-cf)} {contact1_off+edge} {vdd} {contact2_on} {vdd}
+ {contact2_on+edge} {vdd-vdd*(cf)} {contact2_off} {vdd-vdd*(cf)} {contact2_off+edge}
+ {vdd})

Vsrh srh_source 0 PWL(0 0 {contact1_on} 0 {contact1_on+edge} {vdd*(cf)} {contact2_on}
+ {vdd*(cf)} {contact2_on+edge} {vdd*(1-cf)} {release} {vdd*(1-cf)} {release+edge} 0)
Vsrhb srhb_source 0 PWL(0 {vdd} {contact1_on} {vdd} {contact1_on+edge} {vdd-vdd*(cf)}
+ {contact2_on} {vdd-vdd*(cf)} {contact2_on+edge} {vdd-vdd*(1-cf)} {release}
+ {vdd-vdd*(1-cf)} {release+edge} {vdd})

Vsrl srl_source 0 PWL(0 0 {contact1_on} 0 {contact1_on+edge} {vdd*(1-cf)}
+ {contact2_on} {vdd*(1-cf)} {contact2_on+edge} {vdd*(cf)} {release} {vdd*(cf)}
+ {release+edge} 0)
Vsrlb srlb_source 0 PWL(0 {vdd} {contact1_on} {vdd} {contact1_on+edge}
+ {vdd-vdd*(1-cf)} {contact2_on} {vdd-vdd*(1-cf)} {contact2_on+edge} {vdd-vdd*(cf)}
+ {release} {vdd-vdd*(cf)} {release+edge} {vdd})

Vdis dis_source 0 PWL(0 0 {dis_on} 0 {dis_on+edge} {vdd*(1)} {dis_off} {vdd*(1)}
+ {dis_off+edge} 0)
Vdisb disb_source 0 PWL(0 {vdd} {dis_on} {vdd} {dis_on+edge} {vdd-vdd*(1)} {dis_off}
+ {vdd-vdd*(1)} {dis_off+edge} {vdd})

Vstim stim_source 0 PWL(0 {vdd} {dis_on} {vdd} {dis_on+edge} {vdd-vdd*(1)}
+ {dis_off+0.1u} {vdd-vdd*(1)} {dis_off+0.1u+edge} {vdd})

Vstimb stimb_source 0 PWL(0 0 {dis_on} 0 {dis_on+edge} {vdd*(1)} {dis_off+0.1u}
+ {vdd*(1)} {dis_off+0.1u+edge} 0)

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
