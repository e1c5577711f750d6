# LODSAH

LODSAH is a fully differential flip-around sample-and-hold for the front end of a
12-bit sensor ADC on SKY130. It samples a 1.2 Vppd input at 5 MS/s on two 1.5 pF
MIM capacitors through bootstrapped NMOS switches, then flips the capacitors
around a folded-cascode OTA whose four cascodes are modified regulated cascodes
(MRGC). The output common mode is held at VDD/2 by a switched-capacitor CMFB, and
one self-starting bias generator feeds every block. It runs from 1.62 to 1.98 V
over -40 to 125 C.

```
            phi1d                phi1e (top plates to vcmi)
 inp --[bootstrap_switch]--+--||Cs+||--+-----------+
                           |           |  ota_core |--+-- outp --> ADC load
                           +--[bootstrap_switch, phi2]-+
 inn --[bootstrap_switch]--+--||Cs-||--+-----------+--+-- outn --> ADC load
                           +--[bootstrap_switch, phi2]-+
 outp --[bootstrap_switch, phi1]-- outn        outp, outn --> cmfb --> ota_core
 phi1, phi2 --> clock_driver --> phi1e, phi1d, phi1s, phi2s and complements
```

## Results

The OTA core is drawn, and every transistor row below is judged with its
extracted netlist (capacitance only) in place of the schematic. The benches
simulate Magic's extraction with the fingers of each device merged into one
instance, which keeps every extracted capacitor and runs about five times
faster than finger by finger (`make extracted`). The Extracted core column
comes from `signoff run signoff/lodsah.toml` at commit 3108386. The
Schematic column comes from `make schematic-runs` at commit 3108386,
with every block, the OTA core too, from its SPICE netlist with estimated wire
loads and no mismatch samples. The worst corner is given first, and the
datasheet gives every corner.

| Row | Limit | Extracted core | Schematic | Bench |
|---|---|---|---|---|
| sfdr_typical | at least 68 dB at tt | 108.9 dB at tt | 114.4 dB | `sfdr`, tt |
| sfdr | at least 68 dB | 95.2 dB at ss_hot (103.0 ss_cold, 106.7 ff_hot, 108.9 tt) | 95.6 dB at ss_hot | `sfdr`, each corner |
| sfdr_mismatch | at least 68 dB | 111.3 dB, worst of 5 samples | - | `sfdr`, tt, 5 samples |
| sfdr_stretch | at least 74 dB at tt (stretch) | 108.9 dB at tt | 114.4 dB | `sfdr`, tt |
| supply_current | at most 2 mA at tt | 0.722 mA at tt | 0.722 mA | `sfdr`, tt |
| settling | at most 80 ns to 0.05 % | 69.5 ns at ss_cold (61.2 ss_hot, 50.2 tt, 37.6 ff_hot) | 68.0 ns at ss_cold | `settling`, each corner |
| ota_dc_gain | at least 85 dB | 89.7 dB at ff_hot (90.6 ss_hot, 96.5 tt, 100.5 ss_cold); **unmet at ff, 1.62 V, 125 C** (83.94 dB) and with slow NMOS and fast PMOS there (78.31 dB) (crossing runs at commit 3108386, pending) | 89.7 dB at ff_hot | `ota_ac`, each corner |
| hold_loop_phase_margin | at least 55 deg | 83.9 deg at ff_hot (84.4 ss_hot, 85.2 tt, 85.7 ss_cold) | 84.8 deg at ff_hot | `hold_loop`, each corner, outputs at 0 and +-0.3 V |
| mrgc_loop_phase_margin | at least 45 deg | 61.3 deg at ff_hot (63.3 tt, 65.0 ss_hot, 66.8 ss_cold) | 60.8 deg at ff_hot | `mrgc_loops`, each corner |
| cm_loop_phase_margin | at least 45 deg | 81.8 deg at ss_cold (83.8 ss_hot, 84.9 ff_hot, 85.4 tt) | 82.2 deg at ss_cold | `cm_loop`, each corner, both phases |
| mrgc_condition | ratio at least 1 | 1.24 at ss_cold (2.36 tt, 2.47 ss_hot, 5.18 ff_hot) | 1.22 at ss_cold | `mrgc_condition`, each corner |
| current_source_drain | 0.2 to 0.3 V | 0.216 V at ss_cold to 0.286 V at ff_hot | 0.216 V at ss_cold to 0.286 V at ff_hot | `mrgc_op`, each corner |
| current_source_drain_mismatch | 0.2 to 0.3 V | 0.242 to 0.272 V over 5 samples | - | `mrgc_op`, tt, 5 samples |
| bias_stack_margin | at least 0.2 V | 0.247 V at ss_cold (0.581 ss_hot, 0.636 tt, 1.05 ff_hot) | 0.247 V at ss_cold | `bias_op`, each corner |
| startup | 1 for every block and ramp | 1 for the bias generator, every MRGC and the CMFB on both ramps at every corner | 1 at every corner | `startup`, each corner |
| output_common_mode | at most 20 mV from VDD/2 | 12.8 mV at ss_hot (8.88 ff_hot, 5.03 ss_cold, 3.09 tt) | 10.6 mV at ss_hot | `sfdr`, each corner |
| output_common_mode_mismatch | at most 20 mV from VDD/2 | 7.07 mV, worst of 5 samples (the others 1.39 to 6.26 mV) | - | `sfdr`, tt, 5 samples |
| hold_common_mode | at most 20 mV 15 ns into the hold | 13.7 mV at ff_hot (8.02 ss_cold, 7.18 ss_hot, 3.94 tt) | 13.8 mV at ff_hot | `sfdr`, each corner |
| output_rail_margin | at least 0 V | 0.498 V at ss_cold (0.501 ss_hot, 0.596 tt, 0.676 ff_hot) | 0.502 V at ss_cold | `sfdr`, each corner |
| hold_loop_output_level | at most 10 mV | 0.214 mV at ss_hot (0.206 ff_hot, 0.005 tt, 0.002 ss_cold) | 0.214 mV at ss_hot | `hold_loop`, each corner |
| switch_on_resistance | at most 35 ohm | 23.7 ohm at ss_hot (20.3 ff_hot, 15.5 ss_cold, 15.0 tt) | 23.7 ohm at ss_hot | `switch`, each corner |
| output_switch_on_resistance | at most 300 ohm | 236.9 ohm at ss_hot (158.2 ss_cold, 157.2 ff_hot, 139.9 tt) | 236.9 ohm at ss_hot | `switch`, each corner |
| switch_flatness | at most 7 % | 3.67 % at ss_cold (3.30 ss_hot, 2.77 tt, 2.46 ff_hot) | 3.67 % at ss_cold | `switch`, each corner |
| switch_terminal_margin | at least 0 V | **-0.020 V at ff_hot, unmet** (-0.020 ss_cold, -0.019 tt, -0.016 ss_hot) in the `switch` testbench, whose clock and complement switch together; on the clock driver's phases, as in the cell, control rises above vdd as each switch turns on and the margin reads -0.108 V at tt (schematic hand run, attempts page) | **-0.020 V, unmet** | `switch`, each corner |
| switch_junction_margin | at least 0 V | **-0.020 V at ff_hot, unmet** (-0.020 ss_cold, -0.020 tt, -0.017 ss_hot) in the `switch` testbench, whose clock and complement switch together; on the clock driver's phases, as in the cell, the margin reads -0.153 V at tt (schematic hand run, attempts page) | **-0.020 V, unmet** | `switch`, each corner |
| rout_ratio | at least 5 at tt (stretch) | **1.23, unmet** (MRGC against the plain regulated cascode at the product's sizes and current) | **1.24, unmet** | `rout`, tt |
| offset | reported | -3.92 to +2.45 mV, mean -0.53 mV, sigma 2.13 mV over 10 samples | - | `offset`, tt, 10 samples |
| snr | at least 66 dB (model) | 66.94 dB at ff_hot (68.43 ss_hot, 69.25 tt, 71.20 ss_cold) | 66.94 dB at ff_hot (68.44 ss_hot, 69.27 tt, 71.24 ss_cold) | `model`, each corner |
| model_agreement | within 3 dB at tt | 1.32 dB (model 96.39 dB, transistors 97.71 dB at 2.2 Vppd) | 0.77 dB | `model_check`, tt |
| core_area | reported | 106,110 um2 (1192.2 um by 89.0 um) | | `signoff run signoff/ota_core.toml` |

The rows that are not met, and the parts not built yet, are listed in
`signoff/pending` with their reasons. The attempts at each unmet row are under
`doc/attempts/`, the design condition of each MRGC at every corner is on the
MRGC design condition page and at both skews on its own page, the output common mode's
sensitivity to each device's threshold on the Output common-mode sensitivity to threshold mismatch page, the behavioural model and its figures on the
Behavioural model page, the convergence of the transistor SFDR on the SFDR
convergence page, and the failures met on the way on the Design failures page,
all under `doc/`. The circuit fault `tests/faults/swapped_booster_inputs.patch`
swaps the `mrgc_n` booster inputs in the schematic and the layout alike, and
`current_source_drain` catches it (0.931 V at ff_hot). The circuit fault
`tests/faults/small_sampling_caps.patch` netlists the sampling-capacitor units at half
their side and is aimed at `snr`, which catches it: the model's SNR falls from 66.94 to
61.82 dB at ff_hot and from 69.25 to 64.51 dB at tt (`signoff run signoff/lodsah.toml` at
commit 3108386). The layout fault, crossed input-pair drains, is in `signoff/ota_core.toml`,
where LVS catches it.

The spectrum below is the 64-point FFT of the held output at tt, from the `sfdr`
run at tt of `signoff run signoff/lodsah.toml` at commit 3108386 (extracted core),
drawn by `lodsah.post_sfdr --png`; `make sim` makes the same plot from a fresh run
and names its commit in the title.

![Output spectrum at tt](doc/figures/spectrum_tt.png)

## Use

You need ngspice 45, the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3.12 or later
with the packages of `requirements.txt` at the versions pinned there, and the sign-off
command `signoff`, which judges every row of the specification. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list, `signoff/pending`. Install the packages in a virtual environment of your
own and put it first on `PATH`, as `.ci/run` does:

```
python3 -m venv build/venv
build/venv/bin/pip install -r requirements.txt
export PATH="$PWD/build/venv/bin:$PATH"
```

| Command | What it does |
|---|---|
| `make sim` | Builds the layout, simulates the whole S/H at tt, prints SFDR and writes the spectrum to `doc/figures/spectrum_tt.png`, also when a row of the run is missed (`make test` judges the rows); it fails when the simulation left no waveform |
| `make test` | Runs pytest, builds and extracts the layout and runs `signoff run` on `signoff/lodsah.toml` and `signoff/ota_core.toml` |
| `make gmid` | Writes the gm/ID tables to `build/gmid/` |
| `make fixtures` | Writes the flat view of the OTA core, the probed copy of the top cell and the nodeset fixture for the loop testbenches |
| `make layout` | Writes the OTA core GDS to `build/gds/ota_core.gds` (needs gdstk) |
| `make extracted` | Extracts the drawn core with `signoff extract` and writes `build/extracted/ota_core_merged.spice`, the same netlist with the fingers of each device merged, which the benches simulate |
| `make noise-factors` | Prints S_id/(4kT gm) of each device kind of the OTA core at its operating point, at tt and ff_hot, from single-device `.noise` decks |
| `make datasheet-runs` | Runs the MRGC against plain regulated cascode comparison of `bench/datasheet.toml` at every corner, outside CI, and writes `doc/generated/cascode_table.rst` |
| `make datasheet-plots` | Draws the settling step, the OTA gain and the output impedance plots into `doc/figures/` from run folders, each with a footer naming its run (set `RUN_SOURCE` to the sign-off run's commit) |
| `make datasheet-spectra` | Draws the transistor spectrum of the last sign-off run's `sfdr` at tt beside the model's 4096-point spectrum from its `model` run at tt (`doc/figures/spectra_tt.png`) |
| `make datasheet-table` | Writes `doc/generated/row_table.rst` from the last sign-off run's `spec/values.csv` |
| `make sfdr-convergence` | Runs the `sfdr` bench at tt as in CI and with reltol and the time step halved, outside CI, and prints both SFDR figures (`doc/sfdr_convergence.rst`) |
| `make sfdr-convergence-large` | The same at 2.2 Vppd, the input that `model_check` judges |
| `make schematic-runs` | Runs every bench at its corners with every block from its schematic, outside CI, and writes `doc/generated/row_table_schematic.rst` |
| `make crossings` | Runs each block's shortest bench at the crossing corners of `bench/crossings.toml`, outside CI, and writes `doc/crossings.rst` from the logs (`CROSSINGS_DIR` sets where the runs go, and `CROSSINGS_CORNERS` reruns chosen corners only) |
| `make condition-skews` | Runs `mrgc_condition` at both skews at -40, 27 and 125 C (the skewed crossing corners), outside CI, and writes `doc/mrgc_condition_skews.rst` |
| `make cm-sensitivity` | Holds the schematic OTA core at tt in the CMFB's steady state (an analysis deck with a behavioural CMFB, not the IP), reads the output common-mode error against a 1 mV gate offset on each device and over 40 Monte Carlo seeds, outside CI, and writes `doc/cm_sensitivity.rst` |

`.ci/run` installs the Python packages of `requirements.txt` in a fresh virtual
environment, builds the tables and runs `make test`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | 1.2 Vppd full scale, common mode VDD/2, from a 50 ohm source per side |
| outp, outn | output | Held output, common mode VDD/2, valid at 194 ns of each 200 ns period |
| phi1, phi2 | input | Non-overlapping sample and hold phases (phi1 high 0 to 95 ns, phi2 high 100 to 195 ns) |

## Blocks

Each block is one SPICE file in `netlist/`, and `netlist/lodsah.spice` holds only
instances.

| Block | File | Function | Main figures |
|---|---|---|---|
| `clock_driver` | `netlist/clock_driver.spice` | Buffers phi1 and phi2 into the top-plate, input-switch and switch phases | Input switches open after the top plates |
| `bootstrap_switch` | `netlist/bootstrap_switch.spice` | Bootstrapped NMOS switch, 60 um by 0.15 um, in an isolated p-well that follows the source only while it conducts | 14.6 to 15.0 ohm at tt, 22.9 to 23.6 ohm at ss_hot over +-0.3 V (`switch`) |
| `output_switch` | `netlist/output_switch.spice` | Bootstrapped 8 um switch on the substrate for the flips, the output short and the ADC-load fixture | At most 300 ohm over 0.51 to 1.11 V at ss_cold (`switch`) |
| `sample_caps` | `netlist/sample_caps.spice` | Cs+ and Cs-, four 375 fF MIM units each, and a 5 pF MIM load on each output, which sets the OTA's noise bandwidth | 1.50 pF per side |
| `top_switches` | `netlist/top_switches.spice` | Top plates to vcmi during sampling, with half-size dummies | |
| `ota_core` | `netlist/ota_core.spice` | Folded-cascode OTA, lvt PMOS input pair at 102 uA per side, NMOS sinks over 485 ohm poly degeneration, sources at 131 uA on their own L = 2 um line | 0.72 mA for the whole S/H at tt |
| `mrgc_n`, `mrgc_p` | `netlist/mrgc_n.spice`, `netlist/mrgc_p.spice` | Modified regulated cascodes, each with its booster pair (standard-threshold PMOS in `mrgc_n`), follower, cascoded follower source and compensation | rho at least 1.4 in both modes (MRGC design condition page) |
| `bias_gen` | `netlist/bias_gen.spice` | Beta-multiplier reference with start-up, the bias lines (vbp, the L = 2 um source line vbs, the NMOS line vbn and the degenerated sink replica vcbias on a low-density diode line of their own, and the cascode lines), vref_n, vref_p, vcmi and vocm | 26 uA in the beta multiplier and the vbc line, 28 uA in the sink replica, 34 uA on vbs, 7.4 uA on vbn and 6.8 uA on vcas_n, at tt (schematic operating point of `make cm-sensitivity`) |
| `cmfb` | `netlist/cmfb.spice` | Switched-capacitor CMFB, 200 fF sense and 200 fF refresh capacitors, driving the gates of half of every sink | |
| `ota_core` (flat) | `netlist/ota_core_flat.spice` | The four core files flattened, with inner nets named as the extraction names them (xcnp.t becomes xcnp_t), generated by `python3 -m lodsah.flat_core`; the benches probe the schematic and the drawn core by the same names | |
| `ota_core_rgc` | `netlist/ota_core_rgc.spice` | The same OTA with plain regulated cascodes at equal current, for `rout` only | |

## Repository

| Folder | Contents |
|---|---|
| `netlist/` | One block a file, sizing reasons beside the devices |
| `bench/` | ngspice testbenches, with the stimulus, ADC load and hold-state fixtures in `bench/fixtures/` |
| `lodsah/` | Raw-file reader, spectrum and settling measurements, gm/ID tables, MRGC testbench commands, behavioural model and its benches |
| `signoff/` | Sign-off configuration, the copy of the locked limits and `pending` |
| `tests/` | pytest, with its inputs in `tests/cases/` |
| `layout/` | gdstk script of the OTA core and the script that renders its picture |
| `doc/` | Design review, design failures, attempts and figures |

## Layout

The OTA core (`ota_core` with its two `mrgc_n`, two `mrgc_p` and `bias_gen`) is drawn by
`layout/ota_core.py`, and `make layout` writes `build/gds/ota_core.gds`. The core is
1192.2 um wide and 89.0 um high (106,110 um2). The devices are placed in two rows that face
a channel of met3 tracks. The two halves of the amplifier are mirror images about the
centre line. The left half holds every device of foldp, srcp and outp (xcnp, xcpp, xm1ap,
xm1bp, xr1ap, xr1bp and xm2p), and the right half those of foldn, srcn and outn. Only the
input pair, whose array straddles the centre line, and the tail device across the channel
from it carry nets of both halves. Each half has two groups, and a group starts at the
same distance from the centre in both rows.

| Group | Above the channel | Below the channel |
|---|---|---|
| Centre | Tail xmtail | Input pair xminp, xminn |
| Fold node | Cascode xm0 of the `mrgc_n`, sinks xm1a and xm1b, their resistors xr1a and xr1b, booster tail xmbt and MIM of the `mrgc_n` | Follower, booster pair, follower source (xmic, xmib) and load pair of the `mrgc_n` |
| Source node | Source xm2 and MIM of the `mrgc_p` | Cascode xm0, booster pair, follower, booster tail, follower source and load pair of the `mrgc_p` |

The 64-finger source arrays are the longest items, so they stand above the channel and
the rest of the `mrgc_p` below it, which gives both rows of that group about the same
length. The bias generator continues both rows at the left end, with most of its NMOS
devices and the resistors at their sources above the channel, and its PMOS devices, the
tail replica divider and the vcmi capacitor below. Five of its decoupling capacitors
stand at the right end. The reference ladder, whose resistors are 84 um long, and the two
97 um resistors of the cascode gate lines stand left of both rows, and the ladder sets
the height of the core. Each 97 um resistor is drawn as two 48.5 um pieces in series,
which LVS merges back into one.

Every device of a group faces the centre line with its pins at its inner end. The pins of
a fold node lie within 48 um of each other, the input pair's drain included, and those of
a source node within 46 um. The sinks' own sources are the exception, since they leave at
the outer end of their array, next to their resistors. Each pin rises on its own met2 stub
to its net's track, and a track reaches only across its own net's pins. The fold and
source nodes therefore cross the channel as short vertical jogs, while the bias lines
(vbp, vbs, vbn, vcbias, vref_n, vref_p, vcas_n, vcas_p) and the supplies run its length.
Each output runs about 106 um within its own half, from the `mrgc_n` cascode near the
centre to the `mrgc_p` cascode, because the output is loaded by picofarads and its wiring
matters far less than that of the fold node.
The two output tracks lie at the bottom of the channel between the vdd and vss tracks. Beside a
bias line they would feed their common mode back into the core, most of all through
vcas_n, which has no decoupling capacitor. Of the other nets, those with more pins below
the channel take the lower tracks and the rest the upper ones. Nets whose tracks do not
overlap share a height, and a net always shares its height with its mirror image. Stubs of the upper row lie on odd multiples of 0.6 um and those of
the lower row on even ones, which keeps them apart in the channel.

![OTA core layout](doc/figures/ota_core_layout.png)

The picture shows the drawn layout at commit 3108386. It is made from `build/gds/ota_core.gds`
by `$PYTHON_EXE layout/render.py build/gds/ota_core.gds doc/figures/ota_core_layout.png`.

| Matched group | Arrangement |
|---|---|
| Input pair xminp, xminn | One diffusion on the centre line, 16 fingers each in common centroid (ABBA in two-finger units), dummies at both ends, n-tap guard ring on the tail in the pair's own n-well. The foldn drains leave on the channel side to the right and the foldp drains on the far side to the left, so the two fold nodes never run side by side |
| Sinks xm1ap, xm1bp and xm1an, xm1bn | One common-centroid array for each fold node, 16 fingers each (ABBA in two-finger units), dummies at both ends, the two arrays mirrored about the centre line. The two fingers of a unit share their source stripe, and the fold node takes the stripes between units, so each sink keeps its own source (sap, sbp, san, sbn) on its own bar. The vcbias gate bar lies on one side of the array and the cmfb gate bar on the other |
| Degeneration resistors xr1ap, xr1bp and xr1an, xr1bn | res_high_po 2.85 um by 3 um with four contacts at each head, side by side at the outer end of their own sink array, mirrored about the centre line |
| Sources xm2p, xm2n | One array each, 64 fingers, mirrored about the centre line at the start of the source-node group |
| `mrgc_n` booster pair xm2, xm2r | ABBA in single fingers, with the t drain of xm2 at both ends and the m drain of xm2r in the middle, dummies at both ends |
| Other booster pairs and the mirror loads | One common-centroid array each, ABBA in two-finger units, 4 or 8 fingers a device |
| MRGCs | The devices of xcnp and xcpp are mirrored about the centre line onto those of xcnn and xcpn |
| `mrgc_p` follower xm3 | p-tap ring on u in deep n-well, with an n-well ring on vdd over the deep n-well edge |

A dummy has its gate and both stripes on the net of the stripe beside it. That is the
shared source in most arrays, but the fold node in the sinks and t in the `mrgc_n`
booster pair. The
sinks and the two-finger booster pair end in drain stripes, and a dummy on a rail there
would add a device from the drain to that rail. The deep n-well of each `mrgc_p` follower
must keep 4.5 um from every other n-well (nwell.7), so the follower stands between the
NMOS booster pair and booster tail rather than beside the PMOS cascode.

Every PMOS has its own n-well, so the wells of the input pair (tail), the `mrgc_n`
follower (u) and the vcmi replica (tailr) are on their sources, and every device has a
tap along its array. Every device is drawn with exactly the netlist's nf as its finger
count. A device tapped only along its array must keep its fingers at 12 um or less, so
that all of its diffusion lies within 15 um of a tap (LU.3). The drain stripes of the
input pair and the sinks stay on li as far as their bar, which keeps the fold nodes off
the met1 that faces the source stripes along each finger.
Device sizes are kept in the `SIZE` table at the top of the script, so when a netlist
size changes you change that table alone. A new device or net also needs its place in
the parts lists below the table. The estimated wire loads are gone from the four drawn
netlists, because the extraction now carries the wiring.

| Check | Result | Run time |
|---|---|---|
| Magic DRC (full rules) and KLayout DRC | no violation | 9 to 13 s |
| LVS (Magic and netgen) | 102 devices (parallel fingers merged), 55 nets and 10 ports match | 5 s |
| Extraction | 4,190 fF of wiring | 5 s |
| Layout fault (crossed input-pair drains) | caught by LVS | 6 s |

The wiring of a net below is the sum of the extracted capacitors on it. Apart from the
input pair's own gate-to-drain coupling, no net of one half couples more than 0.2 fF to a
net of the other half.

| Net | Wiring (each side) | Largest coupling to another signal net |
|---|---|---|
| foldp, foldn | 66 to 68 fF | 13 to 16 fF to tail, inside the input pair, and 5.2 fF to vcbias |
| srcp, srcn | 128 fF | 58 fF to vbs, the gate line of its own source, and 12.5 fF to u of its own `mrgc_p` |
| outp, outn | 36 fF, of which 24 fF to the supplies | 3.6 fF to its own source node and 3.4 fF to its own fold node, 0.6 fF to the bias lines |
| sap, sbp, san, sbn | 18 to 19 fF | 6.1 fF from sbp and sbn to cmfb, 5.0 fF from sap and san to vcbias |
| tail | 214 fF | 27 fF to vbp, the gate line of the tail, and 18 fF to inn, inside the input pair |
| cmfb | 62 fF | 13.7 fF to vcbias and 6.1 fF to each sink source on cmfb |
| vbs | 477 fF | 59 fF to vcbias, its neighbour in the channel, and 58 fF to each source node |
| vbn | 224 fF | 66 fF to vbp, its neighbour in the channel |

The checks, the area and the wiring come from `signoff run signoff/ota_core.toml` and
`signoff extract signoff/ota_core.toml ota_core` at commit 73781fc. In that run DRC, LVS,
extraction and the fault check passed, and the core's DC gain on its own bench below met
the 85 dB limit at every corner. The run still ended in SIGNOFF FAIL, because `signoff/pending` lists the
row as unmet (`ota_core:spec:ota_core_dc_gain`) and signoff fails a pending row under
which nothing fails.

| Corner | Extracted |
|---|---|
| tt | 96.66 dB |
| ss_cold | 99.93 dB |
| ss_hot | 90.03 dB |
| ff_hot | 89.85 dB |
