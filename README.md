# fantail-hold

fantail-hold is a 10 MS/s fully differential track-and-hold for the baseband ADC of a narrowband
receiver, on SKY130 with 1.8 V devices only. The input is sampled onto 3 pF MIM capacitors through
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
  fantail_clkgen   clk, rst_n -> p1, p1e, p1r, p2, init (kit standard cells)
```

## Results

Every row of the specification, and the project's own rows, as signed off by `make test`. The
OTA core `fantail_ota` is simulated from its extracted layout in every row, and the bias generator,
sampler and CMFB from their schematics. "Worst corner" is the figure furthest on the failing side
over the five corners; mismatch rows run 3 or 30 fixed-seed samples at tt.

<!-- results: begin -->
<!-- results: end -->

Rows that are not met stand in `signoff/pending`, with their best figure and the reason, and CI
prints that list. The design targets of the architecture that no row judges, and how far each is
missed, are listed there too. `doc/design_notes.md` explains each miss.

## Getting started

Two commands cover normal use. The first builds the netlists and runs the 64-sample record at tt,
printing SFDR and SNDR; the second runs the unit tests and the whole sign-off.

```
make sample
make test
```

The project needs ngspice, xschem, Yosys, Magic, Netgen, KLayout and the sky130A PDK under
`$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off command
that judges every row. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off;
`SIGNOFF OPEN` means every failure is in `signoff/pending`. `make test` runs `signoff run` on both
configurations: `signoff/fantail.toml` (kind models) holds every row of the whole circuit, and
`signoff/fantail_ota.toml` (kind analog) judges the drawn core alone, with its DRC, LVS and
extraction.

| Target | What it does |
|---|---|
| `make all` | the leaf netlists from the schematics, and the phase generator mapped to kit cells |
| `make layout`, `make extract` | the drawn core's GDS, and its extracted netlist for the benches |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, into `doc/crossings.md` |
| `make sweeps` | the sampler's on-resistance, SFDR against input frequency, a whole-circuit power-up and the boosters' reference shift, into `doc/sweeps.md` |

The last two run outside CI and take about a quarter of an hour each on 8 cores.

## Operation

One sample period is 100 ns. While `clk` is high the T/H tracks, and while it is low the held
value is at the outputs. The top-plate switches (p1e) open before the input switches (p1), so the
sampling instant and its charge injection do not depend on the signal, and p2 follows p1 after a
non-overlap gap. At tt the lead is 0.53 ns and the gaps 0.74 and 0.82 ns (`sample`, schematic);
over the corners the lead stays between 0.44 and 0.70 ns. The next stage should sample at the end
of the low phase.

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.71 to 1.89 V |
| `clk` | input | 10 MHz, high for track |
| `rst_n` | input | low: track, CMFB preset |
| `inp`, `inn` | input | 0.6 to 1.2 V each, 0.9 V common mode |
| `outp`, `outn` | output | held sample, 1 pF per side |

`rst_n` must stay low until 5 us after VDD has settled. The bias generator needs up to that time
to start. While `rst_n` is low a small amplifier in the CMFB holds the outputs' common mode at
`vcm` by driving `cmfb`, which charges each sense capacitor to its working voltage without loading
the `vcm` divider, so releasing `rst_n` earlier stores wrong presets. The benches record from the
ninth full period after `rst_n` rises. A `ready` output that rises after those eight periods, before the
first valid hold, and falls with `rst_n`, will come with the sequencer.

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
| Extracted capacitance on the fold nodes | 180 fF each, 114 fF of it inside the device units |
| Extracted capacitance on the PMOS cascode sources | 281 to 285 fF each, 193 fF of it inside the device units |
| Extracted capacitance on the outputs | 152 fF each, 105 fF of it inside the device units |

The capacitances are the sums of the extracted capacitors on each net (the wiring, and the
coupling between the columns, straps and gates of the devices), without the devices' own
junction and gate capacitances. Most of what lies inside the units is coupling between the
columns, straps and gates of the many narrow fingers (576 fingers of 2 um on each PMOS cascode
source).

`make ota_schematic` writes the schematic that LVS compares with, leaving out the estimated wire
loads of `fantail_folded`. `make extract` writes our own extraction for the benches, in which
`layout/merge_fingers.py` joins the parallel fingers of Magic's flat netlist into one device of
that many fingers, as the schematic draws it. Each device gets the junction areas that the kit's
symbols give it, because Magic hands a node's whole area to one finger. Copies made with `m` would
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
| `layout` | the Magic scripts that draw and extract `fantail_ota`, and the finger merge of the extraction |
| `bench` | ngspice testbenches, one for each group of rows |
| `fantail` | measurement code (SFDR, SNDR, settling, loop gain) and the benches' post scripts |
| `signoff` | the locked limits, the sign-off configuration and the pending list |
| `sweeps` | the crossings and sweeps outside CI: their configurations and scripts |
| `doc` | design review, design notes, crossings, sweeps, and the scripts of the plots and tables |

The Makefile builds the leaf netlists with xschem and maps the phase generator to
sky130_fd_sc_hd cells (`make all`). Generated files stay in `build/`.
