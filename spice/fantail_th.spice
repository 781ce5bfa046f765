* fantail_th: the whole track-and-hold

.subckt fantail_th vdd vss clk rst_n inp inn outp outn ready

* phases
Xclk clk rst_n p1 p1e p1r p2 init ready vdd vss fantail_clkgen

* bias and references
Xbias vdd vss vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vcm vcmi vwell fantail_bias

* amplifier, flipped around Cs in hold: sump goes to the inverting input
Xota vdd vss sumn sump outp outn cmfb vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vwell fantail_ota

* switches and capacitors
Xsampler vdd vss inp inn outp outn sump sumn vcmi p1 p1e p1r p2 fantail_sampler
Xcmfb vdd vss outp outn cmfb vcm vbp p1 p2 init fantail_cmfb

.ends fantail_th
