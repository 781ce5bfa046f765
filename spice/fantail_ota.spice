* fantail_ota: folded-cascode core with one booster on each cascode

.subckt fantail_ota vdd vss inp inn outp outn cmfb vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vwell

Xcore vdd vss inp inn outp outn cmfb vbp_tail vbn vbp gn_p gn_n gp_p gp_n xn_p xn_n xp_p xp_n vwell fantail_folded

* NMOS cascode boosters
Xboost_n_p vdd vss xn_p vref_n gn_p vbn_boost fantail_booster_n
Xboost_n_n vdd vss xn_n vref_n gn_n vbn_boost fantail_booster_n

* PMOS cascode boosters
Xboost_p_p vdd vss xp_p vref_p gp_p vbp_boost fantail_booster_p
Xboost_p_n vdd vss xp_n vref_p gp_n vbp_boost fantail_booster_p

.ends fantail_ota
