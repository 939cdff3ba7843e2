Design notes
============

Each failure met while the design was built is kept here with its cause and its fix.

Range L bandwidth at the slow corners
-------------------------------------

The first cut used L = 0.13 um for M5 (200 um) and M1 (100 um) with R_B near 1.1 kohm. A simulation of
the chain with the offset loop replaced by a fixed 120 uA sink gave range L 3.46 GHz at ss_hot and
3.22 GHz at ss_cold, below the 3.5 GHz limit. R_in rose from 16 ohm at low frequency to 105 ohm at
3 GHz, because the booster's pole at ``g5`` was low.

The short gate has a higher threshold in this kit, so at the low VGS that the supply allows it needed
a very wide device, with the junction and overlap capacitance that comes with it. M5 and M1 moved to
L = 0.2 um (100 um and 48 um) and R_B to 790 ohm. The same runs then gave 4.16 GHz at ss_hot and
4.28 GHz at ss_cold, and the drop across R_B at ss_cold grew from 0.13 V to 0.14 V. The sign-off run
with the offset loop in place gives 4.03 GHz at ss_hot, after the range switch was widened (see
below).

Range L leg not matched
-----------------------

The first cut made R_LL shorter than R_LH (2.6 um against 2.8 um) to absorb the on-resistance of a
40 um switch, so the range L leg was not a copy of R_LH, and range L had 0.55 of the gain of range H.
R_LL is now the same resistor as R_LH, and the switch is 120 um (about 22 ohm), which gives 0.53.
Range L at ss_hot went from 3.97 to 4.03 GHz. Range H went from 3.23 to 3.02 GHz at ss_hot, because
the wider switch's drain capacitance hangs on vo through R_LL while the switch is off.

Input pole equation 30 % high
-----------------------------

The first two-node model of ``in`` and ``g5`` predicted the input pole at 32.6 GHz against 25.1 GHz
from ``.ac``, and the booster gain at 1 GHz was 3.5 in the model against 2.3 in ``.ac``. The PSP model
reports the gate overlap capacitances (``cgsol``, ``cgdol``) apart from its intrinsic charges, and the
model had left them out. For M5 they add about 90 fF to ``g5``. With them the two agree within 2 % at
every corner.

The first R_in formula also multiplied g_mb5 by the booster gain and came out 9 % low. The booster
moves only the gate of M5, so only g_m5 is multiplied.

Peaking near the low corner
---------------------------

The AC benches first looked for peaking only above 100 MHz. The plot of range H showed a rise of
about 0.8 dB near 700 kHz, where the offset loop's output low-pass and mirror pole add phase to a
loop gain that is already small. The benches now search the whole sweep, and the stretch row for
range H reads 0.87 dB across mismatch at tt instead of 0.02 dB.

Comparison taken as redirection
-------------------------------

The start-up bench first failed with "no such vector". In an ngspice control block, ``<`` and ``>``
inside ``let`` and ``if`` are read as redirection of output. The benches use ``lt`` and ``gt``.

Range change settle measured against an unsettled value
-------------------------------------------------------

``range_switch`` first switched the range every 2.5 us and took the value just before the next change
as the final one. The offset loop's time constant in range L is about 3 us, so that value was still
moving, and the bench printed 0.5 us for a settle that takes longer. Each range now lasts 15 us, and
the settle times are 0.47 to 1.4 us at tt and 2.3 to 2.5 us at ss_cold.

A positive loop voided the stability run
----------------------------------------

With the OTA inputs swapped, the offset loop latches, the low corner has no crossing and the
``meas`` failed, which voids the whole run rather than failing the row. ``stab_loop`` and
``stab_rgc`` now report a margin of -180 degrees when the loop gain never reaches 1, subtract 360
degrees when the gain is negative at low frequency, and report the low corner as 100 Hz when the
transimpedance has no rising edge in the sweep. The planted fault ``ota_inputs_swapped`` then fails
loop_pm as it should.

Integrator capacitor of the offset loop
---------------------------------------

The offset loop was first simulated in a harness of its own, with a behavioural stand-in for the rest
of the chain. With C_I tied to vdd, range L took 21 to 32 us to settle there after the supply ramp,
over the 20 us limit. C_I now goes to vss. The node then starts low, so M_P sinks a surge of about
1.9 mA from ``in`` for about 2 us in that harness while the OTA slews back. In the whole chain the
bench ``startup`` gives 6.8 us at worst (ss_hot).

Hazards noted
-------------

- The OTA input pair has a narrow common-mode window at 1.14 V. It is saturated up to about 1.0 V at
  the slow corners, and the post-stage output sits near 0.93 V there, which leaves 99.6 mV of margin
  at ss_cold. A post-stage change that raises its output common mode must be checked against it.
- In the block's own harness the offset loop's DC gain in range H fell to 24 at ss_cold and 17 at
  ss_hot with 250 uA of photocurrent, under the 30 that the offset budget asks for, because the OTA
  output moves toward its tail node. The offset rows are met, and the residual is about 3 mV of
  outp - outn at 250 uA.
- I_C settles at 97 uA while the loop's balance point is about 120 uA. The replica's I_C0/4 sink and
  the main-to-replica ratio do not track exactly, which costs about 0.3 mV of systematic offset.
