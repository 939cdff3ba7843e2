# okarange-tia

okarange-tia is the photodiode transimpedance front end of a short-reach optical receive lane on IHP SG13G2. It turns the photocurrent of a 250 fF photodiode into a differential voltage for the limiting amplifier that follows. The pin `rng_h` selects range H (2.5 Gb/s, high gain) or range L (5 Gb/s, wide band). It is built from sg13_lv MOS, rppd, rhigh and cap_cmim only, and runs from 1.14 to 1.26 V over -20 to 85 C.

The input is a regulated cascode. M5 is the common-gate input device and M1 a common-source booster whose rppd load R_B drives the gate of M5, so the input resistance is that of M5 divided by the booster gain. A quarter-scale replica of the input stage and its load sets the reference for a resistively loaded differential post-stage. A DC-offset loop senses the post-stage output and sinks a correction current from the input until the output offset is gone.

```
                 vdd          vdd                      vdd   vdd
                  |            |                        |     |
 photodiode      R_LH   R_LL--Msw(rng_h)               R_D   R_D
 250 fF           |      |                              |     |
  in ----+--------+------+-- vo --------------------> M_PA   M_PB <-- vrf <-RC-- vr (replica,
         |        M5 <-- g5 --R_B-- vdd                 \     /                   quarter scale)
  ins ---+--> M1 (booster)                              tail        outp, outn (50 fF each)
         +--- M_S (input sink) <-- RC <-- vbn                          |
         +--- M_C (correction) <-- NMOS mirror <-- M_P <-- C_I -- 5T OTA <-- rhigh/cmim <--+
```

## Status

Every block is a first-cut transistor schematic. The whole chain works at all four corners, and every binding row is met on the schematic. Nothing is drawn yet, the Python model is not built, and two of the three planted faults wait for the parts that they test. These open items are listed in `signoff/pending`, which CI prints.

Only `SIGNOFF PASS` from the sign-off command is signed off. The current verdict is `SIGNOFF OPEN`.

## Results

The figures below come from the full `signoff run signoff/okarange_tia.toml` of this revision. They are schematic figures with estimated wire loads, taken at the worst of the four corners (tt, ss_cold, ss_hot, ff_cold) unless a corner is named. Mismatch rows use 30 fixed seeds.

| row | limit | worst | where | status |
|---|---|---|---|---|
| transimpedance, range H | >= 46 dBohm | 50.7 dBohm | ff_cold | met |
| bandwidth, range H | >= 2.0 GHz | 3.02 GHz | ss_hot | met |
| transimpedance, range L | >= 40 dBohm | 45.0 dBohm | ff_cold | met |
| bandwidth, range L | >= 3.5 GHz | 4.03 GHz | ss_hot | met |
| input-referred noise, 10 MHz to 2 GHz, range H (.noise) | <= 1.6 uA rms | 0.88 uA rms | ss_hot | met |
| vertical eye, range L, 5 Gb/s, 100 uA pp | >= 60 % | 96.5 % | ss_hot | met |
| output offset, range H, mean and 3 sigma | within 15 mV | -9.8 mV | ff_cold | met |
| output offset, range L, mean and 3 sigma | within 15 mV | -9.5 mV | ff_cold | met |
| saturation margin of every biased device | >= 50 mV | 99.6 mV | ss_cold | met |
| supply power, range L, idle | <= 9 mW | 3.92 mW | tt | met |
| bit errors, range H, 2.5 Gb/s, 10, 100 and 500 uA pp | 0 | 0 | all corners | met |
| booster loop phase margin | >= 45 deg | 69.4 deg | ff_cold | met |
| DC-offset loop phase margin | >= 60 deg | 76.9 deg | ss_cold | met |
| DC-offset loop low corner | <= 1 MHz | 0.27 MHz | ff_cold | met |
| start-up | <= 20 us | 6.8 us | ss_hot | met |
| model against transistors, range L bandwidth | <= 10 % | none | | open, the model is not built |
| peaking, range H (stretch) | <= 1 dB | 0.87 dB | tt, mismatch | met |
| peaking, range L (stretch) | <= 1 dB | 0.74 dB | tt, mismatch | met |
| R_in at the band edge (stretch) | <= 60 ohm | 98 ohm (H), 114 ohm (L) | ss_hot | missed |
| bit errors at 10 uA pp across mismatch, sliced at zero (stretch) | 0 | 64 | tt, 20 of 30 samples | missed |

The input node and the gate of M5 sit at the levels below (bench `op_point`, tt, schematic, no photocurrent). The specification asks for an input node near 0.4 V and a gate near 0.9 V. The gate sits slightly lower because the drop across R_B was kept at 0.3 V or more for booster gain, and at least 0.15 V at ss_cold.

| node | range H | range L |
|---|---|---|
| in | 0.411 V | 0.412 V |
| g5 (gate of M5) | 0.879 V | 0.875 V |

## Pins

| pin | use |
|---|---|
| in | photodiode anode, photocurrent flows into this pin |
| rng_h | range select, CMOS level: vdd selects H, vss selects L. Change it out of traffic, because the output needs 0.5 to 2.5 us to settle within 15 mV again. |
| ibias | 50 uA reference current, sunk by the block |
| outp, outn | differential output, outp - outn rises with photocurrent. The output offset is up to 15 mV untrimmed, which is more than half the swing at 10 uA pp (about 1.9 mV), so the next stage must remove the offset before it slices. |
| vdd, vss | 1.14 to 1.26 V supply |

## Using the project

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off command `signoff`, which is installed on the project's machines and judges every figure against the specification's limits. Two commands do all the set-up on a fresh machine:

```
make run     # installs the Python packages, simulates every bench at tt, prints the results table
make test    # the CI check: pytest, then signoff run on every configuration in signoff/, then the open items
```

`make run` takes about two minutes on 8 cores and `make test` about three. CI calls `.ci/run`, which installs the system and Python packages and then runs `make test`.

| folder | contents |
|---|---|
| spice/ | one subcircuit a block: tia_core, poststage, offset_loop, bias, and tia_top, which joins them |
| benches/ | ngspice testbenches, one for each figure, and the generated PRBS7 sources |
| okarange/ | raw-file reader, PRBS7 stimulus, eye slicer, bench post-processing and the headroom bench |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | pytest cases, their inputs in tests/cases/ and planted-fault patches in tests/faults/ |
| doc/ | design notes, the review table and the failures met on the way |

The PRBS7 sources `benches/prbs7_5g.inc` and `benches/prbs7_2g5.inc` are generated by `python3 -m okarange.prbs` (target `stimuli`), and `make test` checks them against the committed copies.
