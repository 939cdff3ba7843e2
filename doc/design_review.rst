Design review
=============

The plan was reviewed before any circuit was designed, by readers who had only the requirements and
the plan. Each finding below has the case that failed, its severity, the fix taken into the design and
the run or test that covers it now. Cases S1 and S2 came from a second reading of the plan and were
checked by simulation. Cases B1 to B7 came from a reading of the first build, and L1 to L5 from a
reading of the layout and model plan. Cases P1 to P7 came from runs and readings of the signed-off
front end, and D1 to D5 from a reading of the plan beyond the specification. Cases F1 to F5 came
from a reading and a clean-clone run of the supply and margin work, and E4 from a reading of the
plan of the assembled macro and the limiting amplifier, and G1 to G5 from a reading of the
amplifier's plan with trial sweeps of single stages. E5 and G5 concern the lane's model, not built
yet. Cases H1 to H10 came from a reading and independent benches of the IP with every block drawn,
and from a reading of the plan for smaller capacitors and the photodiode's bias. Cases J1 and J2 came
from runs of the signed-off IP with mean light at the corners and with a second injection, and J3
from a KLayout run of the kit's rules on a clean checkout, outside signoff. The lane's figures come from the whole ``signoff run signoff/okarange_lane.toml`` of this
revision, with the front end extracted and the amplifier as its schematic. Figures come from the whole ``signoff run signoff/okarange_tia.toml`` of
this revision, with all four blocks extracted from their layouts, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by, and the result now
   * - R1
     - M1 and M5 at the specified levels need large widths, and Cgs5, Cgd5 and the Miller term of M1
       were missing from the input capacitance, so range L could fall to 2.4 GHz.
     - high
     - Gate lengths chosen from gm/Id sweeps at the planned VGS, VSB and VDS (L = 0.2 um for both).
       The pole derivation carries every device charge, overlaps included.
     - Bench ``rgc`` (rows rin_equation and input_pole_equation, within 2.4 % at every corner), and
       ac_l at every corner (3.94 GHz worst, ss_hot).
   * - R2
     - At ss_cold and 1.14 V the drop across R_B collapses and the booster gain with it.
     - high
     - Budget 1.14 V - VGS1 - VGS5 >= 0.10 V at ss_cold with VGS from ``.op``. M5 moved to L = 0.2
       um, which lowers VGS5, and R_B with its power-down switch is now about 620 ohm with a 72 um
       booster.
     - ``headroom`` prints the drop, held by row rb_drop (132 mV at ss_cold). ac_l at ss_cold meets
       its row. The crossing runs (``make crossings``, see Crossing corners) meet every row, with a
       drop of at least 218 mV.
   * - R3
     - A post-stage pair at gm/Id 6.7 left the tail below VDS,sat + 50 mV at ss_cold.
     - high
     - Pair at gm/Id near 11 with a 1.5 mA tail.
     - ``headroom`` lists the pair and the tail at every corner (tail margin 67.8 mV at worst,
       ss_hot, behind its power-down switch).
   * - R4
     - The bias diode's noise, mirrored 16 times, and the vr filter's rhigh added up to 1.3 uA rms.
     - high
     - An rhigh and 3.75 pF cap_cmim low-pass near 0.8 MHz feeds both input sinks (in ``bias`` since
       the core was drawn), and the vr filter has 2.2 pF.
     - noise_h at every corner (0.95 uA rms worst, ss_hot). The datasheet plots the input-referred
       density of both ranges at every corner, from the model bench's .noise.
   * - R5
     - A plain OTA driving M_C could not hold 20 to 480 uA at both ss_cold and ff_cold, and left a
       systematic offset that moved with the corner.
     - high
     - The OTA drives M_P, matched to its mirror load and mirrored into the input. The replica's
       I_C0/4 sink comes from the same vbl reference.
     - prbs_h and prbs_l at 10 uA pp at every corner (no errors without mismatch), offset_h and
       offset_l (9.8 mV worst at mean and 3 sigma, ff_cold), and ``headroom`` lists every OTA device.
   * - R6
     - On an extracted core, device names change and the booster loops are internal, so headroom and
       loop benches would break after layout.
     - high
     - tia_core brings out ``ins``, ``inr`` and ``inrs``. ``headroom`` finds devices by their
       terminal nets and fails when one is missing.
     - ``headroom``, ``rgc`` and ``stab_rgc`` run on the extracted core at every corner. The unit
       tests of the device search cover swapped drain and source, units of one device and a missing
       device.
   * - R7
     - rhigh rises 39 % at ss_cold, which cut the offset loop's phase margin to about 53 degrees.
     - medium
     - Output low-pass and mirror poles kept about ten times above the crossing.
     - stab_loop at every corner (84.8 degrees worst, ss_cold; crossing at most 258 kHz).
   * - R8
     - prbs_h had no DC start, so the loop began 250 uA off and errors counted its settling.
     - medium
     - Every PRBS source starts at the pattern mean for a 2 ns lead-in, and eyes and errors are taken
       over the last of two whole patterns.
     - prbs_h, prbs_l and eye_l (no errors, eye at least 97.1 %).
   * - R9
     - Changing rng_h while running corrupts the output until the loop recovers, and no bench saw it.
     - low
     - Range changes are made out of traffic, and the README pin table says so.
     - Bench ``range_switch`` at tt and ss_cold, held by the stretch row range_settle (1 us). Since
       the filter bypass of P4 it settles within 15 mV in 14 to 29 ns.
   * - R10
     - The bench ``rgc`` was missing from the plan's bench table.
     - low
     - Added.
     - Bench ``rgc``.
   * - S1
     - At 10 uA pp in range H the signal is about +/-1.9 mV, while the allowed offset is 15 mV. A
       slicer at zero then reads most bits the same, yet prbs_h runs without mismatch and passes.
     - high
     - The case holds: 19 of 30 mismatch samples at tt give up to 64 errors. The pin table states
       that the next stage must remove up to 15 mV of offset before it slices. The model gives the
       10 uA sensitivity with and without the 3-sigma offset.
     - Stretch row function_10u_mismatch (bench prbs_h_10u, 30 samples at tt), listed as missed.
       The model bench at every corner: at tt, Q = 7 needs 20.3 uA pp in range H with no offset and
       67.2 uA pp with the 3-sigma offset of -8.6 mV.
   * - S2
     - The binding rows hold with the core extracted, but every bench loads the schematic with
       estimated wire loads, so layout capacitance could take range L below 3.5 GHz unseen.
     - high
     - Every block is drawn, and every bench runs at all its corners with the extracted blocks in
       place of the schematics and their internal wire estimates.
     - Every row of the whole run is met with all four blocks extracted. Range L at ss_hot falls
       from 4.67 GHz (schematics) to 3.94 GHz with the present sizes.
   * - B1
     - The design notes gave the noise at tt as 0.76 uA rms, while the tt run printed 0.850 uA (0.760
       was ss_cold).
     - low
     - Every figure of a document is taken from the table of a named run, and the run is named
       beside it.
     - noise_h: 0.91 uA rms at tt and 0.95 uA rms at ss_hot in the design notes.
   * - B2
     - Headroom was printed at zero photocurrent only. At 250 uA of mean photocurrent the loop sinks
       about 370 uA, and no run showed the margins there.
     - medium
     - ``headroom`` runs at 0 and 250 uA of DC photocurrent with the loop settled, in both ranges. It
       found the OTA's output side at 39.8 mV at ss_cold, and the OTA was resized (see the design
       notes).
     - headroom at every corner: 67.7 mV worst (the offset loop's OTA tail, ss_hot), 67.8 mV on the
       post-stage tail behind its power-down switch (ss_hot), and 80.2 mV on the OTA output side.
   * - B3
     - Range L was never run at 10 or 500 uA pp, so an overload or a lost bit at 5 Gb/s in range L
       would pass every row.
     - medium
     - Bench ``prbs_l`` (PRBS7, 5 Gb/s, range L, 10, 100 and 500 uA pp, sliced at zero) with the
       project row function_l.
     - function_l at every corner: no errors.
   * - B4
     - ``startup`` ramped the supply in range H only, with rng_h held at the final vdd.
     - low
     - Start-up in both ranges, with rng_h following the supply ramp.
     - startup at every corner: 4.8 us worst (ss_hot), judged against the operating point since
       P1's change (see the design notes, Start-up measured against an unsettled value).
   * - B5
     - The offset loop's low-frequency bump reached 1.01 dB in range H at ss_cold, while the stretch
       row judges peaking at tt across mismatch only.
     - low
     - Stretch row, printed.
     - Since J1 the project's stretch rows judge the bump at every corner: 0.58 dB at worst at 50
       uA across mismatch (ss_cold).
   * - B6
     - ``benches/fixture_open.inc`` repeated the joins and wire loads of tia_top, so the stability
       benches could go on testing an old copy.
     - medium
     - The joins exist once, in ``tia_chain``, whose ports include the loop inputs. ``tia_top`` ties
       them, and the open-loop fixture instantiates ``tia_chain`` with its break sources.
     - At tt on the schematic, stab_loop gave the same figures through ``tia_chain`` as through the
       old copy (82.0 degrees, 0.19 MHz). stab_rgc moved from 73.5 to 73.4 degrees, because the
       core's own wire estimates were removed in the same change.
   * - B7
     - ``make run`` failed on a fresh clone after printing every row, because signoff shortens the run
       folder's name and the Makefile read the table from the full name.
     - medium
     - The Makefile takes the folder from the last line that signoff prints.
     - ``make run`` and ``make test`` on a fresh clone with an empty HOME.
   * - L1
     - The model-moving fault could not be caught as planned. model_bw_l compares the model with the
       .ac it was fitted to, so both move together, and once the core is drawn a patch to its
       schematic changes only the LVS reference.
     - high
     - The model bench prints the model's own transimpedance and bandwidth per range, held by the
       project rows model_gain_h, model_band_h, model_gain_l and model_band_l at the
       specification's limits. The fault ``poststage_load_half`` writes both post-stage loads at
       half their length, in a block that the model simulates from its schematic.
     - The fault's entry in ``signoff/okarange_tia.toml``. It was first caught by model_gain_h at
       ff_cold alone (45.71 dBohm against 46); it now aims at zt_h_margin (H4), which it misses at
       every corner (45.71 to 48.11 dBohm against 49, clean 50.43 dBohm) in the whole run's faults
       check.
   * - L2
     - ``rgc`` and ``op_point`` read small-signal values by device name, which extraction renumbers
       and splits into units, and carried the wire estimates in their equations.
     - high
     - Both are command benches that find units by terminal nets, sum them, and take the capacitors
       on ``in`` and ``g5`` from the netlists.
     - rgc on the extracted blocks at every corner (rin_equation 1.7 %, input_pole_equation 2.4 %
       worst), and its unit tests.
   * - L3
     - A configuration of kind analog with no locked limits was expected to fail the lock check.
     - none
     - None needed. ``signoff/tia_core.toml`` includes no locked limits and passes the lock check
       with a note that its limits are its own.
     - ``signoff run signoff/tia_core.toml``: SIGNOFF PASS.
   * - L4
     - One nominal operating point gives only the systematic offset, about 0.3 mV, while the
       transistors reach 9.8 mV at mean and 3 sigma, so a 10 uA sensitivity built on it reports a
       working link that most mismatch samples miss.
     - medium
     - The model bench runs the closed-loop operating point over seeds 1 to 30 with the kit's
       mismatch sections for the corner, keeps the mean and sigma, and gives the sensitivity with no
       offset and with the 3-sigma offset.
     - The model bench at every corner. Its mean and sigma equal those of the offset rows' 30
       samples at every corner (datasheet, Output offset), because it draws the same mismatch. At
       tt the input for Q = 7 is 20.3 uA pp in range H with no offset and 67.2 uA pp with -8.6 mV.
   * - L5
     - A first-order loop cut cannot show the loop's low-frequency bump, and points far above the
       band edge bend a whole-sweep fit near it.
     - low
     - Z0 is the magnitude at 100 MHz. The loop's high-pass is fitted below 10 MHz as a second-order
       section, whose numerator has two real zeros because the loop's DC gain is finite. The poles
       and zero are fitted from 10 MHz to 1.5 times the -3 dB frequency.
     - model_bw_l at every corner (4.4 % worst, ff_cold). The high-pass fit leaves 0.02 dB rms below
       10 MHz at tt. pytest cases fit a high-pass with a 0.7 dB bump and a two-pole response with a
       zero, with known answers.
   * - P1
     - The supply reached the output: outp - outn moved +5.4 dB (range H) and +5.6 dB (range L)
       relative to a ripple on vdd from 100 kHz to 100 MHz, because ``vo`` follows vdd through R_L
       while the vr filter held ``vrf`` to vss, and C_I to vss turned the ripple into source-gate
       voltage of M_P.
     - high
     - The vr filter capacitor returns to a node that follows vdd through about 25 ohm and a
       switched capacitance, which copies the supply pole of ``vo``. 1.5 % of the filter returns to
       vss, and 3 % more in range H through a capacitor to the inverted range pin. C_I returns to
       vdd, with a start-up switch (design notes, Start-up with C_I returned to vdd).
     - Project rows supply_lf (-20 dB, bench ``supply``): -21.4 dB worst (ss_cold, range H), and
       supply_hf (-6 dB, stretch): -14.6 dB worst (tt). startup: 4.8 us worst. The fault
       ``vr_filter_to_vss`` reads +6.1 dB and is caught by supply_lf.
   * - P2
     - Range L had 2.7 % of bandwidth margin at ss_hot on the extracted core (3.60 GHz), with the
       post-stage still to be drawn on the node it loads.
     - high
     - M5 80 um, M1 72 um, R_B about 670 ohm (620 ohm with its power-down switch since) and M_S 100
       um, chosen from runs at ss_hot (design notes), and the core redrawn. Three attempts at the R_in stretch rows are recorded.
     - Project rows at every corner: bw_l_margin 3.94 GHz (>= 3.85), bw_h_margin 2.72 GHz (>= 2.2),
       zt_h_margin 50.4 dBohm (>= 49), zt_l_margin 44.8 dBohm (>= 43), noise_h_margin 0.95 uA
       (<= 1.2), power_l_margin 5.10 mW (<= 6, ff_cold). rin_edge_h and rin_edge_l stay missed at
       76.0 and 93.2 ohm (ss_hot) and are listed in ``signoff/pending``.
   * - P3
     - The model-moving fault ``poststage_load_half`` was caught by 0.1 dB at one corner, so any
       gain won elsewhere could let it escape.
     - medium
     - The fault is kept. ``poststage_pair_narrow`` writes the post-stage pair at 4.8 um for 48 um.
     - Faults check of the whole run: ``poststage_pair_narrow`` is caught by model_gain_h at every
       corner, 41.4 to 42.5 dBohm against 46. ``poststage_load_half`` is caught by zt_h_margin at
       every corner (H4).
   * - P4
     - A range change kicked the offset loop: the output needed 2.3 to 2.5 us at ss_cold to come
       within 15 mV again.
     - low
     - Three recorded attempts (design notes). The last bypasses the vr filter through two PMOS
       switches in series while a delayed copy of rng_h differs from rng_h, and keeps the filter in
       steady state.
     - range_settle (stretch, 1 us): 14 to 29 ns at tt and ss_cold. noise_h is the same with and
       without the bypass (0.818 uA rms at ss_cold and 0.908 uA at tt when it was added; 0.820 and
       0.911 uA rms in the whole run of this revision).
   * - P5
     - The datasheet gave only the drawn core's area, while the capacitors of the other blocks are
       about ten times larger.
     - medium
     - The post-stage, the offset loop and the bias are drawn, each with its own configuration, and
       the datasheet gives each block's area, the sum and the capacitors' share.
     - ``signoff run`` of signoff/poststage.toml, offset_loop.toml and bias.toml (DRC, LVS, one row
       each): 6660, 17813 and 3343 um^2. With the core's 2421 um^2 that is 30236 um^2, of which the
       cap_cmim plates take 41 %. Every row of ``signoff/okarange_tia.toml`` simulates the four
       blocks extracted.
   * - P6
     - signoff's table says "met on the schematic" for rows whose bench simulates the extracted
       core, which misleads a reader of the table alone.
     - low
     - The README and the datasheet say which blocks each figure simulates extracted, and that the
       table's status words do not.
     - README, Results, and the datasheet, Performance.
   * - P7
     - The model's fitting tests built their data with the classes under test, so a factor-2 slip
       in LowPass's response passed every case.
     - medium
     - The tests write the responses and the Butterworth -3 dB point in their own code, and check
       each class against the frequency response of its own zpk().
     - ``tests/test_model.py``. With the slip planted in a copy, five cases fail.
   * - D1
     - With pd high, M_S and M_C off and R_B open, light has no path to vss and charges ``in``
       past vdd.
     - high
     - M_S stays biased in power-down, g5 and g5r are held at vss by NMOS pull-downs, and R_B
       opens at its vdd end with a PMOS switch, main and replica matched in the drawn rows.
     - pd_input at every corner: ``in`` stays at 65 mV or below with DC light from 0 to
       500 uA, both ranges. The fault ``rb_switch_left_out`` (R_B joined straight to vdd in the
       layout script and the schematic, rebuilt with ``make layout``) is caught by pd_current with
       1.35 to 2.12 mA.
   * - D2
     - pd_current as first planned counted the photocurrent and the reference with the IP's own
       current.
     - high
     - The power-down benches measure the IP's own vdd pin through a zero-volt source and feed the
       light and the reference apart.
     - Benches ``pd`` and ``wake_up`` feed the light and the reference from a supply node of their
       own; pd_current reads 0.32 uA at most at the four corners with 250 uA of light, so the
       row judges the IP's own current.
   * - D3
     - The first supply trial missed -20 dB (-18 dB at ss_cold, range H), because the supply path
       of ``vo`` carries the ripple of R_B and the current that charges C_in, which the filtered
       reference lacks.
     - high
     - The reference's return copies the supply gain of ``vo`` below 10 MHz and its pole above 100
       MHz (P1). supply_lf gates, and its fault was added once the clean design met it.
     - supply_lf at every corner (-21.4 dB worst), ``vr_filter_to_vss`` caught with +6.1 dB.
   * - D4
     - No corner runs power-down leakage where it is worst: ff devices hot at 1.26 V.
     - medium
     - pd_current and pd_outputs also run at 85 C and 1.26 V at every corner, as rows of their own
       (pd_current_hot, pd_outputs_hot), because a row with ``at`` runs only at its conditions.
     - pd_current_hot: 1.75 uA at worst (ff process, range H, no light), against 2 uA. In an ``.op`` of the schematic
       with every device's current printed, M5 with its gate at vss leaked about 1.1 uA of it,
       which the plan had not counted (design notes, Power-down). pd_outputs_hot: 0.0001 mV at most.
   * - D5
     - Wake-up would restart the integrator from I_C = 0, where start-up was slow.
     - medium
     - Define the integrator's voltage at release. For start-up a switch joins the OTA output to
       its mirror node while M_P carries no current. In power-down the same switch is on, and a
       sink of about 0.25 uA from vbn keeps the mirror diodes biased, so C_I holds M_P's gate near
       its balance point; M_P is cut at its source, not at its gate.
     - wake_up at every corner, both ranges, 0 and 250 uA: 6.1 us at worst (ss_hot, range L, 250
       uA), and 0.84 us at ss_cold, range L, no light. startup at every corner: 4.8 us at worst
       (ss_hot).
   * - F1
     - Above 100 MHz the supply still reaches the output (-16.9 dB at worst from 1 to 2 GHz), and
       referred to the input, 10 mV of ripple there equals several microamperes of photocurrent in
       range L. The bench drives vdd from an ideal source, so no user could see what a package adds.
     - medium
     - The datasheet gives the input-referred current per 10 mV of ripple against frequency, both
       ranges, four corners, from the supply bench and the AC benches of the same run. A bench
       ``supply_bond`` feeds the ripple through 1 nH and 0.5 ohm and prints the same two bands; it
       is a figure, not a row. Decoupling inside the macro waits for the macro.
     - Datasheet, Supply rejection: up to 9.90 uA (range L, ff_cold) from 100 MHz to 2 GHz with the
       ideal source and 12.47 uA through the bond wire, with the macro's 7.7 pF of decoupling in
       series with 33 ohm (``supply_bond`` at the four corners, run by ``make datasheet``). Drawn
       without the resistor, the decoupling rang with the bond wire near 1.8 GHz and took the
       output's gain to +0.1 dB at ff_cold (design notes, The macro).
   * - F2
     - ``make run`` left the supply bench out of its list, so its table had no supply rejection.
     - low
     - ``make run`` lists ``supply`` (and ``supply_bond``). A test asks make for its bench list and
       compares it with the bench of every row of ``signoff/okarange_tia.toml`` at tt.
     - ``tests/test_makefile.py``, which failed on the old list (it named ``supply`` as left out),
       and ``make run`` on a fresh clone.
   * - F3
     - After a range change the output is within 15 mV in tens of nanoseconds but within 1 mV only
       after about a microsecond at ss_cold, and the pin table gave only the first figure.
     - low
     - ``range_switch`` prints the time to 1 mV (settle_1mv_ns) beside the time to 15 mV. The
       README's pin table and the datasheet give both.
     - range_switch in the whole run: 15 mV in 15 to 30 ns, 1 mV in 350 to 1245 ns (1245 ns at
       ss_cold).
   * - F4
     - The schematic capacitors add up to about 20,800 um^2 of cap_cmim, ten times the drawn core.
     - low
     - After the blocks are drawn, try MOS capacitance for the bias and mirror filters where the
       node keeps the device in inversion at every corner.
     - Not built yet. The undrawn blocks are listed in ``signoff/pending``.
   * - F5
     - ``prbs_h`` ran its three amplitudes in one ngspice process, about 4 minutes at tt against its
       own 5-minute limit, and timed out on a loaded machine.
     - medium
     - ``prbs_h`` and ``prbs_l`` are command benches that run the three amplitudes as three ngspice
       runs side by side, one thread each, and print each count and the worst as ``errors``. The
       largest time step is 1/40 of a bit (10 ps at 2.5 Gb/s, 5 ps at 5 Gb/s, from 5 ps and 4 ps),
       which halves each range H run and cuts each range L run by about a third.
     - In the clean-clone ``.ci/run`` of this revision, prbs_h and prbs_l took 83 s each at tt
       against 300 s, where a whole run of the revision before gave 211 s and 137 s. The eye
       openings at bit centre of a whole run equal those of the old step to 0.1 % at every corner
       and amplitude. ``tests/test_prbs_step.py`` runs both ranges at tt at the bench's step and at half
       of it and holds the opening within 1 %.
   * - E4
     - Listing tia_top in place of the four leaves would break the benches: the decks include
       spice/tia_top.spice, whose subcircuits would no longer be defined; the open-loop fixture
       needs tia_chain's break ports, which the drawn macro joins in metal; headroom, rgc, op_point
       and the model name the leaf cells.
     - high
     - ``signoff/okarange_tia.toml`` keeps the four drawn leaves with their layout keys, and the
       macro has a configuration of its own (``signoff/tia_top.toml``: DRC, LVS, extraction, the
       LEF abstract and its range L bandwidth at tt, ss_cold, ss_hot and ff_cold). tia_chain takes
       its wire loads from the macro's extraction through a generated include
       (spice/tia_wires.spice, from layout/wire_loads.py), so the break ports stay. The ``in``
       wire is 0.3 um wide.
     - ``signoff run signoff/tia_top.toml``: PASS, macro_bw_l 3.94 GHz at worst (ss_hot). The
       whole run with the macro's loads: PASS, bw_l 3.94 GHz at ss_hot against 3.85 GHz.
       ``tests/test_wire_loads.py`` holds the generator against a small extraction written in
       tests/cases/wire_loads, with known loads and failing inputs, and a [[rebuilt]] entry compares
       the committed include with a fresh build.
   * - E1
     - Three NMOS Cherry-Hooper stages cannot give 40 dB and 6 GHz at 1.14 V: headroom forces the
       pairs near gm/Id 11, each load can drop only about 0.2 V, and six interstage poles near
       4.5 GHz leave about 1.5 GHz.
     - high
     - The rows are set from trials of three-stage chains at the four corners: at least 17 dB and
       3.0 GHz in range H, 9 dB and 4.0 GHz in range L. Every amplifier device meant to be
       saturated is in the row la_headroom, found by its terminal nets in the lane.
     - la_ac_h and la_ac_l at tt: 18.2 dB at 3.02 GHz and 9.25 dB at 4.05 GHz. At ss_hot the gain
       falls to 15.9 and 7.8 dB, at ss_cold the bandwidths to 2.74 and 3.64 GHz, and la_headroom
       reads 92.8 mV at tt but -59.4 mV at ss_hot; these rows are listed in ``signoff/pending``.
   * - E2
     - The 0.1 mV rms noise budget needs 9 to 13 mS a side, 100 to 150 fF of gate against the 50 fF
       input budget; a pair that fits gives about 1.1 uA rms at the photodiode in range L.
     - medium
     - The first pair takes as much of its 50 fF as the gain allows (20 um at 1.2 mA, about 42 fF
       with its wire), and the lane's noise is held by the row lane_noise_h (1.2 uA rms, range H).
     - la_cin: 41.7 fF at tt, 43.0 fF at worst (ff_cold). lane_noise_h: 1.05 uA rms at tt and
       1.13 uA rms at worst (ss_hot). The range L noise for the datasheet waits for the lane's
       model.
   * - E3
     - Sharing ibias would split the front end's 50 uA reference and move the split when the
       amplifier's diode is cut in power-down.
     - high
     - The amplifier takes its own reference pin, ibias_la, fed by a bench source of its own; the
       front end's ibias stays its own.
     - Every lane bench feeds ibias and ibias_la from separate sources (benches/lane_fixture.inc);
       la_power and la_pd measure the amplifier's own vdd pin with both references fed apart.
   * - G1
     - The budget came from single stages loaded by copies of themselves at ss_cold only; into 50 fF
       at every corner it fails, and the R_F fault would be judged by a row that the clean design
       fails.
     - high
     - The rows come from the DC-coupled trial (17 dB at 3.0 GHz, 9 dB at 4.0 GHz, 8 mW at tt),
       measured over the amplifier's pins while it is driven through 300 ohm of rppd a side into
       50 fF a side. The fault ``rf_switch_inverted`` is written and armed only once la_gain_h
       passes on the clean design.
     - At tt every amplifier row is met (la_power 7.79 mW). la_gain_h misses at ss_hot (15.9 dB),
       so the fault is not armed; applied to a copy it took la_gain_h to 9.25 dB at tt (design
       notes, Limiting amplifier, first cut).
   * - G2
     - Five of six tails could not reach 50 mV of margin: they sat on the stages' 0.88 V less a VGS
       near 0.74 V at ss_cold.
     - high
     - The stages' output common modes sit near 1.01 V at tt, the pairs near gm/Id 9, and every
       amplifier device is in la_headroom, in the lane with the front end's real output common
       mode.
     - la_headroom: 92.8 mV at worst at tt and 55.6 mV at ss_cold; at ss_hot the six tails keep
       only 1.5 to 25.9 mV and the bias ratio device -59.4 mV (listed in ``signoff/pending``).
   * - G3
     - An 8 mV offset row would pass a sample that loses every bit of one polarity at 10 uA pp in
       range L; a sense pair like the front end's OTA gives 6.0 to 9.5 mV.
     - medium
     - la_offset holds lap - lan within 2.5 mV at mean and 3 sigma; the OTA's input devices are
       336 um^2 each, fourteen times the front end's, behind a low-pass that keeps their gates off
       lap and lan; lane_10u_mismatch is a row in both ranges.
     - la_offset: -1.59 to +1.79 mV at tt, -2.10 to +2.46 mV at ss_hot, the worst corner. lane_10u_mismatch_h and lane_10u_mismatch_l: no errors in any of 30 samples at tt.
   * - G4
     - An eye divided by the limited swing reads 13 to 26 % in range L even when perfect, because
       range L does not limit at 100 uA pp.
     - medium
     - lane_eye_l divides the opening by lap - lan's own mid-band swing at 100 uA pp, as the
       front end's eye row does.
     - lane_eye_l: 98.4 % at tt and 96.8 % at worst (ss_cold).
   * - H1
     - Ripple on the photodiode's cathode enters ``in`` through C_PD: 10 mV at 1 GHz is 15.7 uA,
       more than the smallest input, and every supply bench put C_PD to vss.
     - medium
     - The datasheet names the cathode's node as a quiet bias outside the IP and gives the filter
       (about 200 ohm and 20 pF). The supply bench also runs the cathode on vdd and through that
       filter, and prints the input-referred current of each beside the IP's own.
     - Datasheet, Photodiode bias: per 10 mV from 100 MHz to 2 GHz in range L, up to 9.90 uA with
       the cathode quiet, 40.49 uA on vdd and 10.22 uA through the filter (``supply`` in the whole
       run, four corners).
   * - H2
     - The README's supply figures were older than the drawn blocks.
     - low
     - The README takes its figures from the run that the datasheet names, and says which.
     - README, pins: 9.90 and 12.47 uA per 10 mV in range L, from the whole run and its
       ``supply_bond`` run, as in the datasheet.
   * - H3
     - A 350 fF photodiode gave 3.72 GHz in range L at ss_hot, and the datasheet gave no bandwidth
       against photodiode capacitance.
     - low
     - Bench ``pd_cap`` sweeps the photodiode from 150 to 400 fF in both ranges; ``make datasheet``
       runs it at ss_hot (bandwidth) and ff_cold (peaking) and plots it. No row judges it.
     - Datasheet, Photodiode capacitance: range L at ss_hot 3.73 GHz at 350 fF and 3.64 GHz at
       400 fF; range L peaking at ff_cold 0.86 dB at 400 fF.
   * - H4
     - poststage_load_half was caught by 0.29 dB at one corner.
     - low
     - The fault aims at zt_h_margin; poststage_pair_narrow stays on model_gain_h.
     - Faults check of the whole run: poststage_load_half reads 45.71 to 48.11 dBohm against 49 at
       the four corners.
   * - H5
     - The offset loop is two thirds of the IP, and its mirror filter XCF alone is 16.5 pF of
       cap_cmim on 11,025 um^2; an NMOS capacitor is about seven times denser.
     - low
     - XCF as an NMOS capacitor, with the limits of H7 to H10, and the offset loop redrawn.
     - Not built yet: XCF is cap_cmim, now 4.1 pF on 2,756 um^2 (see J1), and the offset loop
       keeps 17,813 um^2. The capacitor part stays open in ``signoff/pending`` (smaller_loop).
   * - H6
     - okarange/datasheet.py had grown to 715 lines before the lane's section.
     - low
     - The writer is a package with a module a section, each under 170 lines.
     - The datasheet generated from the same run before and after the split was identical byte for
       byte (``python3 -m okarange.datasheet`` on one run folder, compared with ``cmp``); the
       sections for the photodiode were added after that.
   * - H7
     - An NMOS capacitor on vbs puts its channel noise into ``in`` through M_S, which only the
       kit's rf variant shows.
     - high
     - vbs stays cap_cmim. Every MOS capacitor on a node that the signal path sees is checked once
       with rfmode=1.
     - vbs is cap_cmim in the drawn bias. No MOS capacitor is built yet, so no rfmode=1 check has
       run.
   * - H8
     - A smaller C_I barely moves the loop's corner but costs supply_lf at ss_cold in range H.
     - medium
     - C_I is chosen from supply_lf at ss_cold, range H, and kept at 2.6 pF or more.
     - C_I stays 5.2 pF of cap_cmim. supply_lf reads -22.3 dB at ss_cold in range H, so C_I
       keeps its value.
   * - H9
     - A photodiode filter inside the macro, fed from the IP's vdd, would carry the light through
       the vdd pin that pd_current measures.
     - medium
     - The filter stays outside the IP.
     - Datasheet, Photodiode bias, which says to keep the filter outside the IP; the macro has no
       such pin.
   * - H10
     - The mirror gate sits at 0.25 to 0.40 V, where an NMOS capacitor is about 19 % less dense
       than at 0.5 V.
     - low
     - Size XCF from the C-V curve at 0.25 V.
     - Not built yet (see H5).
   * - J1
     - Peaking from the offset loop exceeded 1 dB at ss_cold and at 250 uA of light (1.75 dB,
       range H), where no row looked.
     - low
     - Stretch rows at every corner and light; loop filter poles raised.
     - Peaking rows: 0.80 dB at worst.
   * - J2
     - stab_rgc's voltage ratio alone read the booster margin 11.7 degrees high (ff_cold, range L).
     - low
     - Loop gain by double injection.
     - rgc_pm: 61.6 degrees at worst, against 45.
   * - J3
     - In the offset loop, and so in the macro, the island on the top plate of XCF (the mirror
       filter capacitor) lay 0.22 um from XCF's bottom-plate metal5 along 1.64 um, where rule M5.e
       asks for 0.24 um beside lines wider than 0.39 um. The KLayout deck that signoff runs reports
       no M1.e or Mn.e space.
     - medium
     - Island moved down to 0.28 um from the plates.
     - No project run checks these rules (see Spacing beside wide metal in the design notes).
       ``signoff run`` of offset_loop and tia_top passes; a script run by hand on the five GDS files
       of this revision found no M1.e or Mn.e space.
