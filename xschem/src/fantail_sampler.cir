* fantail_sampler: bottom-plate sampling switches and flip-around capacitors
.subckt fantail_sampler vdd vss inp inn outp outn sump sumn vcmi p1 p1e p1r p2

* sampling capacitors
XC1 sump plate_p cap_mim_m3_1 W=38.6 L=38.6 ; 3.0 pF, 1.5 times the first cut for its kT/C; top plate on the summing node to keep its parasitic off the OTA input
XC2 sumn plate_n cap_mim_m3_1 W=38.6 L=38.6 ; as XC1

* input gates on p1
XM1 inp p1t plate_p vss nfet_01v8_lvt W=360 L=0.15 nf=36 ; six times the first cut; wide NMOS and a modest PMOS give the least HD3 across the corners, since the PMOS channel charge flows through the source
XM2 inp p1b plate_p vdd pfet_01v8_lvt W=270 L=0.35 nf=27 ; 1.5 times the first cut; wider only adds channel charge that the 50 ohm source must supply
XM3 inn p1t plate_n vss nfet_01v8_lvt W=360 L=0.15 nf=36 ; as XM1
XM4 inn p1b plate_n vdd pfet_01v8_lvt W=270 L=0.35 nf=27 ; as XM2

* top-plate switches on p1e
XM5 sump p1et vcmi vss nfet_01v8_lvt W=22.5 L=0.15 nf=3 ; small: its channel charge splits with the input gate's resistance and set HD3 at tt when larger
XM6 sumn p1et vcmi vss nfet_01v8_lvt W=22.5 L=0.15 nf=3 ; as XM5

* flip gates on p2
XM7 plate_p p2t outp vss nfet_01v8_lvt W=80 L=0.15 nf=8 ; inside the hold loop; 24 ohm with XM8 at 0.9 V and 85 C. Wider lowers the hold noise at the outputs but slows settling
XM8 plate_p p2b outp vdd pfet_01v8_lvt W=240 L=0.35 nf=24 ; three times XM7, carries the upper half of the output range
XM9 plate_n p2t outn vss nfet_01v8_lvt W=80 L=0.15 nf=8 ; as XM7
XM10 plate_n p2b outn vdd pfet_01v8_lvt W=240 L=0.35 nf=24 ; as XM8

* output short on p1r
XM11 outp p1rt outn vss nfet_01v8_lvt W=7.5 L=0.15 nf=1 ; 1.5 times the first cut with the hold network
XM12 outp p1rb outn vdd pfet_01v8_lvt W=15 L=0.35 nf=2 ; as XM11

* p1 drivers
XM13 p1b p1 vss vss nfet_01v8 W=12 L=0.15 nf=3 ; 2 pF of PMOS gate, edges near 0.2 ns
XM14 p1b p1 vdd vdd pfet_01v8 W=24 L=0.15 nf=6 ; as XM13
XM15 p1m p1 vss vss nfet_01v8 W=6 L=0.15 nf=2 ; first stage of the NMOS gate drive
XM16 p1m p1 vdd vdd pfet_01v8 W=12 L=0.15 nf=3 ; as XM15
XM17 p1t p1m vss vss nfet_01v8 W=24 L=0.15 nf=6 ; 1.5 pF of NMOS gate, same fan-out as the p1et chain
XM18 p1t p1m vdd vdd pfet_01v8 W=48 L=0.15 nf=12 ; as XM17

* p1e drivers
XM19 p1em p1e vss vss nfet_01v8 W=0.6 L=0.15 nf=1 ; a tenth of XM15 for its smaller load, so both chains keep the first cut's edges and delays
XM20 p1em p1e vdd vdd pfet_01v8 W=1.2 L=0.15 nf=1 ; as XM19
XM21 p1et p1em vss vss nfet_01v8 W=2.4 L=0.15 nf=1 ; 0.12 pF of NMOS gate and wire
XM22 p1et p1em vdd vdd pfet_01v8 W=4.8 L=0.15 nf=2 ; as XM21

* p2 drivers
XM23 p2b p2 vss vss nfet_01v8 W=19 L=0.15 nf=5 ; 1.8 pF of PMOS gate, edges near 0.14 ns, set by the edge of p2 itself
XM24 p2b p2 vdd vdd pfet_01v8 W=38 L=0.15 nf=10 ; as XM23
XM25 p2m p2 vss vss nfet_01v8 W=4 L=0.15 nf=1 ; first stage of the NMOS gate drive
XM26 p2m p2 vdd vdd pfet_01v8 W=8 L=0.15 nf=2 ; as XM25
XM27 p2t p2m vss vss nfet_01v8 W=8 L=0.15 nf=2 ; 0.4 pF of NMOS gate
XM28 p2t p2m vdd vdd pfet_01v8 W=16 L=0.15 nf=4 ; as XM27

* p1r drivers
XM29 p1rb p1r vss vss nfet_01v8 W=1.5 L=0.15 nf=1 ; small short switch
XM30 p1rb p1r vdd vdd pfet_01v8 W=3 L=0.15 nf=1 ; as XM29
XM31 p1rm p1r vss vss nfet_01v8 W=0.63 L=0.15 nf=1 ; 1.5 times minimum size
XM32 p1rm p1r vdd vdd pfet_01v8 W=1.26 L=0.15 nf=1 ; as XM31
XM33 p1rt p1rm vss vss nfet_01v8 W=1.5 L=0.15 nf=1 ; small short switch
XM34 p1rt p1rm vdd vdd pfet_01v8 W=3 L=0.15 nf=1 ; as XM33

* wire load estimate
XC3 sump vss cap_mim_m3_1 W=3.7 L=3.7 ; summing node run to the OTA input, 30 fF
XC4 sumn vss cap_mim_m3_1 W=3.7 L=3.7 ; as XC3
XC5 plate_p vss cap_mim_m3_1 W=3.7 L=3.7 ; bottom plate to the input and flip switches, 30 fF
XC6 plate_n vss cap_mim_m3_1 W=3.7 L=3.7 ; as XC5
XC7 p1b vss cap_mim_m3_1 W=3.7 L=3.7 ; gate line along the input switches, 30 fF
XC8 p1t vss cap_mim_m3_1 W=3.7 L=3.7 ; as XC7
XC9 p1et vss cap_mim_m3_1 W=3.7 L=3.7 ; gate line along the top-plate switches, 30 fF
.ends
