* a gd_dac whose preloads follow known deviations (fractions of iu): early before the first
* step, src_first and snk_first 100 ns after it, src_second and snk_second 100 ns after the
* second; kit devices as resistors
.subckt gd_dac VDD VSS IREF LIM_SRC2 LIM_SRC1 LIM_SRC0 LIM_SNK2 LIM_SNK1 LIM_SNK0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PRE_SRC PRE_SNK FLR_SRC FLR_SNK FRF_SRC FRF_SNK LIMS NEARK
Vds ds 0 PWL(0 0 0.4u 0 0.5u {early} 0.6u 0 {t1} 0 {t1+100n} {src_first} {t1+200n} 0
+ {t2} 0 {t2+100n} {src_second} {t2+200n} 0)
Vdk dk 0 PWL(0 0 0.4u 0 0.5u {early} 0.6u 0 {t1} 0 {t1+100n} {snk_first} {t1+200n} 0
+ {t2} 0 {t2+100n} {snk_second} {t2+200n} 0)
Bsrc PRE_SRC VSS I = {iu}*(1 + v(ds))
Bsnk VDD PRE_SNK I = {iu}*(1 + v(dk))
.ends gd_dac

* comparison nodes as resistors to their rails, so that the idle half's node stays defined
.subckt gd_cmp VDD VSS XS XK FRS FRK PULLP PULLN TESTA FLAGS FLAGK VBN VBP LIMS NEARK
RS XS VSS 5k
RK XK VDD 5k
RFS FRS VDD 5k
RFK FRK VSS 5k
RFLS FLAGS VSS 1meg
RFLK FLAGK VSS 1meg
.ends gd_cmp

.subckt gd_bias VDD VSS IBIAS VBN VBP VCN VCP IDAC IPOR
RB IBIAS VSS 100k
RN VBN VSS 100k
RP VBP VDD 100k
RCN VCN VSS 100k
RCP VCP VDD 100k
RD IDAC VSS 100k
RI IPOR VSS 100k
.ends gd_bias

.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1
R1 d s 5k
.ends sg13_hv_nmos

.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1
R1 d s 5k
.ends sg13_hv_pmos
