# okarange-tia

okarange-tia is the photodiode transimpedance front end of a short-reach optical receive lane on IHP SG13G2. It turns the photocurrent of a 250 fF photodiode into a differential voltage for the limiting amplifier that follows. The pin `rng_h` selects range H (2.5 Gb/s, high gain) or range L (5 Gb/s, wide band). It is built from sg13_lv MOS, rppd, rhigh and cap_cmim only, and runs from 1.14 to 1.26 V over -20 to 85 C.

The input is a regulated cascode. M5 is the common-gate input device and M1 a common-source booster whose rppd load R_B drives the gate of M5, so the input resistance is that of M5 divided by the booster gain. A quarter-scale replica of the input stage and its load sets the reference for a resistively loaded differential post-stage. A DC-offset loop senses the post-stage output and sinks a correction current from the input until the output offset is gone.

```
                 vdd          vdd                      vdd   vdd
                  |            |                        |     |
 photodiode      R_LH   R_LL--Msw(rng_h)               R_D   R_D
 250 fF           |      |                              |     |
  in ----+--------+------+-- vo --------------------> M_PA   M_PB <-- vrf <-RC-- vr (replica,
         |        M5 <-- g5 --R_B--Mpd(pd)-- vdd        \     /                   quarter scale)
  ins ---+--> M1 (booster)                              tail        outp, outn (50 fF each)
         +--- M_S (input sink) <-- RC <-- vbn                          |
         +--- M_C (correction) <-- NMOS mirror <-- M_P <-- C_I -- 5T OTA <-- rhigh/cmim <--+

 pd high: the PMOS Mpd opens R_B and an NMOS holds g5 at vss (both in the replica too), so the light
 flows to vss through M_S, which stays biased. Switches in series cut the post-stage tail, the OTA
 tail, M_P and the vbl branch of the bias.
```

The lane joins the front end to a limiting amplifier, `limamp`, which removes every offset ahead of the slicer and adds gain in range H. It is three DC-coupled Cherry-Hooper stages of NMOS pairs with rppd loads, whose feedback resistors R_F switch with `rng_h`, with tails from a bias of its own fed by `ibias_la`. Its own DC-offset loop senses lap and lan through an rhigh and cap_cmim low-pass, integrates on C_I with a five-transistor OTA of large input devices, and steers a correction pair that shares the first stage's loads. The amplifier is a first cut: it is a schematic, not drawn yet.

```
                                    limamp
  in --> tia_top --outp/outn--+--> CH stage 1 --> CH stage 2 --> CH stage 3 --+--> lap, lan
         (front end)   5 fF   |    ^ R_F switched by rng_h in every stage     |    (50 fF each)
                      a side  |    |                                          |
                              |    +-- correction pair <-- C_I, OTA <-- rhigh/cmim <-- lapl, lanl
```

## Status

Every block of the front end is a transistor schematic and is drawn: `tia_core` (the input stage, its replica and both loads), the post-stage, the offset loop and the bias. The limiting amplifier `limamp` is a first-cut transistor schematic, joined to the front end in the lane. The macro `tia_top` joins the four drawn blocks in metal, with its pins on the boundary, damped decoupling in its free area and a LEF abstract (`lef/tia_top.lef`). The whole chain works at all four corners, and every row is met with all four blocks extracted from their layouts and the wiring between them taken from the macro's extraction. The Python model is fitted to the transistors at every corner and its own figures meet the specification's limits. Beyond the specification, the project's own rows hold supply rejection, a margin over each main limit, and a power-down mode: with `pd` high the IP draws under 2 uA from its vdd pin, even at 85 C and 1.26 V, keeps a path to vss for the light and wakes up in microseconds. The IP has no logic: `rng_h` and `pd` drive switches and a few transistor-level inverters inside the analog blocks, so there is no logic bench, reset test or OpenROAD flow.

Only `SIGNOFF PASS` from the sign-off command is signed off. The last whole runs gave `SIGNOFF PASS` for six configurations: one for each drawn block (`signoff/tia_core.toml`, `poststage.toml`, `offset_loop.toml` and `bias.toml`), one for the macro (`signoff/tia_top.toml`: DRC, LVS, extraction, the LEF abstract and its range L bandwidth) and `signoff/okarange_tia.toml` (the whole front end). The lane's configuration, `signoff/okarange_lane.toml`, ends in `SIGNOFF OPEN`: its first-cut amplifier meets every row at tt and misses five at other corners. Those rows, three stretch rows of the front end and a planted fault not armed yet stay listed in `signoff/pending`, which CI prints.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the user guide to the IP, with every figure, its source and its run.

## Results

The figures below come from the whole `signoff run signoff/okarange_tia.toml` of this revision (the same run as the datasheet's). Every row simulates all four blocks as the netlists extracted from their layouts (`make netlists`), joined by the wire loads that the extraction of the drawn macro gives between them (`spice/tia_wires.spice`, generated by `layout/wire_loads.py`). signoff's own table writes "on the schematic" for rows of this kind of configuration, although every block in them is extracted. Each figure is the worst of the four corners (tt, ss_cold, ss_hot, ff_cold) unless a corner is named. Mismatch rows use 30 fixed seeds. The model rows judge the model that the bench `model` fits to the same transistors at each corner.

| row | limit | worst | where | status |
|---|---|---|---|---|
| transimpedance, range H | >= 46 dBohm | 50.4 dBohm | ff_cold | met |
| bandwidth, range H | >= 2.0 GHz | 2.73 GHz | ss_hot | met |
| transimpedance, range L | >= 40 dBohm | 44.8 dBohm | ff_cold | met |
| bandwidth, range L | >= 3.5 GHz | 3.95 GHz | ss_hot | met |
| input-referred noise, 10 MHz to 2 GHz, range H (.noise) | <= 1.6 uA rms | 0.95 uA rms | ss_hot | met |
| vertical eye, range L, 5 Gb/s, 100 uA pp | >= 60 % | 97.2 % | ss_hot | met |
| output offset, range H, mean and 3 sigma | within 15 mV | +9.8 mV | ss_hot | met |
| output offset, range L, mean and 3 sigma | within 15 mV | +9.7 mV | ss_hot | met |
| saturation margin of every biased device, 0 and 250 uA | >= 50 mV | 67.7 mV | ss_hot | met |
| supply power, range L, idle | <= 9 mW | 4.41 mW | tt | met |
| bit errors, range H, 2.5 Gb/s, 10, 100 and 500 uA pp | 0 | 0 | all corners | met |
| bit errors, range L, 5 Gb/s, 10, 100 and 500 uA pp | 0 | 0 | all corners | met |
| booster loop phase margin | >= 45 deg | 61.6 deg | ff_cold | met |
| DC-offset loop phase margin | >= 60 deg | 84.8 deg | ss_cold | met |
| DC-offset loop low corner | <= 1 MHz | 0.23 MHz | ff_cold | met |
| start-up, both ranges | <= 20 us | 5.6 us | ss_hot | met |
| model against transistors, range L bandwidth | <= 10 % | 4.2 % | ff_cold | met |
| model transimpedance, range H | >= 46 dBohm | 50.4 dBohm | ff_cold | met |
| model bandwidth, range H | >= 2.0 GHz | 2.65 GHz | ss_hot | met |
| model transimpedance, range L | >= 40 dBohm | 44.8 dBohm | ff_cold | met |
| model bandwidth, range L | >= 3.5 GHz | 3.86 GHz | ss_hot | met |
| supply gain, vdd to outp - outn, 100 kHz to 100 MHz (project) | <= -20 dB | -22.3 dB | ss_cold | met |
| transimpedance margin, range H (project) | >= 49 dBohm | 50.4 dBohm | ff_cold | met |
| bandwidth margin, range H (project) | >= 2.2 GHz | 2.73 GHz | ss_hot | met |
| transimpedance margin, range L (project) | >= 43 dBohm | 44.8 dBohm | ff_cold | met |
| bandwidth margin, range L (project) | >= 3.85 GHz | 3.95 GHz | ss_hot | met |
| noise margin, range H (project) | <= 1.2 uA rms | 0.95 uA rms | ss_hot | met |
| power margin, range L, every corner (project) | <= 6 mW | 5.13 mW | ff_cold | met |
| current into vdd with pd high, both ranges, 0 and 250 uA (project) | <= 2 uA | 0.32 uA | ff_cold | met |
| the same with each corner's process at 85 C and 1.26 V (project) | <= 2 uA | 1.75 uA | ff_cold process | met |
| `in` with pd high and 0 to 500 uA of light (project) | within vss - 0.1 V and vdd + 0.1 V | 65 mV at most | ss_hot | met |
| abs(outp - outn) with pd high, also at 85 C and 1.26 V (project) | <= 15 mV | under 0.001 mV | all | met |
| wake-up from power-down, both ranges, 0 and 250 uA (project) | <= 20 us | 6.5 us | ss_hot | met |
| supply gain, 100 MHz to 2 GHz (stretch) | <= -6 dB | -14.5 dB | tt | met |
| peaking, range H (stretch) | <= 1 dB | 0.42 dB | tt, mismatch | met |
| peaking, range L (stretch) | <= 1 dB | 0.50 dB | tt, mismatch | met |
| peaking, range H, at each corner with no light, 50 and 250 uA, 30 mismatch samples a corner (stretch, project) | <= 1 dB | 0.80 dB | ss_cold, 250 uA | met |
| the same, range L (stretch, project) | <= 1 dB | 0.54 dB | ss_hot, no light | met |
| settling after a range change (stretch) | <= 1 us | 30 ns | ss_cold | met |
| R_in at the band edge (stretch) | <= 60 ohm | 76.1 ohm (H), 93.3 ohm (L) | ss_hot | missed |
| bit errors at 10 uA pp across mismatch, sliced at zero (stretch) | 0 | 64 | tt, 18 of 30 samples | missed |

The lane's rows, from the whole `signoff run signoff/okarange_lane.toml` of this revision, at tt: the front end's four blocks are extracted from their layouts and the amplifier is its schematic. The run ends in `SIGNOFF OPEN`. Every row is met at tt, and five rows that miss at other corners are listed in `signoff/pending` with their figures (la_gain_h and la_gain_l at ss_hot, la_bw_h and la_bw_l at ss_cold and ss_hot, la_headroom at ss_hot). The limits are the project's own. The amplifier's schematic carries no estimated wire loads yet: a trial with 3 fF on each stage node and output takes both of its bandwidths below their rows at tt (2.88 and 3.85 GHz, design notes, Limiting amplifier, first cut), so the bandwidths below hold only without wiring, and that part stays open in `signoff/pending`.

| row | limit | tt | status at tt |
|---|---|---|---|
| amplifier gain, range H, over its pins, from 300 ohm a side into 50 fF a side | >= 17 dB | 18.2 dB | met |
| amplifier bandwidth, range H | >= 3.0 GHz | 3.02 GHz | met |
| amplifier gain, range L | >= 9 dB | 9.25 dB | met |
| amplifier bandwidth, range L | >= 4.0 GHz | 4.05 GHz | met |
| amplifier input capacitance a side at 1 GHz, 5 fF of wire included | <= 50 fF | 41.7 fF | met |
| saturation margin of every amplifier device, in the lane, 0 and 250 uA | >= 50 mV | 92.8 mV | met |
| amplifier offset loop phase margin | >= 60 deg | 93.7 deg | met |
| lane low corner at lap - lan | <= 1 MHz | 0.55 MHz | met |
| lap - lan offset, mean and 3 sigma, 30 seeds | within 2.5 mV | -1.59 to +1.79 mV | met |
| amplifier power, range L | <= 8 mW | 7.79 mW | met |
| bit errors at lap - lan, 10 and 500 uA pp, both ranges | 0 | 0 | met |
| bit errors at 10 uA pp across 30 mismatch samples, range H | 0 | 0 | met |
| the same, range L (stretch) | 0 | 0 | met |
| vertical eye at lap - lan, range L, 5 Gb/s, 100 uA pp | >= 60 % | 98.4 % | met |
| lane input noise, range H, 10 MHz to 2 GHz | <= 1.2 uA rms | 1.05 uA rms | met |
| lane start-up | <= 20 us | 7.2 us | met |
| amplifier vdd current with pd high, also at 85 C and 1.26 V | <= 1 uA | 0.125 uA | met |
| lane wake-up | <= 20 us | 8.1 us | met |

Every block passes DRC and LVS in its own configuration (signoff's KLayout deck, which reports no space under the wide-metal rules M1.e and Mn.e: the design notes, Spacing beside wide metal, say how the layout keeps them), which also holds one row on the block alone at tt, ss_cold and ff_cold. The areas and row figures below come from those `signoff run`s of this revision, on the extracted blocks. Alone the blocks take 30236 um^2, of which the cap_cmim plates take 41 %. The pictures are written by `make layout-picture`.

| block | outline | area | row on the block alone, worst of its three corners |
|---|---|---|---|
| tia_core | 34.6 x 70.1 um | 2421 um^2 | saturation margin of the core's devices, 166.8 mV (at least 50 mV) |
| poststage | 89.2 x 74.7 um | 6660 um^2 | bandwidth into 50 fF a side, 6.88 GHz (at least 6.0 GHz) |
| offset_loop | 143.4 x 124.3 um | 17813 um^2 | systematic input offset at the 120 uA balance current, 0.25 mV (at most 0.5 mV) |
| bias | 65.1 x 51.4 um | 3343 um^2 | vbn and vbs load currents against ibias, 4.7 % (at most 10 %) |

The bias block's stretch row `vbl_ratio` is met: its vbl sink is built from the reference's own 5 um finger, three in parallel on top of four in series, and in `signoff run signoff/bias.toml` (extracted bias) the branch lies within -3.8 to +5.5 % of a fifth of the reference (against 10 %). The offset loop's correction current now settles at 123 uA at tt, near its balance point of about 120 uA (design notes, Bias mirror ratio, third attempt).

<img src="doc/tia_core_layout.png" alt="layout of tia_core" height="220"> <img src="doc/poststage_layout.png" alt="layout of the post-stage" height="220"> <img src="doc/bias_layout.png" alt="layout of the bias" height="220">

<img src="doc/offset_loop_layout.png" alt="layout of the offset loop" width="560">

The macro `tia_top` (`layout/tia_top.tcl`) places the four blocks and joins them in painted metal, with no router. Its outline is 311 x 164.4 um, 51128 um^2, of which the blocks take 59 %. The photodiode's pin `in`, `rng_h`, `pd` and `ibias` lie on the bottom edge on Metal5, `outp` and `outn` together on the top edge over the post-stage, vss on a TopMetal1 strap along the left side and vdd along the right; the datasheet gives each pin's position. The free area under the offset loop holds 7.7 pF of cap_cmim between vdd and vss in series with 33 ohm, which keeps it from ringing with a bond wire (design notes, The macro). Left of the offset loop, above the decoupling, an area of about 56 x 127 um is empty since the loop's mirror filter capacitor shrank to a quarter (design notes, Peaking from the offset loop); the outline is kept. `signoff run signoff/tia_top.toml` of this revision gave `SIGNOFF PASS`: zero DRC errors, an LVS match, the LEF check, and a range L bandwidth of the whole extracted macro of 3.95 GHz at worst (ss_hot) against the margin row's 3.85 GHz. The committed LEF abstract and wire-load include are compared with a fresh build in that run.

<img src="doc/tia_top_layout.png" alt="layout of the macro tia_top" width="560">

The input node and the gate of M5 sit at the levels below (bench `op_point` in `make run`, tt, every block extracted, no photocurrent). The specification asks for an input node near 0.4 V and a gate near 0.9 V. The input sits slightly lower because the booster M1 was widened for bandwidth, which lowers its VGS, and the drop across R_B and its power-down switch is kept at 0.3 V or more for booster gain at tt, and 132 mV at ss_cold.

| node | range H | range L |
|---|---|---|
| in | 0.384 V | 0.385 V |
| g5 (gate of M5) | 0.897 V | 0.893 V |

## Pins

| pin | use |
|---|---|
| in | photodiode anode, photocurrent flows into this pin. Hold the cathode on a quiet bias node outside the IP, such as vdd through 200 ohm with 20 pF to vss: on vdd directly, 10 mV of ripple moves the output as far as up to 40.7 uA of photocurrent in range L (datasheet, Photodiode bias) |
| pd | power-down, CMOS level: vdd powers the IP down, vss runs it. With pd high the IP draws at most 0.32 uA from vdd at the four corners and 1.75 uA with the ff process at 85 C and 1.26 V, keeps sinking the 50 uA reference, holds outp and outn together and lets light of up to 500 uA flow to vss with `in` at 65 mV or less. After pd falls, outp, outn and outp - outn are back within 15 mV in at most 6.5 us (benches pd and wake_up, whole run). |
| rng_h | range select, CMOS level: vdd selects H, vss selects L. Drive it from a quiet level, not from the IP's vdd, whose ripple would reach the range switches (datasheet, Supply rejection). Change it out of traffic. The output comes within 15 mV again in 15 to 30 ns, but within 1 mV only after 109 to 1134 ns, which matters at 10 uA pp (range_switch at tt and ss_cold, whole run). |
| ibias | 50 uA reference current, sunk by the block |
| outp, outn | differential output, outp - outn rises with photocurrent. The output offset is up to 15 mV untrimmed, which is more than half the swing at 10 uA pp (about 1.8 mV), so the next stage must remove the offset before it slices. |
| vdd, vss | 1.14 to 1.26 V supply, on straps along the right and left sides. Referred to the input, 10 mV of ripple from 100 MHz to 2 GHz moves the output as far as up to 10.07 uA of photocurrent in range L, and 12.68 uA through a bond wire of 1 nH and 0.5 ohm with the macro's own 7.7 pF of damped decoupling (datasheet, Supply rejection: the whole run and its supply_bond run), so keep the supply quiet or decouple it further. |

The amplifier's pins:

| pin | use |
|---|---|
| inp, inn | from outp and outn of the front end |
| lap, lan | limited differential output, into 50 fF a side |
| lapl, lanl | inputs of the amplifier's offset loop, joined to lap and lan in `spice/lane.spice`; the open-loop bench breaks the loop there |
| rng_h, pd | the front end's range and power-down pins. With pd high the amplifier draws at most 0.56 uA from its vdd pin (ff process at 85 C and 1.26 V, whole lane run) |
| ibias_la | the amplifier's own 50 uA reference current, sunk by the block, apart from the front end's ibias |
| vdd, vss | the same supply as the front end |

## Using the project

The project needs ngspice 45, Magic, KLayout's Python module, the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off command `signoff`, which is installed on the project's machines and judges every figure against the specification's limits. Two commands do all the set-up on a fresh machine:

```
make run     # installs the Python packages, draws and extracts the blocks, simulates every bench of the front end and the lane at tt, prints both results tables
make test    # the CI check: draws and extracts the blocks, pytest, then signoff run on every configuration in signoff/, then the open items
```

`make layout` alone writes the four blocks' GDS files and then the macro's GDS and LEF abstract to `build/layout/` from the scripts in `layout/`, and `make netlists` extracts them for the rows of the whole front end and writes the wire loads between the blocks from the macro's extraction, in about 30 s together. `make lef` and `make wire-loads` copy the LEF abstract and the wire-load include from a fresh build to their committed places. CI calls `.ci/run`, which installs the system and Python packages and then runs `make test`. On a fresh clone of commit 2834c68 with an empty HOME and 8 cores, `.ci/run` took 28.9 minutes, close to the 30 minutes that CI aims at: the lane's configuration took about 10, and the front end's rows 9 and its planted faults 6.5. `make run` on another fresh clone took 12.0 minutes, with the peaking rows' 30 mismatch samples at tt. In that CI run the longest benches over the four corners were `model` (122 s at most, against its limit of 30 minutes), `lane_prbs_h_500u` (112 s), `lane_prbs_h_10u` (90 s) and `prbs_h` (73 s), read from the times of the first and last files in their run folders. `prbs_h` and `prbs_l` run their three amplitudes as three ngspice runs side by side, so each stays well inside its limit while the rest of the run keeps every core busy.

Records too long for CI are make targets that write their results, failures included, to doc/ with the run that made them:

| target | record |
|---|---|
| `make offset-record` | the offset rows over 300 mismatch seeds at tt (doc/offset_record.rst) |
| `make crossings` | the shortest benches at the crossing corners (doc/crossings_record.rst, discussed in doc/crossings.rst) |
| `make model-records` | the model's PRBS15 and PRBS31 eyes of 100000 bits and its sensitivity against offset (doc/model_records.rst) |
| `make datasheet` | the datasheet and its plots, from the last whole sign-off runs (`make signoff` first), a run of the bond-wire supply bench `supply_bond` at the four corners and a run of the photodiode capacitance sweep `pd_cap` at ss_hot and ff_cold |

| folder | contents |
|---|---|
| spice/ | one subcircuit a block: tia_core, poststage, offset_loop, bias and limamp, tia_top.spice, whose tia_chain joins the front end's blocks with the generated wire loads of tia_wires.spice, and lane.spice, which joins tia_top and limamp; tia_macro.spice is the macro as drawn, for its LVS |
| benches/ | ngspice testbenches, one for each figure, and the generated PRBS7 sources |
| layout/ | the Magic script of each drawn block and of the macro, with the geometry helpers they share, the step that adds EXTBlock and nSD, the merge of parallel fingers in the extracted netlists, the wire loads between blocks from the macro's extraction (wire_loads.py), and the layout picture script |
| lef/ | the macro's LEF abstract, generated by layout/tia_top.tcl |
| okarange/ | raw-file reader (through spicelib), PRBS stimuli, eye slicer, bench post-processing, the command benches headroom, rgc and op_point, which find devices by their terminal nets, the PRBS bench (prbs_bench.py, one ngspice run per amplitude, side by side), the supply ripple referred to the input (supply.py), the behavioural model (model.py) with its bench (model_bench.py) and records, and the datasheet writer (a module for each section) and record writers |
| signoff/ | the sign-off configurations (the whole front end, each drawn block, the macro and the lane), the locked limits and the list of open items |
| tests/ | pytest cases, their inputs in tests/cases/ and planted-fault patches in tests/faults/ |
| doc/ | design, layout and crossing notes, the review table, the failures met on the way, and the plots |

The PRBS7 sources `benches/prbs7_5g.inc` and `benches/prbs7_2g5.inc` are generated by `python3 -m okarange.prbs` (target `stimuli`), and `make test` checks them against the committed copies.
