* fantail_cmfb: switched-capacitor common-mode feedback with preset
.subckt fantail_cmfb vdd vss outp outn cmfb vcm vbp p1 p2 init

* sense capacitors
XC1 cmfb outp cap_mim_m3_1 W=8.5 L=8.5 ; Cc 150 fF, top plate on cmfb
XC2 cmfb outn cap_mim_m3_1 W=8.5 L=8.5 ; as XC1
XC5 cmfb vdd cap_mim_m3_1 W=10 L=10 ; 0.2 pF to vdd: lowers the CM loop gain, most needed in track with the next stage off

* refresh capacitors
XC3 refresh_p charge_p cap_mim_m3_1 W=6 L=6 ; Cr 75 fF, top plate on the cmfb side
XC4 refresh_n charge_n cap_mim_m3_1 W=6 L=6 ; as XC3

* refresh on p1
XM1 charge_p p1t vcm vss nfet_01v8_lvt W=1 L=0.15 nf=1 ; 75 fF, tau under 1 ns
XM2 charge_p p1b vcm vdd pfet_01v8_lvt W=2 L=0.35 nf=1 ; as XM1
XM3 refresh_p p1t vbp vss nfet_01v8_lvt W=1 L=0.15 nf=1 ; as XM1
XM4 refresh_p p1b vbp vdd pfet_01v8_lvt W=2 L=0.35 nf=1 ; as XM1
XM5 charge_n p1t vcm vss nfet_01v8_lvt W=1 L=0.15 nf=1 ; as XM1
XM6 charge_n p1b vcm vdd pfet_01v8_lvt W=2 L=0.35 nf=1 ; as XM1
XM7 refresh_n p1t vbp vss nfet_01v8_lvt W=1 L=0.15 nf=1 ; as XM1
XM8 refresh_n p1b vbp vdd pfet_01v8_lvt W=2 L=0.35 nf=1 ; as XM1

* transfer on p2
XM9 charge_p p2t outp vss nfet_01v8_lvt W=1 L=0.15 nf=1 ; output side, 0.6 to 1.2 V
XM10 charge_p p2b outp vdd pfet_01v8_lvt W=2 L=0.35 nf=1 ; as XM9
XM11 refresh_p p2t cmfb vss nfet_01v8_lvt W=1 L=0.15 nf=1 ; small, to keep injection on cmfb low
XM12 refresh_p p2b cmfb vdd pfet_01v8_lvt W=2 L=0.35 nf=1 ; as XM11
XM13 charge_n p2t outn vss nfet_01v8_lvt W=1 L=0.15 nf=1 ; as XM9
XM14 charge_n p2b outn vdd pfet_01v8_lvt W=2 L=0.35 nf=1 ; as XM9
XM15 refresh_n p2t cmfb vss nfet_01v8_lvt W=1 L=0.15 nf=1 ; as XM11
XM16 refresh_n p2b cmfb vdd pfet_01v8_lvt W=2 L=0.35 nf=1 ; as XM11

* preset on init
XM17 cmfb initt vbp vss nfet_01v8_lvt W=2 L=0.15 nf=1 ; holds cmfb at vbp against the source gates
XM18 cmfb initb vbp vdd pfet_01v8_lvt W=4 L=0.35 nf=1 ; as XM17
XM19 outp initt vcm vss nfet_01v8_lvt W=2 L=0.15 nf=1 ; clamps the output against the OTA's CM offset current
XM20 outp initb vcm vdd pfet_01v8_lvt W=4 L=0.35 nf=1 ; as XM19
XM21 outn initt vcm vss nfet_01v8_lvt W=2 L=0.15 nf=1 ; as XM19
XM22 outn initb vcm vdd pfet_01v8_lvt W=4 L=0.35 nf=1 ; as XM19

* p1 drivers
XM23 p1b p1 vss vss nfet_01v8 W=0.42 L=0.15 nf=1 ; few fF of switch gate
XM24 p1b p1 vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 ; as XM23
XM25 p1t p1b vss vss nfet_01v8 W=0.42 L=0.15 nf=1 ; as XM23
XM26 p1t p1b vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 ; as XM23

* p2 drivers
XM27 p2b p2 vss vss nfet_01v8 W=0.42 L=0.15 nf=1 ; few fF of switch gate
XM28 p2b p2 vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 ; as XM27
XM29 p2t p2b vss vss nfet_01v8 W=0.42 L=0.15 nf=1 ; as XM27
XM30 p2t p2b vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 ; as XM27

* init drivers
XM31 initb init vss vss nfet_01v8 W=0.42 L=0.15 nf=1 ; few fF of switch gate
XM32 initb init vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 ; as XM31
XM33 initt initb vss vss nfet_01v8 W=0.42 L=0.15 nf=1 ; as XM31
XM34 initt initb vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 ; as XM31

* wire load estimate
XC6 cmfb vss cap_mim_m3_1 W=3 L=3 ; cmfb run to the OTA's source gates, 20 fF
.ends
