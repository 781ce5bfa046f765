.subckt fantail_folded vdd vss inp inn outp outn cmfb vbp_tail vbn vbp gn_p gn_n gp_p gp_n xn_p xn_n xp_p xp_n vwell

* input pair and tail
XM1 tail vbp_tail vdd vdd pfet_01v8 W=200 L=0.5 nf=100 ; 0.9 mA; 2 um fingers like its reference
XM2 xn_n inp tail tail pfet_01v8_lvt W=540 L=0.5 nf=54 ; gm/Id near 12, 5.4 mS at 0.45 mA
XM3 xn_p inn tail tail pfet_01v8_lvt W=540 L=0.5 nf=54 ; matches XM2

* sinks
XM4 xn_p vbn vss vss nfet_01v8 W=224 L=1.5 nf=112 ; 0.975 mA at 0.2 V Vdsat at tt, 0.25 V at fs_hot; L=1.5, since its gds near the knee sets the fold-node resistance
XM5 xn_n vbn vss vss nfet_01v8 W=224 L=1.5 nf=112 ; matches XM4

* NMOS cascodes
XM6 outp gn_p xn_p vss nfet_01v8_lvt W=240 L=0.75 nf=24 ; L=0.75 for gm*ro, at Vdsat near 0.15 V at fs_hot
XM7 outn gn_n xn_n vss nfet_01v8_lvt W=240 L=0.75 nf=24 ; matches XM6

* PMOS cascodes
XM8 outp gp_p xp_p vwell pfet_01v8_lvt W=1024 L=0.5 nf=64 ; well about 0.55 V under its source and a low current density put Vsg at 0.55 V at sf_cold, where booster_p needs it under 0.68 V
XM9 outn gp_n xp_n vwell pfet_01v8_lvt W=1024 L=0.5 nf=64 ; matches XM8

* PMOS sources
XM10 xp_p vbp vdd vdd pfet_01v8 W=472 L=1 nf=236 ; fixed part; L=1 for the upper output resistance, wide for Vdsat near 0.2 V at the hot corners
XM11 xp_p cmfb vdd vdd pfet_01v8 W=104 L=1 nf=52 ; CMFB part, a fifth of the source
XM12 xp_n vbp vdd vdd pfet_01v8 W=472 L=1 nf=236 ; matches XM10
XM13 xp_n cmfb vdd vdd pfet_01v8 W=104 L=1 nf=52 ; matches XM11
.ends
