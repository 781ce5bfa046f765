* fantail_sampler: bottom-plate sampling switches and flip-around capacitors
.subckt fantail_sampler vdd vss inp inn outp outn sump sumn vcmi p1 p1e p1r p2

* sampling capacitors
XC1 sump plate_p cap_mim_m3_1 W=31.5 L=31.5 ; 2.0 pF, top plate on the summing node to keep its parasitic off the OTA input
XC2 sumn plate_n cap_mim_m3_1 W=31.5 L=31.5 ; 2.0 pF, as XC1

* input gates on p1
XM1 inp p1t plate_p vss nfet_01v8_lvt W=60 L=0.15 nf=6 ; 50 ohm source, track tau under 0.3 ns with 2 pF
XM2 inp p1b plate_p vdd pfet_01v8_lvt W=180 L=0.35 nf=18 ; carries the upper half of the range
XM3 inn p1t plate_n vss nfet_01v8_lvt W=60 L=0.15 nf=6 ; as XM1
XM4 inn p1b plate_n vdd pfet_01v8_lvt W=180 L=0.35 nf=18 ; as XM2

* top-plate switches on p1e
XM5 sump p1et vcmi vss nfet_01v8_lvt W=60 L=0.15 nf=6 ; 18 ohm at 0.5 V, injection is common mode
XM6 sumn p1et vcmi vss nfet_01v8_lvt W=60 L=0.15 nf=6 ; as XM5

* flip gates on p2
XM7 plate_p p2t outp vss nfet_01v8_lvt W=20 L=0.15 nf=2 ; inside the hold loop, pole with Cs well above 1 GHz
XM8 plate_p p2b outp vdd pfet_01v8_lvt W=60 L=0.35 nf=6 ; upper half of the output range
XM9 plate_n p2t outn vss nfet_01v8_lvt W=20 L=0.15 nf=2 ; as XM7
XM10 plate_n p2b outn vdd pfet_01v8_lvt W=60 L=0.35 nf=6 ; as XM8

* output short on p1r
XM11 outp p1rt outn vss nfet_01v8_lvt W=5 L=0.15 nf=1 ; equalises 1.85 pF per side well inside track
XM12 outp p1rb outn vdd pfet_01v8_lvt W=10 L=0.35 nf=1 ; as XM11

* p1 drivers
XM13 p1b p1 vss vss nfet_01v8 W=8 L=0.15 nf=2 ; 1.3 pF of PMOS gate, edges near 0.2 ns
XM14 p1b p1 vdd vdd pfet_01v8 W=16 L=0.15 nf=4 ; as XM13
XM15 p1m p1 vss vss nfet_01v8 W=1 L=0.15 nf=1 ; first stage of the NMOS gate drive
XM16 p1m p1 vdd vdd pfet_01v8 W=2 L=0.15 nf=1 ; as XM15
XM17 p1t p1m vss vss nfet_01v8 W=4 L=0.15 nf=1 ; 0.25 pF of NMOS gate, same load and delay as p1et
XM18 p1t p1m vdd vdd pfet_01v8 W=8 L=0.15 nf=2 ; as XM17

* p1e drivers
XM19 p1em p1e vss vss nfet_01v8 W=1 L=0.15 nf=1 ; matches XM15 so the lead from the phase generator is kept
XM20 p1em p1e vdd vdd pfet_01v8 W=2 L=0.15 nf=1 ; as XM19
XM21 p1et p1em vss vss nfet_01v8 W=4 L=0.15 nf=1 ; matches XM17
XM22 p1et p1em vdd vdd pfet_01v8 W=8 L=0.15 nf=2 ; as XM21

* p2 drivers
XM23 p2b p2 vss vss nfet_01v8 W=4 L=0.15 nf=1 ; 0.45 pF of PMOS gate
XM24 p2b p2 vdd vdd pfet_01v8 W=8 L=0.15 nf=2 ; as XM23
XM25 p2m p2 vss vss nfet_01v8 W=1 L=0.15 nf=1 ; first stage of the NMOS gate drive
XM26 p2m p2 vdd vdd pfet_01v8 W=2 L=0.15 nf=1 ; as XM25
XM27 p2t p2m vss vss nfet_01v8 W=2 L=0.15 nf=1 ; 0.1 pF of NMOS gate
XM28 p2t p2m vdd vdd pfet_01v8 W=4 L=0.15 nf=1 ; as XM27

* p1r drivers
XM29 p1rb p1r vss vss nfet_01v8 W=1 L=0.15 nf=1 ; small short switch
XM30 p1rb p1r vdd vdd pfet_01v8 W=2 L=0.15 nf=1 ; as XM29
XM31 p1rm p1r vss vss nfet_01v8 W=0.42 L=0.15 nf=1 ; minimum size
XM32 p1rm p1r vdd vdd pfet_01v8 W=0.84 L=0.15 nf=1 ; as XM31
XM33 p1rt p1rm vss vss nfet_01v8 W=1 L=0.15 nf=1 ; small short switch
XM34 p1rt p1rm vdd vdd pfet_01v8 W=2 L=0.15 nf=1 ; as XM33

* wire load estimate
XC3 sump vss cap_mim_m3_1 W=3 L=3 ; summing node run to the OTA input, 20 fF
XC4 sumn vss cap_mim_m3_1 W=3 L=3 ; as XC3
XC5 plate_p vss cap_mim_m3_1 W=3 L=3 ; bottom plate to the input and flip switches, 20 fF
XC6 plate_n vss cap_mim_m3_1 W=3 L=3 ; as XC5
XC7 p1b vss cap_mim_m3_1 W=3 L=3 ; gate line along the input switches, 20 fF
XC8 p1t vss cap_mim_m3_1 W=3 L=3 ; as XC7
XC9 p1et vss cap_mim_m3_1 W=3 L=3 ; gate line along the top-plate switches, 20 fF
.ends
