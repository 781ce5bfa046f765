* fantail_cmfb: switched-capacitor common-mode feedback, preset by a reset amplifier
.subckt fantail_cmfb vdd vss outp outn cmfb vcm vbp p1 p2 init

* sense capacitors
XC1 cmfb outp cap_mim_m3_1 W=16.2 L=16.2 ; Cc 0.54 pF, so 2 Cc covers the 1.08 pF of source gate that cmfb drives; top plate on cmfb
XC2 cmfb outn cap_mim_m3_1 W=16.2 L=16.2 ; as XC1
XC5 cmfb vdd cap_mim_m3_1 W=12.1 L=12.1 ; 0.3 pF to vdd lowers the CM loop gain, most needed in track with the next stage off

* refresh capacitors
XC3 refresh_p charge_p cap_mim_m3_1 W=16.2 L=16.2 ; Cr equal to Cc, so the error left by the preset falls to about 0.6 of itself each period; top plate on the cmfb side
XC4 refresh_n charge_n cap_mim_m3_1 W=16.2 L=16.2 ; as XC3

* refresh on p1
XM1 charge_p p1t vcm vss nfet_01v8_lvt W=3 L=0.15 nf=1 ; 0.54 pF, tau near 2.5 ns in the ss_cold dead band, well inside track
XM2 charge_p p1b vcm vdd pfet_01v8_lvt W=6 L=0.35 nf=1 ; as XM1
XM3 refresh_p p1t vbp vss nfet_01v8_lvt W=3 L=0.15 nf=1 ; as XM1
XM4 refresh_p p1b vbp vdd pfet_01v8_lvt W=6 L=0.35 nf=1 ; as XM1
XM5 charge_n p1t vcm vss nfet_01v8_lvt W=3 L=0.15 nf=1 ; as XM1
XM6 charge_n p1b vcm vdd pfet_01v8_lvt W=6 L=0.35 nf=1 ; as XM1
XM7 refresh_n p1t vbp vss nfet_01v8_lvt W=3 L=0.15 nf=1 ; as XM1
XM8 refresh_n p1b vbp vdd pfet_01v8_lvt W=6 L=0.35 nf=1 ; as XM1

* transfer on p2
XM9 charge_p p2t outp vss nfet_01v8_lvt W=3 L=0.15 nf=1 ; output side, 0.6 to 1.2 V
XM10 charge_p p2b outp vdd pfet_01v8_lvt W=6 L=0.35 nf=1 ; as XM9
XM11 refresh_p p2t cmfb vss nfet_01v8_lvt W=3 L=0.15 nf=1 ; scaled with Cr, so the injection stays the same share of cmfb
XM12 refresh_p p2b cmfb vdd pfet_01v8_lvt W=6 L=0.35 nf=1 ; as XM11
XM13 charge_n p2t outn vss nfet_01v8_lvt W=3 L=0.15 nf=1 ; as XM9
XM14 charge_n p2b outn vdd pfet_01v8_lvt W=6 L=0.35 nf=1 ; as XM9
XM15 refresh_n p2t cmfb vss nfet_01v8_lvt W=3 L=0.15 nf=1 ; as XM11
XM16 refresh_n p2b cmfb vdd pfet_01v8_lvt W=6 L=0.35 nf=1 ; as XM11

* reset amplifier bias
XM17 reset_source vbp vdd vdd pfet_01v8 W=2 L=1 nf=1 ; half a vbp reference finger, 4 uA at tt
XM18 reset_bias initb reset_source vdd pfet_01v8 W=1 L=0.5 nf=1 ; enable, long to keep its leakage low in normal operation
XM19 reset_bias reset_bias vss vss nfet_01v8 W=2 L=1 nf=1 ; mirror for the tail
XM20 reset_bias initb vss vss nfet_01v8 W=0.42 L=0.15 nf=1 ; holds the tail off in normal operation

* reset amplifier
XM21 reset_tail reset_bias vss vss nfet_01v8 W=2 L=1 nf=1 ; copies XM19
XM22 reset_sense outp reset_tail vss nfet_01v8_lvt W=1 L=1 nf=1 ; lvt, for the tail's headroom at ss_cold
XM23 reset_sense outn reset_tail vss nfet_01v8_lvt W=1 L=1 nf=1 ; as XM22
XM24 reset_out vcm reset_tail vss nfet_01v8_lvt W=1 L=1 nf=1 ; as XM22
XM25 reset_out vcm reset_tail vss nfet_01v8_lvt W=1 L=1 nf=1 ; as XM22
XM26 reset_sense reset_sense vdd vdd pfet_01v8 W=2 L=1 nf=1 ; mirror load
XM27 reset_out reset_sense vdd vdd pfet_01v8 W=2 L=1 nf=1 ; as XM26
XM28 reset_sense initt vdd vdd pfet_01v8 W=0.42 L=0.15 nf=1 ; holds the mirror off in normal operation

* reset amplifier output on init
XM29 reset_out initt cmfb vss nfet_01v8_lvt W=1 L=0.15 nf=1 ; only a few fF on cmfb once open
XM30 reset_out initb cmfb vdd pfet_01v8_lvt W=2 L=0.35 nf=1 ; as XM29

* p1 drivers
XM31 p1b p1 vss vss nfet_01v8 W=1.26 L=0.15 nf=1 ; three times the first cut with the switches
XM32 p1b p1 vdd vdd pfet_01v8 W=2.52 L=0.15 nf=1 ; as XM31
XM33 p1t p1b vss vss nfet_01v8 W=1.26 L=0.15 nf=1 ; as XM31
XM34 p1t p1b vdd vdd pfet_01v8 W=2.52 L=0.15 nf=1 ; as XM31

* p2 drivers
XM35 p2b p2 vss vss nfet_01v8 W=1.26 L=0.15 nf=1 ; three times the first cut with the switches
XM36 p2b p2 vdd vdd pfet_01v8 W=2.52 L=0.15 nf=1 ; as XM35
XM37 p2t p2b vss vss nfet_01v8 W=1.26 L=0.15 nf=1 ; as XM35
XM38 p2t p2b vdd vdd pfet_01v8 W=2.52 L=0.15 nf=1 ; as XM35

* init drivers
XM39 initb init vss vss nfet_01v8 W=0.42 L=0.15 nf=1 ; few fF of switch gate
XM40 initb init vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 ; as XM39
XM41 initt initb vss vss nfet_01v8 W=0.42 L=0.15 nf=1 ; as XM39
XM42 initt initb vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 ; as XM39

* wire load estimate
XC6 cmfb vss cap_mim_m3_1 W=3 L=3 ; cmfb run to the OTA's source gates, 20 fF
.ends
