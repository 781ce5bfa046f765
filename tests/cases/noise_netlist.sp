* netlist of a noise bench, cut down to the devices that the totals name
.subckt fantail_ota vdd vss inp inn outp outn cmfb vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vwell
Xcore vdd vss inp inn outp outn cmfb vbp_tail vbn vbp gn_p gn_n gp_p gp_n xn_p xn_n xp_p xp_n vwell
+ fantail_folded
Xboost_n_p vdd vss xn_p vref_n gn_p vbn_boost fantail_booster_n
.ends fantail_ota
.subckt fantail_folded vdd vss inp inn outp outn cmfb vbp_tail vbn vbp gn_p gn_n gp_p gp_n xn_p xn_n xp_p xp_n vwell
XM2 xn_n inp tail tail sky130_fd_pr__pfet_01v8_lvt l=0.5 w=360 nf=36 ad='int((nf+1)/2) * W/nf * 0.29'
XM4 xn_p vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=70 nf=35
.ends
.subckt fantail_booster_n vdd vss sense ref out bias
XM2 mirror ref tail tail sky130_fd_pr__pfet_01v8 l=0.75 w=60 nf=12
.ends
.subckt fantail_sampler vdd vss inp inn outp outn sump sumn vcmi p1 p1e p1r p2
XM7 plate_p p2t outp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2
XM1 inp p1t plate_p vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6
.ends
Xota vdd vss sumn sump outp outn cmfb vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vwell fantail_ota
Xsampler vdd vss inp inn outp outn sump sumn vcmi p1 p1e p1r p2 fantail_sampler
