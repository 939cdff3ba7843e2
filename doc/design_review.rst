Design review
=============

The plan was reviewed before any circuit was designed, by readers who had only the requirements and
the plan. Each finding below has the case that failed, its severity, the fix taken into the design and
the run or test that covers it now. Cases S1 and S2 came from a second reading of the plan and were
checked against this revision by simulation. Figures are from the schematic.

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
     - Bench ``rgc`` (rows rin_equation and input_pole_equation, within 1.8 % at every corner), and
       ac_l at every corner (4.03 GHz worst, ss_hot).
   * - R2
     - At ss_cold and 1.14 V the drop across R_B collapses and the booster gain with it.
     - high
     - Budget 1.14 V - VGS1 - VGS5 >= 0.10 V at ss_cold with VGS from ``.op``. R_B was lowered to
       790 ohm and M5 moved to L = 0.2 um, which lowers VGS5.
     - ``headroom`` prints the drop, held by row rb_drop (152 mV at ss_cold). ac_l at ss_cold meets
       its row. The crossing runs (``make crossings``, see Crossing corners) meet every row, with a
       drop of at least 236 mV.
   * - R3
     - A post-stage pair at gm/Id 6.7 left the tail below VDS,sat + 50 mV at ss_cold.
     - high
     - Pair at gm/Id near 11 with a 1.5 mA tail.
     - ``headroom`` lists the pair and the tail at every corner (tail margin 152 mV at ss_cold).
   * - R4
     - The bias diode's noise, mirrored 16 times, and the vr filter's rhigh added up to 1.3 uA rms.
     - high
     - An rhigh and 3.75 pF cap_cmim low-pass near 0.8 MHz feeds both input sinks, and the vr filter
       has 2.2 pF.
     - noise_h at every corner (0.88 uA rms worst). The list of main contributors belongs to the
       datasheet, which is not written yet.
   * - R5
     - A plain OTA driving M_C could not hold 20 to 480 uA at both ss_cold and ff_cold, and left a
       systematic offset that moved with the corner.
     - high
     - The OTA drives M_P, matched to its mirror load and mirrored into the input. The replica's
       I_C0/4 sink comes from the same vbl reference.
     - prbs_h at 10 uA pp at every corner (no errors without mismatch), offset_h and offset_l
       (-9.8 mV worst), and ``headroom`` lists every OTA device.
   * - R6
     - On an extracted core, device names change and the booster loops are internal, so headroom and
       loop benches would break after layout.
     - high
     - tia_core brings out ``ins``, ``inr`` and ``inrs``. ``headroom`` finds devices by their
       terminal nets and fails when one is missing.
     - ``headroom`` and ``stab_rgc`` on the schematic now. The unit tests of the device search cover
       swapped drain and source and a missing device. The extracted core is not built yet.
   * - R7
     - rhigh rises 39 % at ss_cold, which cut the offset loop's phase margin to about 53 degrees.
     - medium
     - Output low-pass and mirror poles kept about ten times above the crossing.
     - stab_loop at every corner (76.9 degrees worst, ss_cold; crossing at most 323 kHz).
   * - R8
     - prbs_h had no DC start, so the loop began 250 uA off and errors counted its settling.
     - medium
     - Every PRBS source starts at the pattern mean for a 2 ns lead-in, and eyes and errors are taken
       over the last of two whole patterns.
     - prbs_h and eye_l (no errors, eye at least 96 %).
   * - R9
     - Changing rng_h while running corrupts the output until the loop recovers, and no bench saw it.
     - low
     - Range changes are made out of traffic, and the README pin table says so.
     - Bench ``range_switch`` at tt and ss_cold. It settles within 15 mV in 0.47 to 1.4 us at tt and
       2.3 to 2.5 us at ss_cold. It is held by the stretch row range_settle (1 us), which is missed
       and listed.
   * - R10
     - The bench ``rgc`` was missing from the plan's bench table.
     - low
     - Added.
     - Bench ``rgc``.
   * - S1
     - At 10 uA pp in range H the signal is about +/-1.9 mV, while the allowed offset is 15 mV. A
       slicer at zero then reads most bits the same, yet prbs_h runs without mismatch and passes.
     - high
     - The case holds: 20 of 30 mismatch samples at tt give 63 or 64 errors, with an eye of 3.7 to
       3.9 mV. The pin table states that the next stage must remove up to 15 mV of offset before it
       slices. The model's 10 uA sensitivity, with and without the 3-sigma offset, is not built yet.
     - Stretch row function_10u_mismatch (bench prbs_h_10u, 30 samples at tt), listed as missed.
       The model part stands in the open items.
   * - S2
     - The binding rows hold with the core extracted, but every bench loads the schematic with
       estimated wire loads, so layout capacitance could take range L below 3.5 GHz unseen.
     - high
     - The case holds for this revision, where nothing is drawn. Once tia_core is drawn, every
       binding bench runs at all its corners with the extracted core in place of the schematic and
       its internal wire estimates.
     - Open item extracted_rows, with the drawn core.
