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
4.28 GHz at ss_cold, and the drop across R_B at ss_cold grew from 0.13 V to 0.14 V. The schematic
sign-off run of that revision, with the offset loop in place, gave 4.03 GHz at ss_hot, after the range
switch was widened (see below). The drawn core gives 3.60 GHz (see Bandwidth lost to the drawn core).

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

- The OTA input pair has a narrow common-mode window at 1.14 V. The post-stage output sits near
  0.93 V at the slow corners, and the OTA's output side keeps 89.0 mV of margin at ss_cold with 250 uA
  of photocurrent (whole run of this revision). A post-stage change that raises its output common
  mode must be checked against it.
- In the block's own harness, with the first sizing of the OTA, the offset loop's DC gain in range H
  fell to 24 at ss_cold and 17 at ss_hot with 250 uA of photocurrent, under the 30 that the offset
  budget asks for, because the OTA output moves toward its tail node. The offset rows are met, and
  the residual was about 3 mV of outp - outn at 250 uA. The harness was not run again after the OTA
  was resized.
- I_C settles at 103 uA at tt (``op_point``, extracted core) while the loop's balance point is about
  120 uA. The replica's I_C0/4 sink and the main-to-replica ratio do not track exactly, which costs a
  small systematic offset.

OTA output side out of saturation under light
----------------------------------------------

Once ``headroom`` also ran at 250 uA of DC photocurrent, the output-side transistor of the offset
loop's OTA pair had 39.8 mV of margin at ss_cold in range H (47.6 mV in range L), under the 50 mV
limit. At that photocurrent the loop sinks about 370 uA, three to four times its balance current, so
M_P needs about 60 mV more VSG and pulls the OTA output down by as much. The pair was then 1 um by
20 um in strong inversion, with 0.22 V of VDS,sat, and the mirror load and the units of M_P were
single 10 um fingers.

Runs of ``headroom`` (nominal devices) and ``offset_h`` (30 samples, tt unless named) compared
these pairs and mirror units, with the offset loop on the schematic. The core was the schematic in
the first six rows and the extracted layout in the last four. The mirror unit is also the unit of
M_P, which has 40 of them.

==================================  ===========  ========  ========  ===================
OTA pair, mirror unit               ss_cold      ss_bcs    ss_hot    offset_h, 3 sigma
==================================  ===========  ========  ========  ===================
1/20 um, 10 um (first)              39.8 mV      not run   not run   12.8 mV
1/40 um, 10 um                      47.3 mV      not run   not run   not run
0.5/20 um, 10 um                    63.6 mV      not run   not run   19.3 mV
2/10 um, 10 um                      11.8 mV      not run   not run   8.0 mV
1/20 um, 20 um in 1 finger          51.2 mV      not run   not run   10.9 mV
1/20 um, 40 um in 1 finger          -52.6 mV     not run   not run   9.2 mV
0.8/20 um, 20 um in 1 finger        57.9 mV      44.7 mV   65.5 mV   13.0 mV (ff_cold)
0.8/20 um, 20 um in 2 fingers       77.4 mV      65.0 mV   65.9 mV   13.9 mV (ff_cold)
0.8/20 um, 40 um in 4 fingers       103.0 mV     95.5 mV   66.4 mV   11.6 mV (ff_cold)
1.2/20 um, 40 um in 4 fingers       89.0 mV      81.2 mV   109.8 mV  9.1 mV (ff_cold)
==================================  ===========  ========  ========  ===================

A narrower pair raises its VGS and lowers the tail node, which gives the drains room, but the output
offset follows the mirror's mismatch times the ratio of the mirror's g_m to the pair's, so a pair in
deeper strong inversion costs offset. A wider mirror sits lower in VSG and has more area, which buys
both back, but only in fingers of 10 um. In this kit a single PMOS finger of 20 um or 40 um needed
more VSG at the same current density, and a 40 um finger took the OTA output side out of saturation.
The ss_bcs column is the crossing of slow transistors at 1.14 V and 85 C with low-resistance
passives, which first showed the 0.8/20 um pair with a single-finger mirror at 44.7 mV. The pair
is now 1.2 um by 20 um, and the mirror and M_P units are 40 um by 1 um in four fingers of 10 um.

False operating point on the extracted core
-------------------------------------------

The first whole run with the extracted core printed a margin of -509.6 mV and an R_B drop of 0 mV at
tt, range L, 250 uA. ngspice had converged to a point with the offset loop's diode node 6.4 V below
vss, which no supply can give. The run had four ``.op`` in one deck, each after ``reset``. The
bench now fails when any device's VDS exceeds the supply, so such a point stops the run instead of
printing a figure. The same case converges to the right point with the present offset loop, at every
corner.

Benches that probed devices by name
-----------------------------------

Once ``tia_chain`` was added between ``tia_top`` and the blocks, ``rgc`` and ``op_point`` failed
with "no such device", and on the extracted core each main device is several units with new names.
Both became command benches like ``headroom``. They find the units by their terminal nets, sum
their currents, conductances and charges, and take the capacitors on ``in`` and ``g5`` from the
netlists that the deck includes.

Two traps were met on the way. The PSP model reports current, conductances and intrinsic and overlap
charges against the terminal that conducts as the drain, but its junction capacitances against the
terminals as wired, so a unit drawn with drain and source swapped needs its junction picked by net.
A node held only by capacitors made ``.op`` singular, and ngspice fell back to a transient operating
point without failing, so the benches now fail on that message too.

Layout
------

The first draw of the core failed DRC rule M1.b where a metal1 bridge came 0.03 um from a via pad
beside the ring of M_C0R. The bridge was removed, because the rings are joined through the M_S row.

LVS then reported that port vss had no label on a drawn shape. The label sat on a guard ring, which
belongs to the generator's subcell. It now sits on a metal1 bridge drawn in the top cell.

With the generator's own order of strips, ``vo`` took the outer strips of every M5 unit, next to the
guard ring and with the larger junctions, and carried 29.2 fF of wiring. ``vo`` now takes the shared
middle strip of each unit and ``in`` the outer ones. ``vo`` fell to 16.9 fF, while ``in`` rose from
29.9 to 36.9 fF, which matters less beside the 250 fF photodiode.

Magic stops ``writeall`` on its empty start cell ("Can't write file named (UNNAMED)"), so the script
deletes that cell after it loads ``tia_core``.

Bandwidth lost to the drawn core
--------------------------------

With the extracted core, range L at ss_hot fell from 4.13 GHz on the schematic to 3.60 GHz, and range
H from 3.11 to 2.62 GHz. Runs on the schematic at ss_hot with one capacitor added at a time showed
where it goes: 20 fF on ``g5`` costs 4.7 % of range L, 20 fF on ``in`` 1.5 %, 10 fF from ``in`` to
``vo`` 1.1 % and 20 fF on ``vo`` 1.4 %. The drawn core adds about 21 fF on ``g5`` and 27 fF on
``in`` over the old estimates, with 11.2 fF from ``in`` to ``vo`` between the strips of M5.

A trial layout drew each booster unit as two fingers of 6 um with ``g5`` on the shared middle strip,
and moved the ``g5`` track under the M5 row. ``g5`` fell from 26.4 to 20.3 fF, but range L at ss_hot
rose only from 3.596 to 3.621 GHz, because the narrower fingers cost about 1.7 % in the transistor
model, and the drop across R_B at ss_cold fell from 152 to 139 mV. The trial was not taken. Range L
keeps 2.7 % of margin at ss_hot. Most of what is left on ``g5`` is inside the generated cells.

Behavioural model
-----------------

The first fit of the offset loop's high-pass used s (s + w_a) / (s^2 + s w_0/Q + w_0^2), which has a
zero at DC. The model bench at tt returned a corner of 0 Hz with Q of 0, because the response does
not fall to zero: the loop's DC gain is finite, and range H sits at -34 dB at 1 kHz with its phase
already turning back. The numerator now has a second real zero, (s + w_a)(s + w_b), and the fit lands
near w_b = 2 pi x 1.9 kHz with 0.02 dB rms of error below 10 MHz in both ranges.

Q was first taken from the mean and sigma of the sampled levels. At 5 Gb/s the peaking of range L
spreads the ones upward by about 12 % of their level, which that Q counts as noise, so it stopped
near 8 however large the input, and with the 3-sigma offset Q = 7 was not reached at 500 uA pp. Q is
now the value whose Gaussian tail gives the record's bit error rate, summed bit by bit from each
noiseless level at bit centre and the noise sigma from .noise. A level further from the slicer now
helps, as it does in the circuit.

The slicer took about 25 s for one eye of 100000 bits, because every sample time was looked up by
search. The records are sampled evenly, so the slicer now interpolates by index on an even time step
and takes about 5 s.

The planted fault ``poststage_load_half`` writes both post-stage loads at 1.4 um instead of 2.8 um.
Their end resistance stays, so the gain falls by about 4.8 dB rather than 6 dB, and the model's range
H transimpedance falls below 46 dBohm only at ff_cold, the corner with the least gain.

The model's range L bandwidth at ss_hot is 3.53 GHz, 2.0 % below the 3.60 GHz of the .ac it was
fitted to, so its own row keeps only 0.7 % of margin. Two poles and a zero cannot follow the extra
poles of the circuit beyond the band edge, and the fit from 10 MHz to 1.5 times the -3 dB frequency
settles a little low there at every corner (1.6 to 3.4 %).
