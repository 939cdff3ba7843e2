Design of okarange-tia
======================

The front end is four blocks, each one hand-written subcircuit in ``spice/``. ``tia_top`` joins them,
ties ``in`` to the booster input ``ins`` and ``inr`` to ``inrs``, and carries the wire loads between
blocks. Every figure in this note comes from a bench of this revision, run on the schematic with
estimated wire loads, and the bench is named beside it.

Blocks
------

=============  ==========================================  ==============================================
block          ports                                       contents
=============  ==========================================  ==============================================
tia_core       vdd vss in ins inr inrs rng_h vbn vbl vo vr  regulated cascode (M5, M1, R_B), input sink
                                                           M_S with its gate filter, loads R_LH and the
                                                           switched leg R_LL, and the quarter-scale
                                                           replica with its I_C0/4 sink
poststage      vdd vss vo vr vbn outp outn                 filter on vr, NMOS pair with rppd loads,
                                                           tail mirrored from vbn
offset_loop    vdd vss outp outn vbl in                    output low-pass, 5T OTA, integrator C_I, M_P,
                                                           filtered NMOS mirror, correction sink M_C
bias           vdd vss ibias vbn vbl                       50 uA reference diode, 10 uA vbl branch
=============  ==========================================  ==============================================

Input stage
-----------

M_S sinks a fixed current from ``in``. M5 carries I5 = I_S + I_C - I_pd, so ``vo`` depends only on the
sink, the correction current and the load. M1 senses ``in`` and drives the gate of M5 through R_B,
which holds ``in`` still while M5 passes the photocurrent to the load.

M5 and M1 use L = 0.2 um. In this kit the threshold is higher at L = 0.13 um than at 0.2 um, so at
the low VGS that the 1.14 V supply allows, a 0.13 um device needs two and a half times the width for
the same current. That width brought more junction and overlap capacitance to ``in`` and ``g5`` than
the longer gate, and range L missed 3.5 GHz at the slow corners (see the design notes).

Input resistance
~~~~~~~~~~~~~~~~

At low frequency, with g_m5, g_mb5 and g_ds5 for M5, g_m1 for M1, R_B' = R_B || r_o1 and the load
R_L at the drain of M5, the sum of currents at ``in`` and at ``g5`` gives

.. math::

   R_{in} = \frac{1 + g_{ds5} R_L}{g_{m5}\,(1 + g_{m1} R_B') + g_{mb5} + g_{ds5}}

Only g_m5 is multiplied by the booster gain, because the body of M5 sits at vss and the booster
moves only its gate.

Input pole
~~~~~~~~~~

With capacitance, the two nodes ``in`` (voltage v_i) and ``g5`` (v_g) obey

.. math::

   \begin{bmatrix} sC_{in} + g_s & -(sC_r + g_f) \\ g_{m1} - sC_f & sC_{g5} + G_B \end{bmatrix}
   \begin{bmatrix} v_i \\ v_g \end{bmatrix} = \begin{bmatrix} I_{pd} \\ 0 \end{bmatrix}

with g_s = (g_m5 + g_mb5 + g_ds5)/(1 + g_ds5 R_L), g_f = g_m5/(1 + g_ds5 R_L) and G_B = 1/R_B'. The
input transimpedance is Z(s) = a22/(a11 a22 - a12 a21), and the input pole is where its magnitude
falls by 3 dB. The capacitances are the charge derivatives that the transistor model reports at the
operating point.

- C_in holds the photodiode (250 fF), the wire loads, the junction and source charge of M5, the
  whole gate of M1 with its overlaps, and the drains of M_S and M_C.
- C_g5 holds the whole gate of M5 with both overlaps, and the junction, drain charge and gate overlap
  of M1.
- C_f and C_r are the bridges between the two nodes: Cgs5 and the overlap of M5 (which carries the
  booster's swing back to ``in``), and the drain-to-gate charge of M1 with its overlap. They are not
  equal, because the intrinsic model is not reciprocal.

Note that the PSP model reports the gate overlap capacitances (``cgsol``, ``cgdol``) apart from the
intrinsic ones. M5's overlaps alone add about 90 fF, half of C_g5. Leaving them out put the
predicted pole 30 % too high.

The bench ``rgc`` evaluates both equations from ``.op`` and compares them with ``.ac`` of the whole
circuit in range H at 50 uA. The rows ``rin_equation`` and ``input_pole_equation`` hold the
difference to 5 %. At tt:

====================  =============  ===========
quantity              equation       .ac
====================  =============  ===========
R_in at 10 MHz        20.25 ohm      20.03 ohm
input pole            24.7 GHz       25.1 GHz
====================  =============  ===========

The operating point behind them is g_m5 = 11.5 mS, g_mb5 = 1.09 mS, g_ds5 = 0.63 mS, g_m1 = 5.46 mS,
R_B = 789 ohm and R_L = 199 ohm, a booster gain of 3.7, C_in = 534 fF and C_g5 = 191 fF. Over the four
corners R_in and the pole agree within 1.3 % and 1.8 %.

The booster's own pole, G_B/(2 pi C_g5), sits near 1 GHz, so R_in rises above it. The stretch row
for R_in at the band edge (60 ohm) is missed for this reason, at 64 to 114 ohm.

Operating point
---------------

Bench ``op_point``, tt, 1.2 V, 27 C, no photocurrent:

======================  =========  =========
quantity                range H    range L
======================  =========  =========
in                      0.411 V    0.412 V
g5                      0.879 V    0.875 V
vo                      1.024 V    1.108 V
vr                      1.024 V    1.108 V
output common mode      1.001 V    0.995 V
post-stage tail node    0.438 V    0.508 V
I5 (M5)                 0.885 mA   0.886 mA
I1 (M1)                 0.408 mA   0.412 mA
I_S (M_S)               0.789 mA   0.790 mA
I_C (M_C)               96 uA      97 uA
post-stage tail         1.50 mA    1.54 mA
supply current          3.22 mA    3.27 mA
======================  =========  =========

I_C settles at 97 uA, while the offset loop's balance point (OTA output equal to its mirror voltage)
gives about 120 uA. The difference moves the OTA output by about 9 mV, which is about 0.3 mV at its
input, the systematic part of the output offset.

The bench ``headroom`` finds every device meant to be saturated by its terminal nets and prints
VDS - VDS,sat for each in both ranges. The smallest margin is 99.6 mV, on the OTA input pair at
ss_cold. The drop across R_B is 152 mV at ss_cold and 321 mV at tt.

Post-stage
----------

The pair runs at 0.75 mA a side with gm/Id near 11 and rppd loads of about 270 ohm, a differential
gain near 2. Its vr input comes through 50 kohm of rhigh and 2.2 pF, a pole near 1.5 MHz, so the
replica's noise and the filter resistor's own noise stay out of the band. The tail is 30 units of the
bias diode (1.5 mA) and keeps 150 mV of margin at ss_cold.

DC-offset loop
--------------

The OTA's output drives M_P, a PMOS of the same length as the OTA's mirror load and 40 times its
width. At balance the OTA output equals its mirror voltage, so the correction current is a fixed
multiple of the OTA tail current. M_P feeds an NMOS diode whose voltage reaches M_C through an rhigh
and a 16.5 pF cap_cmim. That filter keeps the mirror's noise, multiplied by the 3:1 ratio, out of
the band.

Bench ``stab_loop`` opens the loop differentially at the OTA's filter inputs. The crossing lies
between 33 kHz (range L, no photocurrent, ss_hot) and 323 kHz (range H, 250 uA, ff_cold), with at
least 76.9 degrees of phase margin. The closed-loop low corner is at most 0.27 MHz.

Booster loops
-------------

Bench ``stab_rgc`` opens the main loop at ``ins`` and the replica loop at ``inrs`` with a series
voltage source. The gate of M1 loads the break point with about 75 fF against an ``in`` node of
under 100 ohm, so the error of voltage injection is small at the crossing. The main loop crosses
at 2.5 to 4.4 GHz with at least 69.4 degrees (ff_cold, range L), and the replica with at least 100
degrees.

Noise
-----

Bench ``noise_h`` integrates the input-referred noise of ``.noise`` from 10 MHz to 2 GHz in range H
at 50 uA: 0.76 uA rms at tt and 0.88 uA rms at ss_hot. Both rppd and rhigh show their thermal noise
in ``.noise``, so the resistors are counted. The test ``tests/test_kit_noise.py`` holds a lone rppd
and a lone rhigh to 4kTR within 1 %.
