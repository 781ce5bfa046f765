* fantail_bias start-up from a VDD ramp

* supply ramp, 1 ohm source
Vsupply supply 0 PWL(0 0 {ramp} {vdd})
Rsupply supply vdd 1
.csparam ramp_time={ramp}

* device under test
Xbias vdd 0 vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vcm vcmi vwell fantail_bias

* OTA bias devices
* Stand-ins at the OTA's sizes, with drains held at their working voltages by
* followers of vdd or of the references, so they track the ramp.
Etail_drain tail_drain 0 vdd 0 0.611
Vtail_sense tail_drain tail_sense 0
Xtail tail_sense vbp_tail vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=150 nf=30

Esink_drain sink_drain 0 vref_n 0 1
Vsink_sense sink_drain sink_sense 0
Xsink_p sink_sense vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=65 nf=13
Xsink_n sink_drain vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=65 nf=13

Esource_drain source_drain 0 vref_p 0 1
Xsource_p source_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=60 nf=12
Xsource_n source_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=60 nf=12

* booster tails and inputs
Eboost_n_tail boost_n_tail 0 vdd 0 0.65
Xboost_n_tail_p boost_n_tail vbn_boost vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=4
Xboost_n_tail_n boost_n_tail vbn_boost vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=4
Xboost_n_in_p boost_n_tail vref_n boost_n_tail vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2
Xboost_n_in_n boost_n_tail vref_n boost_n_tail vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2

Eboost_p_tail boost_p_tail 0 vdd 0 0.42
Xboost_p_tail_p boost_p_tail vbp_boost 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4
Xboost_p_tail_n boost_p_tail vbp_boost 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4
Xboost_p_in_p boost_p_tail vref_p boost_p_tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2
Xboost_p_in_n boost_p_tail vref_p boost_p_tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2

* common-mode loads
Xcr_p vcm 0 sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1
Xcr_n vcm 0 sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1
Xcs_p vcmi 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1
Xcs_n vcmi 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1

* settling of the mirrored currents
* The reference current is read where it leaves the block, in the OTA tail and
* in one sink, and the later of the two counts. A current that ends below a
* third of its tt value means that the core never started, and the row gets
* the whole window so that it fails.
.control
let window = 20u
let tstop = ramp_time + window
tran 2n $&tstop 0 10n

let tail = -i(Vtail_sense)
let sink = i(Vsink_sense)
let points = length(tail)
let tail_final = tail[points - 1]
let sink_final = sink[points - 1]
let tail_error = abs(tail / tail_final - 1)
let sink_error = abs(sink / sink_final - 1)
meas tran tail_exit when tail_error=0.01 cross=last
meas tran sink_exit when sink_error=0.01 cross=last

let settle = window
if tail_final > 0.2m
  if sink_final > 0.2m
    let last_exit = max(tail_exit, sink_exit)
    let settle = max(last_exit - ramp_time, 0)
  end
end
let settle_us = settle / 1u
let tail_ma = tail_final / 1m
let sink_ma = sink_final / 1m
echo "tail_ma = $&tail_ma"
echo "sink_ma = $&sink_ma"
echo "settle_us = $&settle_us"
rusage time
.endc

.end
