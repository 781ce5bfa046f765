.subckt fantail_booster_n vdd vss sense ref out bias

* tail
XM1 tail bias vdd vdd pfet_01v8 W=37.5 L=0.5 nf=5 ; 0.15 mA at 4 uA/um

* input pair
XM2 mirror ref tail tail pfet_01v8 W=60 L=0.75 nf=12 ; well at the tail takes 0.11 V of body effect off Vsg, which the tail needs at ss_cold; not wider, its gate loads the fold node
XM3 out sense tail tail pfet_01v8 W=60 L=0.75 nf=12 ; matches XM2

* mirror
XM4 mirror mirror vss vss nfet_01v8 W=8 L=3 nf=1 ; long and narrow, so its gm and noise stay under the inputs'
XM5 out mirror vss vss nfet_01v8 W=8 L=3 nf=1 ; matches XM4

* output load
XC1 out vss cap_mim_m3_1 W=8 L=8 ; moves the booster's doublet below the hold loop's crossover. Unloaded, both boosters crossed over within a factor of three of it (250 MHz at ss_cold), and the hold loop kept 50.6 degrees there. booster_p needs no load of its own.
.ends
