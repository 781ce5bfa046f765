* fantail_bias: constant-gm bias generator, booster references, vcm and vcmi
.subckt fantail_bias vdd vss vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vcm vcmi vwell

* constant-gm core
XM1 ng ng vss vss nfet_01v8 W=10 L=2 nf=2 ; wide, so the sinks under the PMOS references keep headroom at the cold corners
XM2 pg ng nr vss nfet_01v8 W=40 L=2 nf=8 ; four times XM1
XM3 pg pg vdd vdd pfet_01v8 W=4 L=2 nf=1 ; long for supply rejection
XM4 ng pg vdd vdd pfet_01v8 W=4 L=2 nf=1
XR1 nr vss vss res_high_po W=1 L=19.2 ; 9.3 uA in the core at tt

* start-up
XM5 su vss vdd vdd pfet_01v8 W=0.42 L=16 nf=1 ; weak pull-up, under 1 uA at every corner
XM6 su ng vss vss nfet_01v8 W=10 L=2 nf=2 ; copies the core current, so su falls once the core runs
XM7 pg su vss vss nfet_01v8 W=1 L=0.5 nf=1 ; pulls pg low while su is high. Not into ng, because Vtn + |Vtp| exceeds 1.71 V at ss_cold

* PMOS sources for the NMOS references
XM10 ncas pg vdd vdd pfet_01v8 W=8 L=2 nf=2 ; twice the core current
XM12 vbp_boost pg vdd vdd pfet_01v8 W=4.3 L=2 nf=1 ; the booster_p tail, at 0.75 V drain, gets 0.225 mA
XM13 gn_rep pg vdd vdd pfet_01v8 W=7.5 L=2 nf=2 ; near the sinks' current density in XM25

* vbn reference current
* A quarter of the tail's half and of one whole source, from copies of their own references, so
* that the sinks follow the tail and the sources at every corner and leave cmfb near vbp.
XM11 vbn vbp_tail vdd vdd pfet_01v8 W=24 L=0.5 nf=12 ; an eighth of the tail
XM14 vbn vbp vdd vdd pfet_01v8 W=142 L=1 nf=71 ; a quarter of a source, trimmed for cmfb at vbp

* NMOS cascode bias
XM20 ncas ncas vss vss nfet_01v8 W=0.6 L=1 nf=1 ; about four times the sinks' current density, trimmed for vref_n

* vbn reference
XM21 xn_vbn vbn vss vss nfet_01v8 W=56 L=1.5 nf=28 ; 1:4 against each sink, in the same 2 um fingers
XM22 vbn ncas xn_vbn vss nfet_01v8 W=84 L=1.5 nf=28 ; 1.5 times XM21, so XM21 sits near vref_n like the sinks

* vbp_boost reference
XM23 xn_boost vbp_boost vss vss nfet_01v8 W=2 L=1 nf=1
XM24 vbp_boost ncas xn_boost vss nfet_01v8 W=3 L=1 nf=1

* vref_n replica
XM25 vref_n gn_rep vss vss nfet_01v8 W=2 L=1 nf=1 ; only needs to stay saturated
XM26 gn_rep ncas vref_n vss nfet_01v8 W=3.5 L=1 nf=1 ; with XM20, puts the sinks 60 to 110 mV over Vdsat across the corners

* NMOS sinks for the PMOS references
XM30 pcas ng vss vss nfet_01v8 W=10 L=2 nf=2 ; copies XM1
XM31 vbp_tail ng vss vss nfet_01v8 W=220 L=2 nf=20 ; 0.225 mA, a quarter of the tail
XM32 vbp ng vss vss nfet_01v8 W=108 L=2 nf=10 ; 0.107 mA, a quarter of the fixed source
XM33 vbn_boost ng vss vss nfet_01v8 W=8.6 L=2 nf=2 ; 4 uA/um in XM45
XM34 gp_rep ng vss vss nfet_01v8 W=9.4 L=2 nf=2 ; vref_p replica current

* PMOS cascode bias
XM40 pcas pcas vdd vdd pfet_01v8 W=0.5 L=0.5 nf=1 ; a quarter of the mirror's W/L

* vbp_tail reference
XM41 xp_tail vbp_tail vdd vdd pfet_01v8 W=50 L=0.5 nf=25 ; 1:4 against the tail, in the same 2 um fingers
XM42 vbp_tail pcas xp_tail xp_tail pfet_01v8 W=200 L=0.5 nf=25 ; four times XM41, own well

* vbp reference
XM43 xp_vbp vbp vdd vdd pfet_01v8 W=118 L=1 nf=59 ; 1:4 against each fixed source, in the same 2 um fingers
XM44 vbp pcas xp_vbp xp_vbp pfet_01v8 W=236 L=0.5 nf=59

* vbn_boost reference
XM45 xp_boost vbn_boost vdd vdd pfet_01v8 W=2 L=0.5 nf=1
XM46 vbn_boost pcas xp_boost xp_boost pfet_01v8 W=8 L=0.5 nf=1

* vref_p replica
XM47 vref_p gp_rep vdd vdd pfet_01v8 W=8 L=1 nf=4 ; also carries the well divider
XM48 gp_rep pcas vref_p vref_p pfet_01v8 W=2.55 L=0.5 nf=1 ; own well; trimmed so vref_p keeps the sources 50 to 90 mV over Vdsat

* PMOS cascode well
* The well sits three quarters of a weak-inversion lvt Vsg under vref_p, which tracks the cascode's
* own Vt: 0.57 V at sf_cold, where booster_p needs the cascode's Vsg low, and 0.26 to 0.31 V at the hot corners,
* where a deeper well would leave the cascode almost no Vt and forward-bias its sources.
XM36 well_diode well_diode vref_p vref_p pfet_01v8_lvt W=20 L=1 nf=2 ; weak inversion at every corner
XM35 well_diode ng vss vss nfet_01v8 W=10 L=2 nf=2 ; the core current
XR40 vref_p vwell vss res_high_po W=1 L=450
XR41 vwell well_diode vss res_high_po W=1 L=150

* vcm divider, 9 units over 8, for 0.53 VDD
XR50 vdd rcm1 vss res_high_po W=1 L=35
XR51 rcm1 rcm2 vss res_high_po W=1 L=35
XR52 rcm2 rcm3 vss res_high_po W=1 L=35
XR53 rcm3 rcm4 vss res_high_po W=1 L=35
XR54 rcm4 rcm5 vss res_high_po W=1 L=35
XR55 rcm5 rcm6 vss res_high_po W=1 L=35
XR56 rcm6 rcm7 vss res_high_po W=1 L=35
XR57 rcm7 vcm vss res_high_po W=1 L=35
XR58 vcm rcm8 vss res_high_po W=1 L=35
XR59 rcm8 rcm9 vss res_high_po W=1 L=35
XR60 rcm9 rcm10 vss res_high_po W=1 L=35
XR61 rcm10 rcm11 vss res_high_po W=1 L=35
XR62 rcm11 rcm12 vss res_high_po W=1 L=35
XR63 rcm12 rcm13 vss res_high_po W=1 L=35
XR64 rcm13 rcm14 vss res_high_po W=1 L=35
XR65 rcm14 rcm15 vss res_high_po W=1 L=35
XR66 rcm15 vss vss res_high_po W=1 L=35

* vcmi divider, 13 units over 5
XR20 vdd rci1 vss res_high_po W=1 L=40
XR21 rci1 rci2 vss res_high_po W=1 L=40
XR22 rci2 rci3 vss res_high_po W=1 L=40
XR23 rci3 rci4 vss res_high_po W=1 L=40
XR24 rci4 rci5 vss res_high_po W=1 L=40
XR25 rci5 rci6 vss res_high_po W=1 L=40
XR26 rci6 rci7 vss res_high_po W=1 L=40
XR27 rci7 rci8 vss res_high_po W=1 L=40
XR28 rci8 rci9 vss res_high_po W=1 L=40
XR29 rci9 rci10 vss res_high_po W=1 L=40
XR30 rci10 rci11 vss res_high_po W=1 L=40
XR31 rci11 rci12 vss res_high_po W=1 L=40
XR32 rci12 vcmi vss res_high_po W=1 L=40
XR33 vcmi rci13 vss res_high_po W=1 L=40
XR34 rci13 rci14 vss res_high_po W=1 L=40
XR35 rci14 rci15 vss res_high_po W=1 L=40
XR36 rci15 rci16 vss res_high_po W=1 L=40
XR37 rci16 vss vss res_high_po W=1 L=40

* decoupling
XC1 vcm vss cap_mim_m3_1 W=32 L=32 ; 2 pF against the CMFB's Cr
XC2 vcmi vss cap_mim_m3_1 W=70 L=70 ; 10 pF, takes the Cs top-plate charge each track phase
XC3 vbn vss cap_mim_m3_1 W=25 L=25
XC4 vbp_boost vss cap_mim_m3_1 W=25 L=25
XC5 gn_rep vss cap_mim_m3_1 W=25 L=25 ; on the replica's gate, the dominant pole of its loop, as XC9
XC6 vbp_tail vdd cap_mim_m3_1 W=25 L=25
XC7 vbp vdd cap_mim_m3_1 W=25 L=25
XC8 vbn_boost vdd cap_mim_m3_1 W=25 L=25
XC9 gp_rep vdd cap_mim_m3_1 W=25 L=25 ; on the replica's gate: placed on vref_p instead, it let this loop oscillate at 75 MHz
XC10 vref_p vdd cap_mim_m3_1 W=10 L=10 ; 0.2 pF against booster kickback, small enough to keep this pole above the loop's crossover
XC11 vref_n vss cap_mim_m3_1 W=10 L=10 ; as XC10
.ends
