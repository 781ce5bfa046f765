fantail-hold ota_ac: open-loop gain of fantail_ota at 0.9 V output common mode, hold load

*** include
.include $ROOT/spice/fantail_ota.spice

*** parameters
* rbig: the DC-only feedback paths; vswing: differential output forced by the DC loop
.param rbig=1e12 vswing=0

*** supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

*** bias and device under test
Xbias vdd vss vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vcm vcmi vwell fantail_bias
Xota vdd vss inp inn outp outn cmfb vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vwell fantail_ota

*** hold load
* 1 pF next stage, plus 0.55 pF for the CMFB capacitors and Cs in series with the OTA input;
* the OTA's own drains and wiring estimate make up the rest of the 1.85 pF hold load
XCnext_p outp vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCnext_n outn vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCrest_p outp vss sky130_fd_pr__cap_mim_m3_1 W=16.4 L=16.4
XCrest_n outn vss sky130_fd_pr__cap_mim_m3_1 W=16.4 L=16.4

*** input from 50 ohm, AC coupled
Vsig_p sig_p 0 DC 0 AC 0.5
Vsig_n sig_n 0 DC 0 AC -0.5
Rsrc_p sig_p src_p 50 noisy=0
Rsrc_n sig_n src_n 50 noisy=0
Cin_p src_p inp 1
Cin_n src_n inn 1

*** DC paths that close both loops at DC only
* The spec row holds the output common mode at 0.9 V at every supply, so the bench sets
* 0.9 V here in place of vcm (vdd/2), which sits 45 mV lower at 1.71 V.
Vocm ocm 0 0.9
* common mode: cmfb follows the output common mode less (0.9 V - vbp), as the SC CMFB does
Ecm_p cm_p cmfb ocm vbp 1
Ecm_n cm_n cmfb ocm vbp 1
Rcm_p outp cm_p {rbig} noisy=0
Rcm_n outn cm_n {rbig} noisy=0
* differential: each output to the opposite-sense input, shifted by (0.9 V - vcmi)
Vsw_p dm_p dms_p {vswing/2}
Vsw_n dm_n dms_n {-vswing/2}
Edm_p dms_p inn ocm vcmi 1
Edm_n dms_n inp ocm vcmi 1
Rdm_p outp dm_p {rbig} noisy=0
Rdm_n outn dm_n {rbig} noisy=0

.control
set num_threads=1

* gain with the DC paths at 1 Tohm, then at 10 Tohm
foreach config 1x 10x
  alterparam vswing=0
  alterparam rbig=1e12
  strcmp is_1x $config 1x
  if $is_1x <> 0
    alterparam rbig=1e13
  end
  reset
  op

  let outp_v = v(outp)
  let outn_v = v(outn)
  let out_cm_v = (v(outp) + v(outn))/2
  let out_error_mv = 1000*max(abs(v(outp) - 0.9), abs(v(outn) - 0.9))
  echo "out_cm_v_$config = $&out_cm_v"
  echo "outp_v_$config = $&outp_v"
  echo "outn_v_$config = $&outn_v"
  if out_error_mv > 10
    echo "error: an output sits $&out_error_mv mV from 0.9 V at rbig $config, so no gain is read"
    quit 1
  end

  if $is_1x = 0
    * least VDS - Vdsat of the output stack: sinks, NMOS cascodes, PMOS cascodes, PMOS sources
    let m_sink_p = abs(@m.xota.xcore.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xcore.xm4.msky130_fd_pr__nfet_01v8[vdsat])
    let m_sink_n = abs(@m.xota.xcore.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xcore.xm5.msky130_fd_pr__nfet_01v8[vdsat])
    let m_ncas_p = abs(@m.xota.xcore.xm6.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xcore.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    let m_ncas_n = abs(@m.xota.xcore.xm7.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xcore.xm7.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    let m_pcas_p = abs(@m.xota.xcore.xm8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xcore.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let m_pcas_n = abs(@m.xota.xcore.xm9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xcore.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let m_src_p = abs(@m.xota.xcore.xm10.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xcore.xm10.msky130_fd_pr__pfet_01v8[vdsat])
    let m_src_n = abs(@m.xota.xcore.xm12.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xcore.xm12.msky130_fd_pr__pfet_01v8[vdsat])
    let sink_margin_v = min(m_sink_p, m_sink_n)
    let ncas_margin_v = min(m_ncas_p, m_ncas_n)
    let pcas_margin_v = min(m_pcas_p, m_pcas_n)
    let source_margin_v = min(m_src_p, m_src_n)
    let stack_margin_v = min(min(sink_margin_v, ncas_margin_v), min(pcas_margin_v, source_margin_v))
    echo "sink_margin_v = $&sink_margin_v"
    echo "ncas_margin_v = $&ncas_margin_v"
    echo "pcas_margin_v = $&pcas_margin_v"
    echo "source_margin_v = $&source_margin_v"
    echo "stack_margin_v = $&stack_margin_v"

    * booster range: VDS - Vdsat of the input and mirror devices on each booster output
    foreach side p n
      let in_m = abs(@m.xota.xboost_n_{$side}.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xboost_n_{$side}.xm3.msky130_fd_pr__pfet_01v8[vdsat])
      let mir_m = abs(@m.xota.xboost_n_{$side}.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xboost_n_{$side}.xm5.msky130_fd_pr__nfet_01v8[vdsat])
      let margin = min(in_m, mir_m)
      echo "boost_n_{$side}_margin_v = $&margin"
      let in_m = abs(@m.xota.xboost_p_{$side}.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xboost_p_{$side}.xm3.msky130_fd_pr__nfet_01v8[vdsat])
      let mir_m = abs(@m.xota.xboost_p_{$side}.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xboost_p_{$side}.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let margin = min(in_m, mir_m)
      echo "boost_p_{$side}_margin_v = $&margin"
    end
  end

  ac dec 10 1 1e10
  let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
  let gain_mag_db = db(gain)
  let gain_lf = gain_mag_db[0]
  if $is_1x = 0
    echo "gain_db = $&gain_lf"
    meas ac ota_ugf_hz when gain_mag_db=0
    let phase_deg = 180/pi*cph(gain)
    meas ac ota_phase_deg find phase_deg at=ota_ugf_hz
    let ota_ugf_mhz = ota_ugf_hz/1e6
    let ota_pm_deg = 180 + ota_phase_deg
    echo "ota_ugf_mhz = $&ota_ugf_mhz"
    echo "ota_pm_deg = $&ota_pm_deg"
  else
    echo "gain_db_10x = $&gain_lf"
  end
end

* full swing: the DC loop sets outp to 1.2 V and outn to 0.6 V
alterparam rbig=1e12
alterparam vswing=0.6
reset
op
let outp_swing_v = v(outp)
let outn_swing_v = v(outn)
echo "outp_swing_v = $&outp_swing_v"
echo "outn_swing_v = $&outn_swing_v"
let m_sink = abs(@m.xota.xcore.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xcore.xm4.msky130_fd_pr__nfet_01v8[vdsat])
let m_sink = min(m_sink, abs(@m.xota.xcore.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xcore.xm5.msky130_fd_pr__nfet_01v8[vdsat]))
let m_ncas = abs(@m.xota.xcore.xm6.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xcore.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_ncas = min(m_ncas, abs(@m.xota.xcore.xm7.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xcore.xm7.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let m_pcas = abs(@m.xota.xcore.xm8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xcore.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_pcas = min(m_pcas, abs(@m.xota.xcore.xm9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xcore.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_src = abs(@m.xota.xcore.xm10.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xcore.xm10.msky130_fd_pr__pfet_01v8[vdsat])
let m_src = min(m_src, abs(@m.xota.xcore.xm12.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xcore.xm12.msky130_fd_pr__pfet_01v8[vdsat]))
let stack_margin_swing_v = min(min(m_sink, m_ncas), min(m_pcas, m_src))
echo "stack_margin_swing_v = $&stack_margin_swing_v"
foreach side p n
  let in_m = abs(@m.xota.xboost_n_{$side}.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xboost_n_{$side}.xm3.msky130_fd_pr__pfet_01v8[vdsat])
  let mir_m = abs(@m.xota.xboost_n_{$side}.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xboost_n_{$side}.xm5.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = min(in_m, mir_m)
  echo "boost_n_{$side}_margin_swing_v = $&margin"
  let in_m = abs(@m.xota.xboost_p_{$side}.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xboost_p_{$side}.xm3.msky130_fd_pr__nfet_01v8[vdsat])
  let mir_m = abs(@m.xota.xboost_p_{$side}.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xboost_p_{$side}.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin = min(in_m, mir_m)
  echo "boost_p_{$side}_margin_swing_v = $&margin"
end
rusage time
.endc
.end
