# fantail-hold datasheet

fantail-hold is a 10 MS/s fully differential track-and-hold on SKY130 for the baseband ADC of a
narrowband receiver. It samples a 1.2 Vpp differential input onto two 2 pF MIM capacitors through
bottom-plate switches and holds it by flipping the same capacitors around a gain-boosted
folded-cascode OTA, which drives 1 pF per side. It uses 1.8 V devices only, biases itself, and
needs a clock, a reset and a supply. The OTA core is drawn, and every analog figure below comes
from its extracted layout with the other blocks from their schematics, unless the table says
otherwise.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `vdd` | supply | 1.71 to 1.89 V |
| `vss` | supply | ground |
| `clk` | input | sample clock, 10 MHz, about 50 % duty cycle; high tracks, low holds |
| `rst_n` | input | active-low reset; low tracks and presets the common-mode feedback |
| `inp`, `inn` | input | differential input, 0.6 to 1.2 V on each pin around a 0.9 V common mode |
| `outp`, `outn` | output | held differential sample around `vcm` (9/17 of `vdd`), for 1 pF per side |
| `ready` | output | high once the held samples are valid: eight full `clk` periods after `rst_n` rises |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -40 to 85 C |
| Sample rate | 10 MS/s |
| Input signal | 1.2 Vpp differential at most, common mode 0.9 V, from up to 50 ohm per side |
| Input frequency | up to fs/2; SFDR is at least 66.48 dB at every corner at 4.84 MHz (31/64 fs), worst at ss_cold (CI run of 4006859, OTA extracted, other blocks schematic; plotted below) |
| Load | 1 pF per side, sampled at the end of the hold phase |
| Reset | `rst_n` low until 5 us after `vdd` has settled |

The bias generator needs up to 5 us to start, and while `rst_n` is low the common-mode feedback
charges its sense capacitors to their working voltages. Releasing `rst_n` earlier stores wrong
presets, and the first holds then sit off their common mode.

## Timing

One sample period is 100 ns. While `clk` is high the circuit tracks the input, and the falling
edge of `clk` starts a hold that lasts until the next rising edge. Inside the circuit the
top-plate switches (p1e) open at least 0.3 ns before the input switches (p1), so the sampling
instant does not depend on the signal, and the hold phase (p2) never overlaps the track phase.
The held value should be sampled by the next stage at the end of the low phase.

The phases of the CI run of 4006859 (`sample`, routed phase generator with its extracted
wire capacitance, OTA extracted, other blocks schematic, 1 pF next stage):

| Corner | p1e leads p1 (ns) | p1 falls to p2 rises (ns) | p2 falls to p1 rises (ns) |
|---|---|---|---|
| tt | 0.55 | 1.02 | 0.95 |
| ss_cold | 0.73 | 1.44 | 1.36 |
| ff_hot | 0.47 | 0.84 | 0.77 |
| sf_cold | 0.66 | 1.35 | 1.26 |
| fs_hot | 0.62 | 1.05 | 0.99 |

The output short p1r opens as p2 closes and closes as p2 opens, so the OTA never runs open loop
through the gaps.

`sample`, `step` and `offset` refuse to report a figure at any corner where p1e leads p1 by less
than 0.3 ns or where p1 and p2 overlap.

`ready` rises on the rising edge of `clk` that ends the eighth full hold after `rst_n` rises,
so the hold that follows is the first valid one. A hold counts only if `rst_n` was already high at
the falling edge of `clk` that starts it. With `rst_n` released just after a rising edge of `clk`,
as in the benches, `ready` therefore rises exactly eight periods later. In `sample` the release
is at 100 ns, and `ready` rises at 900.5 ns at tt and between 900.4 and 900.7 ns over the
corners. A release within the flip-flops' recovery time of a falling edge may miss that hold, and
`ready` then rises one period later. `ready` falls as soon as `rst_n` falls.

The phase generator and its counter are sky130_fd_sc_hd cells, placed and routed by the stock
OpenROAD flow in a 60 x 60 um block. In the same CI run (`flow`, OpenSTA on the routed netlist
and its SPEF), with a 5 % derate the worst setup slack is 48.17 ns and the
worst hold slack 0.259 ns over the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
corners, and the routed layout has no violation.

## Electrical characteristics

Each row of the specification, with its limit, its figure at tt, the worst of the five corners
(furthest on the failing side) and its name, and, for the mismatch rows, the worst or the
statistic of the fixed-seed samples at tt. The corners are tt (1.8 V, 27 C), ss_cold (1.71 V,
-40 C, high resistance and capacitance), ff_hot (1.89 V, 85 C, low), sf_cold (1.71 V, -40 C) and
fs_hot (1.71 V, 85 C); in this kit sf is fast NMOS with slow PMOS.

<!-- results: begin -->
Figures of `.ci/run` on a clean clone of commit 4006859 (2026-12-26, 8 cores, empty HOME, 32 min 21 s), written by `doc/results_table.py` from its `spec/values.csv`.

| Row | Limit | tt | Worst corner | Mismatch | Source |
|---|---|---|---|---|---|
| Open-loop DC gain at 0.9 V output common mode (`dc_gain`) | at least 84 dB | 89.68 dB | 84.6 dB (fs_hot) | | OTA extracted, other blocks schematic |
| Hold-mode settling of a 1.2 V differential step to 0.05 %, 1 pF per side (`settling`) | at most 20 ns | 12.55 ns | 14.72 ns (ss_cold) | | OTA extracted, other blocks schematic |
| Phase margin in hold configuration (`phase_margin`) | at least 60 deg | 78.92 deg | 74.92 deg (ss_cold) | | OTA extracted, other blocks schematic |
| SFDR at 10 MS/s, 1.2 Vpp differential, 1.09375 MHz (`sfdr`) | at least 66 dB | 89.23 dB | 79.02 dB (ss_cold) | | OTA extracted, other blocks schematic |
| Sampled output noise, differential, estimated from .noise plus kT/C (`noise`) | at most 220 uV | 178.5 uV | 193.2 uV (ff_hot temp=85) | | estimate: kT/C of the sampling network plus .noise of the amplifier (OTA extracted, other blocks schematic) |
| Power at typical, 1.8 V (`power`) | at most 6.5 mW | 6.156 mW | 6.156 mW (tt) | | OTA extracted, other blocks schematic |
| Model SFDR of a 4096-sample record (`model_sfdr_long`) | at least 66 dB | 88.16 dB | 88.16 dB (tt) | | model, from block simulations (OTA extracted, other blocks schematic) |
| Model SFDR of the 64-sample record that the transistors run (`model_sfdr`, stretch) | reported | 88.18 dB | 88.18 dB (tt) | | model, from block simulations (OTA extracted, other blocks schematic) |
| Model SNDR of a 4096-sample record, with noise (`model_sndr_long`, stretch) | reported | 68.37 dB | 68.37 dB (tt) | | model, from block simulations (OTA extracted, other blocks schematic) |
| SFDR at typical (`sfdr_typical`, stretch) | at least 72 dB | 89.23 dB | 89.23 dB (tt) | | OTA extracted, other blocks schematic |
| 0.05 % settling at typical (`settling_typical`, stretch) | at most 10 ns | 12.55 ns | 12.55 ns (tt) | | OTA extracted, other blocks schematic |
| Whole circuit holds a 64-sample coherent record, SNDR without noise (`function_typical`) | at least 60 dB | 88.25 dB | 88.25 dB (tt) | | OTA extracted, other blocks schematic |
| Whole circuit holds a 64-sample coherent record at every corner, SNDR without noise (`function`) | at least 60 dB | 88.25 dB | 78.51 dB (ss_cold) | | OTA extracted, other blocks schematic |
| Largest shift of a regulated cascode source between settled holds at +FS and -FS (`booster_range`) | at most 2 mV | 0.4738 mV | 0.6935 mV (fs_hot) | | OTA extracted, other blocks schematic |
| Phase margin of each booster's local loop (`booster_phase_margin`) | at least 45 deg | 60.29 deg | 57.86 deg (ff_hot) | | schematic |
| Phase margin of the common-mode loop in hold (`cm_phase_margin`) | at least 45 deg | 71.99 deg | 71.47 deg (fs_hot) | | OTA extracted, other blocks schematic |
| Bias start-up, from VDD settled to the reference current within 1 % (`startup`) | at most 5 us | 1.735 us | 2.955 us (ss_cold ramp=1u) | | OTA extracted, other blocks schematic |
| SFDR over fixed-seed mismatch samples (`sfdr_mismatch`) | at least 66 dB | | | 88.89 dB (tt sample 2) | OTA extracted, other blocks schematic |
| Input-referred offset, untrimmed, standard deviation (`offset`, stretch) | reported | | | 1.248 mV (tt, sigma of 30 samples) | OTA extracted, other blocks schematic |
| Area of the drawn OTA core (`area`, stretch) | reported |  | 3.725e+04 um2 (the bounding box of fantail_ota) | | drawn |
| Failures of the logic's self-checking bench (`logic_checks`) | at most 0  | 0  | no corner applies | | Icarus, kit-cell netlist |
| Unknown outputs after reset in Icarus (`logic_reset`) | at most 0  | 0  | no corner applies | | Icarus, kit-cell netlist |
| Worst setup slack at the slow and fast corners, 5 % derate (`setup_slack`) | at least 0 ns | 48.17 ns | its own slow and fast Liberty corners | | OpenROAD, routed |
| Worst hold slack at the slow and fast corners, 5 % derate (`hold_slack`) | at least 0 ns | 0.2588 ns | its own slow and fast Liberty corners | | OpenROAD, routed |
| Violations left by the routed logic (`route_violations`) | at most 0  | 0  | its own slow and fast Liberty corners | | OpenROAD, routed |
| Held common mode, first recorded hold against the last, after eight periods out of reset (`cm_settle`) | at most 1 mV | 0.171 mV | 0.5634 mV (ff_hot) | | OTA extracted, other blocks schematic |
| Hold settling to 0.05 % from an open-loop rail, the outputs left unshorted through the track before it (`overload_recovery`) | at most 20 ns | 9.525 ns | 14.82 ns (ss_cold) | | OTA extracted, other blocks schematic |
| SFDR of the 64-sample record with the tone at 31/64 fs (4.84375 MHz) (`sfdr_nyquist`) | at least 66 dB | 78.25 dB | 66.48 dB (ss_cold fin=4843750.0) | | OTA extracted, other blocks schematic |
| Held common mode less vcm over the mismatch samples, 3 sigma about the mean (`cm_mismatch`) | -40 to 40 mV | | | -11.55 mV (tt, 3sigma of 30 samples) | OTA extracted, other blocks schematic |
| Held common mode less vcm with +-5 mV between each bias reference and its mirror (`cm_offset`) | -40 to 40 mV | -23.35 mV | -32.98 mV (ff_hot offset=5m) | | OTA extracted, other blocks schematic |
| Held common mode over the last eight holds, with +-5 mV between each bias reference and its mirror (`cm_offset_settle`) | at most 1 mV | 0.1055 mV | 0.1925 mV (fs_hot offset=5m) | | OTA extracted, other blocks schematic |
| Open-loop DC gain of the drawn OTA core at 0.9 V output common mode, hold load (`dc_gain`) | at least 84 dB | 89.68 dB | 84.6 dB (fs_hot) | | extracted |
<!-- results: end -->

Noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in
transient. Its sampled part is kT/C of the summing nodes, read from the circuit and carried to the
output by Cs, with the amplifier's noise across Cs in track from .noise; its hold part is .noise in
hold on the next stage's capacitor; the two are added in power. In the CI run of 4006859 (OTA
extracted, other blocks schematic), at tt and 85 C they are 87.9 and 155 uV, 178.5 uV in all. The offset is input-referred and
untrimmed, the standard deviation of 30 fixed-seed mismatch samples at tt. The area is that of the
drawn OTA core alone. The bias generator, sampler and CMFB are not drawn yet.

The system model (`fantail/model.py`) takes its parameters from block simulations at the corner
(the input gates' on-resistance against input, the OTA's static transfer and slew current, the
hold loop's crossover, phase margin and noise). In the same CI run, at tt, it reads 88.18 dB of SFDR on the 64-sample
record against 89.23 dB from the transistors (`sample`, OTA extracted), 1.05 dB apart, with the third harmonic setting both.
It puts that harmonic down to the input gate, whose on-resistance rises with the input voltage.

## Plots

The plots of the transistor-level figures come from the run folders of the CI run of 4006859,
with the OTA extracted and the other blocks from their schematics, and are drawn by
`doc/plot_spectrum.py` and `doc/plot_datasheet.py`.

![Spectrum of the 64 held samples at tt](sample_spectrum.png)

The output spectrum of the `sample` record at tt, with its harmonics marked (folded into the first
Nyquist zone) and the 66 dB line.

![Settling error of the step holds at tt](step_settling.png)

The differential error after the 1.2 V step in hold of `step` at every corner, against the value at
the end of the long hold. The dashed line is the 0.6 mV band (0.05 % of 1.2 V), and the dotted
lines the 20 ns of the row and the 10 ns that the architecture aims at.

![Loop gain and phase of the hold loop at tt](hold_loop.png)

The differential loop gain in hold from `hold_ac` at tt, broken at the outputs by Tian's method,
with its crossover and the phase that leaves 60 degrees of margin.

![Output noise density at tt and 85 C](noise_density.png)

The output noise density from `noise` at tt and 85 C: the amplifier's part in track across the
sampling capacitors, and in hold on the next stage's capacitor, with the estimate, its two parts
and the limit.

![SFDR against input frequency](sfdr_frequency.png)

SFDR against input frequency at full scale at every corner: the rows `sfdr` (1.09 MHz) and
`sfdr_nyquist` (4.84 MHz) of the same CI run. The 66 dB line holds at every corner and the 72 dB
line at tt. The sweep over four tones in `doc/sweeps.md` is from the 3 pF design of 0b1b727.

![Layout of the OTA core](fantail_ota_layout.png)

The drawn OTA core, 173.5 x 214.7 um, with its pins and a 20 um bar, drawn by
`doc/plot_layout.py` from the GDS of `make layout` in the same CI run.
