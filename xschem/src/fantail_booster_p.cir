.subckt fantail_booster_p vdd vss sense ref out bias

* tail
XM1 tail bias vss vss nfet_01v8 W=15 L=1 nf=2 ; 0.15 mA at 10 uA/um

* input pair
XM2 mirror ref tail vss nfet_01v8 W=14 L=0.5 nf=2 ; L=0.5 for gain at 60 mV less Vtn than minimum length
XM3 out sense tail vss nfet_01v8 W=14 L=0.5 nf=2 ; matches XM2

* mirror
XM4 mirror mirror vdd vdd pfet_01v8_lvt W=16 L=0.6 nf=4 ; L=0.6 trades gain against the mirror pole, which must clear the loop
XM5 out mirror vdd vdd pfet_01v8_lvt W=16 L=0.6 nf=4 ; matches XM4
.ends
