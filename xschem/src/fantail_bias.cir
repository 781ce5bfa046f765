* fantail_bias: constant-gm bias generator, booster references, vcm and vcmi
.subckt fantail_bias vdd vss vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vcm vcmi vwell

* constant-gm core
XM1 ng ng vss vss nfet_01v8 W=10 L=2 nf=2 ; wide, so the sinks under the PMOS references keep headroom at the cold corners
XM2 pg ng nr vss nfet_01v8 W=40 L=2 nf=8 ; four times XM1
XM3 pg pg vdd vdd pfet_01v8 W=4 L=2 nf=1 ; long for supply rejection
XM4 ng pg vdd vdd pfet_01v8 W=4 L=2 nf=1
XR1 nr vss vss res_high_po W=1 L=19.2 ; sets the core current, so that a vbn device runs at 10 uA/um at tt

* start-up
XM5 su vss vdd vdd pfet_01v8 W=0.42 L=16 nf=1 ; weak pull-up, under 1 uA at every corner
XM6 su ng vss vss nfet_01v8 W=10 L=2 nf=2 ; copies the core current, so su falls once the core runs
XM7 pg su vss vss nfet_01v8 W=1 L=0.5 nf=1 ; pulls pg low while su is high. Not into ng, because Vtn + |Vtp| exceeds 1.71 V at ss_cold

* PMOS sources for the NMOS references
XM10 ncas pg vdd vdd pfet_01v8 W=8 L=2 nf=2 ; twice the core current
XM11 vbn pg vdd vdd pfet_01v8 W=8 L=2 nf=2
XM12 vbp_boost pg vdd vdd pfet_01v8 W=7.5 L=2 nf=2 ; trimmed so the booster_p tail, at 0.75 V drain, gets 10 uA/um
XM13 gn_rep pg vdd vdd pfet_01v8 W=8 L=2 nf=2

* NMOS cascode bias
XM20 ncas ncas vss vss nfet_01v8 W=0.5 L=1 nf=1 ; a quarter of the mirror's W/L

* vbn reference
XM21 xn_vbn vbn vss vss nfet_01v8 W=2 L=1 nf=1 ; one 2 um finger, as wide as each sink finger, so the narrow-width shift of Vt matches
XM22 vbn ncas xn_vbn vss nfet_01v8 W=3 L=1 nf=1 ; 1.5 times the mirror's W/L, so XM21 sits near vref_n like the sinks

* vbp_boost reference
XM23 xn_boost vbp_boost vss vss nfet_01v8 W=2 L=1 nf=1
XM24 vbp_boost ncas xn_boost vss nfet_01v8 W=3 L=1 nf=1

* vref_n replica
XM25 vref_n gn_rep vss vss nfet_01v8 W=2 L=1 nf=1 ; copy of XM21
XM26 gn_rep ncas vref_n vss nfet_01v8 W=3.5 L=1 nf=1 ; a little wider than XM22 for 50 mV over Vdsat at sf_cold

* NMOS sinks for the PMOS references
XM30 pcas ng vss vss nfet_01v8 W=10 L=2 nf=2 ; copies XM1
XM31 vbp_tail ng vss vss nfet_01v8 W=9.3 L=2 nf=2 ; with the tail's 67 fingers gives 0.6 mA at tt
XM32 vbp ng vss vss nfet_01v8 W=10 L=2 nf=2
XM33 vbn_boost ng vss vss nfet_01v8 W=9.4 L=2 nf=2 ; trimmed as XM31
XM34 gp_rep ng vss vss nfet_01v8 W=10 L=2 nf=2

* PMOS cascode bias
XM40 pcas pcas vdd vdd pfet_01v8 W=0.5 L=0.5 nf=1 ; a quarter of the mirror's W/L

* vbp_tail reference
XM41 xp_tail vbp_tail vdd vdd pfet_01v8 W=2 L=0.5 nf=1 ; one 2 um finger, as wide as each tail finger
XM42 vbp_tail pcas xp_tail xp_tail pfet_01v8 W=8 L=0.5 nf=1 ; four times the mirror's W/L, own well

* vbp reference
XM43 xp_vbp vbp vdd vdd pfet_01v8 W=2 L=0.5 nf=1 ; one 2 um finger, as wide as each PMOS source finger
XM44 vbp pcas xp_vbp xp_vbp pfet_01v8 W=8 L=0.5 nf=1

* vbn_boost reference
XM45 xp_boost vbn_boost vdd vdd pfet_01v8 W=2 L=0.5 nf=1
XM46 vbn_boost pcas xp_boost xp_boost pfet_01v8 W=8 L=0.5 nf=1

* vref_p replica
XM47 vref_p gp_rep vdd vdd pfet_01v8 W=2 L=0.5 nf=1 ; copy of XM43
XM48 gp_rep pcas vref_p vref_p pfet_01v8 W=8 L=0.5 nf=1 ; own well, so vref_p sits at least 50 mV over Vdsat below vdd

* PMOS cascode well
XR40 vref_p vwell vss res_high_po W=1 L=2 ; well at the cascode sources for now

* vcm divider
XR10 vdd rcm1 vss res_high_po W=1 L=150
XR11 rcm1 vcm vss res_high_po W=1 L=150
XR12 vcm rcm2 vss res_high_po W=1 L=150
XR13 rcm2 vss vss res_high_po W=1 L=150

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
