.subckt fantail_booster_n vdd vss sense ref out bias

* tail
XM1 tail bias vdd vdd pfet_01v8 W=25 L=0.5 nf=5 ; 0.1 mA at 4 uA/um

* input pair
XM2 mirror ref tail tail pfet_01v8 W=40 L=0.22 nf=8 ; L=0.22 keeps abs(Vtp) in 0.73 to 1.09 V over the corners
XM3 out sense tail tail pfet_01v8 W=40 L=0.22 nf=8 ; matches XM2

* mirror
XM4 mirror mirror vss vss nfet_01v8 W=10 L=1 nf=2 ; long for gain
XM5 out mirror vss vss nfet_01v8 W=10 L=1 nf=2 ; matches XM4
.ends
