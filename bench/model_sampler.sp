fantail-hold model_sampler: input gate and top-plate switch resistance in track, and the tracked capacitance

*** parameters
* probe: the DC current through each switch, small enough to keep it in its linear region
.param probe=10u

*** supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

*** bias, for vcm and vcmi
Xbias vdd vss vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vcm vcmi_bias vwell fantail_bias
* copies, so the probe current does not move the dividers
Evcmi vcmi 0 vcmi_bias 0 1
Eoutp outp 0 vcm 0 1
Eoutn outn 0 vcm 0 1

*** input, swept on both sides together
Vin inp 0 0.9
Ein_n inn 0 inp 0 1

*** static phases of track
Vp1 p1 0 {vdd}
Vp1e p1e 0 {vdd}
Vp1r p1r 0 {vdd}
Vp2 p2 0 0

*** device under test
Xsampler vdd vss inp inn outp outn sump sumn vcmi p1 p1e p1r p2 fantail_sampler

*** probe currents: out of each bottom plate through its input gate, into a top plate through its switch
Iprobe_p xsampler.plate_p 0 {probe}
Iprobe_n xsampler.plate_n 0 {probe}
Itop 0 sumn {probe}

*** the sampling capacitor and every capacitor on a bottom plate, copied from the netlist
Vread_cs read_cs 0 DC 0 AC 1
Vread_plate read_plate 0 DC 0 AC 1

.control
set num_threads=1
dc Vin 0.5 1.3001 0.01
let ron_p = (v(inp) - v(xsampler.plate_p))/@Iprobe_p[dc]
let ron_n = (v(inn) - v(xsampler.plate_n))/@Iprobe_n[dc]
let rtop = (v(sumn) - v(vcmi))/@Itop[dc]
wrdata sampler_ron.txt ron_p ron_n rtop

ac lin 1 1e6 1e6
let cs_pf = -imag(i(Vread_cs))/(2*pi*1e6)*1e12
let plate_pf = -imag(i(Vread_plate))/(2*pi*1e6)*1e12
echo "cs_pf = $&cs_pf"
echo "plate_pf = $&plate_pf"
rusage time
.endc
.end
