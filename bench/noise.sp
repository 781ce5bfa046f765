fantail-hold noise: sampled noise from .noise in track, plus hold noise from .noise in hold

*** include
.include $ROOT/build/clkgen/fantail_clkgen.spice
.include $ROOT/spice/fantail_ota.spice
.include $ROOT/bench/next_stage.inc

*** parameters
* phase: 0 for hold, 1 for track
.param phase=1 rbig=1e8

*** supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdd_bench vdd_bench 0 {vdd}

*** input, noiseless: the source's own noise is not the track-and-hold's
* AC 1 only because .noise stops without converging when its input source has no AC value
Vsrc src 0 0.9 AC 1
Rsrc_p src inp 50 noisy=0
Rsrc_n src inn 50 noisy=0

*** static phases from the generator
Vclk clk 0 {phase*vdd}
Vrst rst_n 0 {vdd}

*** device under test
Xclk clk rst_n p1 p1e p1r p2 init vdd vss fantail_clkgen
Xbias vdd vss vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vcm vcmi vwell fantail_bias
Xota vdd vss sumn sump outp outn cmfb vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vwell fantail_ota
Xsampler vdd vss inp inn outp outn sump sumn vcmi p1 p1e p1r p2 fantail_sampler
Xcmfb vdd vss outp outn cmfb vcm vbp p1 p2 init fantail_cmfb

*** next stage, connected in hold only
Vns_on ns_on 0 {(1-phase)*vdd}
Vns_on_b ns_on_b 0 {phase*vdd}
Xnext_p outp ns_on ns_on_b vdd_bench 0 next_stage
Xnext_n outn ns_on ns_on_b vdd_bench 0 next_stage

*** noiseless DC paths that close both loops at DC only
Ecm_p cm_p cmfb vcm vbp 1
Ecm_n cm_n cmfb vcm vbp 1
Rcm_p outp cm_p {rbig} noisy=0
Rcm_n outn cm_n {rbig} noisy=0
Ecs_p cs_p sump vcm vcmi 1
Ecs_n cs_n sumn vcm vcmi 1
Rcs_p xsampler.plate_p cs_p {rbig} noisy=0
Rcs_n xsampler.plate_n cs_n {rbig} noisy=0

*** voltage across each Cs, for the sampled part
Ecap_p cap_p 0 xsampler.plate_p sump 1
Ecap_n cap_n 0 xsampler.plate_n sumn 1

.control
set num_threads=1

* track: the noise on Cs is frozen when p1e opens and is held at the output
alterparam phase=1
reset
op
noise v(cap_p, cap_n) Vsrc dec 20 10k 100G
* kept as a variable, since a vector stays in the plot of its analysis
let sampled_uv = noise2.onoise_total*1e6
set sampled_uv = "$&sampled_uv"

* hold: the amplifier's own noise at the output
alterparam phase=0
reset
op
let out_error = 1000*max(abs(v(outp) - v(vcm)), abs(v(outn) - v(vcm)))
echo "out_error_mv = $&out_error"
if out_error > 10
  echo "error: the hold outputs sit more than 10 mV from vcm, so no noise is read"
else
  noise v(outp, outn) Vsrc dec 20 10k 100G
  * onoise_total is already the rms value in V
  let hold_uv = noise4.onoise_total*1e6
  * an estimate: ngspice has no periodic noise analysis, so the two parts are added in power
  let total_uv = sqrt($sampled_uv^2 + hold_uv^2)
  echo "note: total_uv is an estimate from .noise in track and in hold, added in power"
  echo "sampled_uv = $sampled_uv"
  echo "hold_uv = $&hold_uv"
  echo "total_uv = $&total_uv"
end
rusage time
.endc
.end
