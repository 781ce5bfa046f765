.subckt fantail_booster_n vdd vss sense ref out bias

* tail
XM1 tail bias vdd vdd pfet_01v8 W=25 L=0.5 nf=5 ; 0.1 mA at 4 uA/um

* input pair
XM2 mirror ref tail tail pfet_01v8 W=60 L=0.75 nf=12 ; L=0.75 for gain near 90, where L=0.22 gave 20
XM3 out sense tail tail pfet_01v8 W=60 L=0.75 nf=12 ; matches XM2

* mirror
XM4 mirror mirror vss vss nfet_01v8 W=10 L=1 nf=2 ; long for gain
XM5 out mirror vss vss nfet_01v8 W=10 L=1 nf=2 ; matches XM4
.ends
