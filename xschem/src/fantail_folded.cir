.subckt fantail_folded vdd vss inp inn outp outn cmfb vbp_tail vbn vbp gn_p gn_n gp_p gp_n xn_p xn_n xp_p xp_n vwell

* input pair and tail
XM1 tail vbp_tail vdd vdd pfet_01v8 W=134 L=0.5 nf=67 ; 0.6 mA; 2 um fingers like its reference, so the ratio holds over temperature
XM2 xn_n inp tail tail pfet_01v8_lvt W=360 L=0.5 nf=36 ; gm/Id near 12, 3.4 mS at tt; L=0.5 halves its gds at the fold node against L=0.35
XM3 xn_p inn tail tail pfet_01v8_lvt W=360 L=0.5 nf=36 ; matches XM2

* sinks
XM4 xn_p vbn vss vss nfet_01v8 W=70 L=1 nf=35 ; 0.65 mA; 2 um fingers like its reference
XM5 xn_n vbn vss vss nfet_01v8 W=70 L=1 nf=35 ; matches XM4

* NMOS cascodes
XM6 outp gn_p xn_p vss nfet_01v8_lvt W=120 L=0.75 nf=12 ; gm*ro near 80; longer L costs fold-node phase
XM7 outn gn_n xn_n vss nfet_01v8_lvt W=120 L=0.75 nf=12 ; matches XM6

* PMOS cascodes
XM8 outp gp_p xp_p vwell pfet_01v8_lvt W=600 L=0.75 nf=40 ; Vov under 0.1 V in its own well, L=0.75 for gm*ro near 38
XM9 outn gp_n xp_n vwell pfet_01v8_lvt W=600 L=0.75 nf=40 ; matches XM8

* PMOS sources
XM10 xp_p vbp vdd vdd pfet_01v8 W=46 L=0.5 nf=23 ; fixed part; with XM11 it carries the sink current less the input pair's share when cmfb sits at vbp
XM11 xp_p cmfb vdd vdd pfet_01v8 W=30 L=0.5 nf=15 ; CMFB part, 40 % of the source; 2 um fingers like the vbp reference
XM12 xp_n vbp vdd vdd pfet_01v8 W=46 L=0.5 nf=23 ; matches XM10
XM13 xp_n cmfb vdd vdd pfet_01v8 W=30 L=0.5 nf=15 ; matches XM11

* wire load estimate
XC1 outp vss cap_mim_m3_1 W=5 L=5 ; output wiring, 50 fF
XC2 outn vss cap_mim_m3_1 W=5 L=5 ; output wiring, 50 fF
XC3 xn_p vss cap_mim_m3_1 W=3 L=3 ; fold node wiring, 20 fF
XC4 xn_n vss cap_mim_m3_1 W=3 L=3 ; fold node wiring, 20 fF
.ends
