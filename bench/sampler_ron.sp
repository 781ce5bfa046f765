fantail-hold sampler_ron: on-resistance of the sampler's input gate over the bottom-plate range

*** parameters
* probe: the DC current drawn through the gate, small enough to keep it in its linear region
.param probe=10u

*** supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

*** input
Vin inp 0 0.9
Vin_n inn 0 0.9

*** static phases: track, with p1 on
Vp1 p1 0 {vdd}
Vp1e p1e 0 {vdd}
Vp1r p1r 0 0
Vp2 p2 0 0

*** levels around the gate
Vcmi vcmi 0 0.5
Voutp outp 0 0.9
Voutn outn 0 0.9

*** device under test
Xsampler vdd vss inp inn outp outn sump sumn vcmi p1 p1e p1r p2 fantail_sampler

*** probe current, drawn out of the bottom plate
Iprobe xsampler.plate_p 0 {probe}

.control
set num_threads=1
dc Vin 0.6 1.2001 0.025
let ron = (v(inp) - v(xsampler.plate_p))/@Iprobe[dc]

* every 0.1 V
let index = 0
while index < length(ron)
  let millivolts = 600 + 25*index
  let value = ron[index]
  echo "ron_$&millivolts = $&value"
  let index = index + 4
end

* spread over the whole sweep
let ron_mean = mean(ron)
let ron_max_ratio = maximum(ron)/ron_mean
let ron_min_ratio = minimum(ron)/ron_mean
* worst ratio: whichever of the two lies farther from 1
let ron_worst_ratio = ron_max_ratio
if 1 - ron_min_ratio > ron_max_ratio - 1
  let ron_worst_ratio = ron_min_ratio
end
echo "ron_mean = $&ron_mean"
echo "ron_max_ratio = $&ron_max_ratio"
echo "ron_min_ratio = $&ron_min_ratio"
echo "ron_worst_ratio = $&ron_worst_ratio"
.endc
.end
