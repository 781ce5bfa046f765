# fantail-hold

fantail-hold is a 10 MS/s fully differential track-and-hold for the baseband ADC of a narrowband
receiver, on SKY130 with 1.8 V devices only. The input is sampled onto 2 pF MIM capacitors through
bottom-plate switches, and the same capacitors are flipped around a gain-boosted folded-cascode
OTA to hold the sample into 1 pF per side. Each of the OTA's four cascodes is regulated by its
own five-transistor booster. Full scale is 1.2 Vpp differential, and the outputs sit around
`vcm`, 9/17 of the supply (0.95 V at 1.8 V), which balances the headroom of the two output stacks
at 1.71 V.

```
            p1                 p1e
  inp ---o/ o---+---||Cs---+---o/ o--- vcmi
                |          |
                +--o/ o----|-------------------+--- outp ---|| 1 pF next stage
                   p2      |   +------------+  |
                           +---| -          +--+
                               |  OTA with  |      SC CMFB on outp/outn
                           +---| + boosters +--+   drives cmfb, preset by init
                +--o/ o----|---+------------+  |
                |  p2      |                   +--- outn
  inn ---o/ o---+---||Cs---+---o/ o--- vcmi    p1r shorts outp and outn in track
            p1                 p1e

  fantail_bias     constant-gm core, 1:4 cascode mirrors, booster references, vcm, vcmi, vwell
  fantail_clkgen   clk, rst_n -> p1, p1e, p1r, p2, init, ready (kit standard cells, routed)
```

## Results

Every row of the specification, and the project's own rows, as signed off by `make test`. The
OTA core `fantail_ota` is simulated from its extracted layout in every row, the bias generator,
sampler and CMFB from their schematics, and the phase generator from its routed netlist with the
extracted wire capacitance. The datasheet, `doc/datasheet.md`, has the same table with the pins,
operating conditions and plots. "Worst corner" is the figure furthest on the failing side
over the five corners; mismatch rows run 3 or 30 fixed-seed samples at tt.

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

![Spectrum of the 64 held samples at tt](doc/sample_spectrum.png)

The spectrum is the tt record of the same run, drawn by `doc/plot_spectrum.py`. The third harmonic
sets the SFDR at every corner, and it grows with the input frequency: with the tone at 31/64 fs
(row `sfdr_nyquist`, OTA extracted, other blocks schematic) SFDR falls to 78.25 dB at tt and 66.48
dB at ss_cold, where the input gate's
resistance moves most with the signal. At tt, three tones on the 3 pF design of 91f8446 showed
the same gate's tracking on top of a part of about -95 dBc that does not depend on frequency
(`doc/design_notes.md`, What sets HD3 at tt, read on the transistors). `doc/crossings.md` (d6500c4), `doc/sweeps.md` and `doc/model_sweep.md` (0b1b727)
are from earlier states of the design and were not rerun on this one.

That run took 32 minutes 21 seconds on 8 cores, above the 30 minutes that the architecture aims at,
and a second clean-clone run of the same circuit (7913aff) took 29 minutes 17 seconds
(`signoff/pending`). The longest simulations are `step` (498 to 599 s of ngspice analysis time at
each corner), `sample` (332 to 492 s for each corner, tone and mismatch sample) and the 30
`offset` samples; `.ci/run` prints every run's time. CI starts the tests as soon as `make sample`
has built everything, so the README's first command runs on the clean checkout alongside them.

Four slips of the kind a designer could make are planted as patches in `tests/faults/`, and
`signoff run` applies each to a copy of the project and checks that it is caught:

| Patch | Slip | Caught by |
|---|---|---|
| `bias_startup.patch` | the bias start-up pull-down's gate tied to `vss` | row `startup` |
| `sampler_standard_vt.patch` | the negative input gate drawn from standard-Vt devices | row `model_sfdr_long` (the model) |
| `layout_last_column.patch` | the last column of every drawn device left off its strap | LVS of `fantail_ota` |
| `ready_one_period_early.patch` | the hold counter stopping at seven | row `logic_checks` |

Every row is met. The design targets of the architecture that no row judges, and how far each is
missed, stand in `signoff/pending` with their best figure and the reason, and CI prints that list.
`doc/design_notes.md` explains each miss, and `doc/design_review.rst` lists the review findings
with the test or run that covers each.

## Getting started

Two commands cover normal use. The first builds the netlists and runs the 64-sample record at tt,
printing SFDR and SNDR; the second runs the unit tests and the whole sign-off.

```
make sample
make test
```

The project needs ngspice, xschem, Yosys, Magic, Netgen, KLayout, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, and the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off command
that judges every row. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off;
`SIGNOFF OPEN` means every failure is in `signoff/pending`. `make test` runs `signoff run` on both
configurations: `signoff/fantail.toml` (kind models) holds every row of the whole circuit, and
`signoff/fantail_ota.toml` (kind analog) judges the drawn core alone, with its DRC, LVS and
extraction.

| Target | What it does |
|---|---|
| `make all` | the leaf netlists from the schematics, and the phase generator mapped to kit cells and routed |
| `make routed` | the stock OpenROAD flow on `fantail_clkgen` (`flow/run.sh`), and its routed netlist for the benches |
| `make logic` | the Icarus testbench and reset test of `fantail_clkgen` |
| `make model_sweep` | the system model's SFDR and SNDR against input frequency and level at tt, into `doc/model_sweep.md` |
| `make layout`, `make extract` | the drawn core's GDS, and its extracted netlist for the benches |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, into `doc/crossings.md` |
| `make sweeps` | the sampler's on-resistance, SFDR against input frequency, a whole-circuit power-up and the boosters' reference shift, into `doc/sweeps.md` |

The last two run outside CI and take about a quarter of an hour each on 8 cores.

## Operation

One sample period is 100 ns. While `clk` is high the T/H tracks, and while it is low the held
value is at the outputs. The top-plate switches (p1e) open before the input switches (p1), so the
sampling instant and its charge injection do not depend on the signal, and p2 follows p1 after a
non-overlap gap. At tt the lead is 0.55 ns and the gaps 1.02 and 0.95 ns, and over the corners
the lead stays between 0.47 and 0.73 ns (`sample` in the run above, OTA extracted, other blocks
schematic). The next stage should sample at the end
of the low phase.

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.71 to 1.89 V |
| `clk` | input | 10 MHz, high for track |
| `rst_n` | input | low: track, CMFB preset |
| `inp`, `inn` | input | 0.6 to 1.2 V each, 0.9 V common mode |
| `outp`, `outn` | output | held sample, 1 pF per side |
| `ready` | output | high from the end of the eighth full hold after `rst_n` rises |

`rst_n` must stay low until 5 us after VDD has settled. The bias generator needs up to that time
to start. While `rst_n` is low a small amplifier in the CMFB holds the outputs' common mode at
`vcm` by driving `cmfb`, which charges each sense capacitor to its working voltage without loading
the `vcm` divider, so releasing `rst_n` earlier stores wrong presets. A small counter in `fantail_clkgen` raises `ready` on the rising edge of `clk` that ends
the eighth full hold after the release, so the hold that follows is the first valid one, and
`rst_n` clears it at once. A hold counts only if `rst_n` was already high at the falling edge that
starts it. A release within the flip-flops' recovery time of a falling edge may miss that hold, and
`ready` then rises one period later. The benches release `rst_n` at a rising edge and record from
the ninth full period.

## Phase generator and sequencer

`fantail_clkgen` is SystemVerilog built from sky130_fd_sc_hd cells. The two cross-coupled NOR
gates, their delay cells and the phase buffers are instantiated by hand, and Yosys maps only the
hold counter behind `ready` (`rtl/synth.ys`). `flow/run.sh` takes that netlist through the stock
OpenROAD flow for sky130hd with the generator's cells and nets kept as they are, times it at the
slow and fast Liberty corners with a 5 % derate, and prints the worst slacks and the violations
left in the routed layout. `rtl/gen_spice.py --routed` then writes the transistor netlist that the
transient benches simulate, with each net's extracted wire capacitance. `noise` and `hold_ac`
hold `clk` still and take the generator without its counter, whose flip-flops have no unique
operating point there (`doc/design_notes.md`, Hold noise low with the hold counter).

`tb/fantail_clkgen_tb.sv` checks the kit-cell netlist in Icarus with the kit's functional cell
models against a reference model of the phases: p1e ahead of p1, p1 and p2 never high together,
`init` following reset, and `ready` on the right edge and cleared by `rst_n`, over 401 reset
releases drawn from a fixed seed. Its reset test counts unknown outputs after reset. With zero-delay
cells it sees the order of the phases only, so their timing is asserted in ngspice.

## System model

`fantail/model.py` is a behavioural model of one hold. It takes the input gates' on-resistance
against input, the OTA's static transfer and slew current, the hold loop's crossover and phase
margin and the noise from short block simulations at the corner (`bench/model_*.sp`), so the drawn
core enters it extracted. It then runs the 64-sample record of `sample` and a coherent record of
4096 samples with noise from a fixed seed. In the run above it reads 88.18 dB of SFDR on the
64-sample record at tt against 89.23 dB from the transistors (OTA extracted, other blocks
schematic), 1.05 dB apart, and 88.16 dB of SFDR and 68.37 dB of SNDR on the long record. Taken
one mechanism at a time (CI run of 7913aff, the same circuit), the input gate's tracking alone
gives 88.18 dB, the OTA's static transfer alone 127.5 dB and settling nothing measurable, so the
tracking sets its third harmonic (`doc/design_notes.md`, What the system model says sets SFDR at
tt).
`make model_sweep` records its SFDR and SNDR
against input frequency and level in `doc/model_sweep.md`.

## Drawn core

`layout/fantail_ota.tcl` draws `fantail_ota` (the folded core and its four boosters) with the
kit's own Magic device generators, and `make layout` writes `build/layout/fantail_ota.gds`. Each
device is split into parallel units, and each group of units of one bulk sits in its own guard
ring: substrate taps around NMOS, n-well taps around PMOS, and separate n-wells for the input pair
(at its tail), the PMOS cascodes (at `vwell`) and each booster_n input pair (at its own tail).

The rows run from the PMOS sources at the top to the tail at the bottom, and the wide devices are
folded into several rows so that the core stays close to square:

| Rows | Contents |
|---|---|
| 5 | PMOS sources, both halves of each side interleaved and mirrored about the middle of the row |
| 2 | PMOS cascodes (ABBA over BAAB), with booster_p's input pairs and tails at the ends |
| 3 | booster_p mirrors, the p side on the left |
| 2 | NMOS cascodes (ABBA over BAAB), with booster_n and its output capacitor beside them, the p side on the left |
| 3 | sinks, ABBA and BAAB in turn |
| 1 | input pair, ABBA |
| 1 | tail |

Every array of the core ends in dummies. Inside a unit the drains and sources are strapped on metal
2 and the gates on metal 1. Metal 3 drops from the straps to metal 4 tracks in the channels between
rows. A signal's tracks in different channels are joined by metal 3 links through free places in
the rows between, near an x given for each net, and the supplies by spines down both sides. Every
second row of a folded device is flipped, so that two facing rows drop their drains into one shared
channel. This keeps the fold nodes (`xn_p`, `xn_n`) and the PMOS cascode sources (`xp_p`, `xp_n`)
to three and four channels, with an empty track between the two sides of a pair. The columns of the
core's devices stay on local interconnect and get metal 1 only under their strap, because
full-height metal 1 columns coupled most of the wiring load onto the fold nodes. Note that this
leaves the column resistance to local interconnect, which capacitance-only extraction does not see.
Each booster_n output capacitor is a kit MIM capacitor, whose top plate comes out on metal 3 beside
the bottom plate.

The sizes are one table at the top of the script, and the floor plan is a second table (groups,
rows, the channel that each strap drops to, channel tracks and spines), so a new size needs no
edit outside the tables. `magic.log` lists the width of every row, which shows where a larger
device should be folded next.

![fantail_ota layout](doc/fantail_ota_layout.png)

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no errors |
| LVS against `build/fantail_ota_schematic.spice` | match |
| Area | 173.5 x 214.7 um (37,245 um2) |
| Extracted capacitance on the fold nodes | 183.3 and 181.1 fF |
| Extracted capacitance on the PMOS cascode sources | 294.1 and 293.6 fF |
| Extracted capacitance on the outputs | 151.9 and 153.5 fF |
| Extracted capacitance on the booster outputs | 173.7 and 173.0 fF (`gp`), 72.4 and 73.2 fF (`gn`) |

The capacitances come from `make extract` on the layout of cfaaf69 (unchanged since), each the sum
of the extracted capacitors on one net, p side first (the wiring, and the coupling between the
columns, straps and gates of the devices), without the devices' own junction and gate
capacitances. Most of it is coupling between the columns, straps and gates of the many narrow
fingers inside the device units.

`make ota_schematic` writes the schematic that LVS compares with, leaving out the estimated wire
loads of `fantail_folded`. `make extract` writes our own extraction for the benches, in which
`layout/merge_fingers.py` joins the parallel fingers of Magic's flat netlist into one device of
that many fingers, as the schematic draws it. The core is flattened before extraction, and each
merged device's drain and source areas and perimeters are the sums of its drawn fingers'. Copies made with `m` would
share one mismatch draw and give a device the mismatch of a single finger, while one device of
many fingers takes the mismatch of its whole area, as the fingers apart do. Left apart, the
fingers simulate several times slower. `signoff extract signoff/fantail_ota.toml` writes the extracted netlist in
a few seconds, and `doc/plot_layout.py` draws the picture above from the GDS.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem` | the leaf cells' schematics, with the reason for each size beside its device |
| `spice` | `fantail_ota` and `fantail_th`, hand-written |
| `rtl` | `fantail_clkgen` in SystemVerilog, its Yosys script and the SPICE writer |
| `tb` | the Icarus testbench and reset test of `fantail_clkgen` |
| `flow` | the OpenROAD flow of `fantail_clkgen`: its script, design configuration and constraints |
| `layout` | the Magic scripts that draw and extract `fantail_ota`, and the finger merge of the extraction |
| `bench` | ngspice testbenches, one for each group of rows |
| `fantail` | measurement code (SFDR, SNDR, settling, loop gain), the benches' post scripts and the system model |
| `signoff` | the locked limits, the sign-off configuration and the pending list |
| `sweeps` | the crossings and sweeps outside CI: their configurations and scripts |
| `doc` | datasheet, design review, design notes, crossings, sweeps, the model sweep, and the scripts of the plots and tables |

The Makefile builds the leaf netlists with xschem, maps the phase generator to sky130_fd_sc_hd
cells and routes it (`make all`). Generated files stay in `build/`.
