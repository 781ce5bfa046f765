.subckt fantail_booster_p vdd vss sense ref out bias

* tail
XM1 tail bias vss vss nfet_01v8 W=45 L=1 nf=6 ; 0.225 mA at 5 uA/um, wide for the tail's headroom at fs_hot

* input pair
XM2 mirror ref tail vss nfet_01v8 W=32 L=1.5 nf=4 ; near moderate inversion for gm/Id, since the gain is gm over the two drains' gds; Vgs less Vdsat is about 0.73 V at sf_cold whatever the size, which the cascode's Vsg must stay 50 mV under
XM3 out sense tail vss nfet_01v8 W=32 L=1.5 nf=4 ; matches XM2

* mirror
XM4 mirror mirror vdd vdd pfet_01v8_lvt W=384 L=2 nf=48 ; L=2 for gain; wide, because at fs_hot the output device keeps only about 0.55 V
XM5 out mirror vdd vdd pfet_01v8_lvt W=384 L=2 nf=48 ; matches XM4
.ends
