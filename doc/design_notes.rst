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
over the 20 us limit. C_I then went to vss. The node started low, so M_P sank a surge of about
1.9 mA from ``in`` for about 2 us in that harness while the OTA slewed back, and the whole chain gave
6.8 us at worst (ss_hot). C_I later returned to vdd for supply rejection, with a start-up switch (see
Start-up with C_I returned to vdd).

Hazards noted
-------------

- The OTA input pair has a narrow common-mode window at 1.14 V. The post-stage output sits near
  0.93 V at the slow corners, and the OTA's output side keeps 75.9 mV of margin at ss_cold with 250 uA
  of photocurrent (whole run of this revision; 84.3 mV before M_P had its power-down switch). A post-stage change that raises its output common
  mode must be checked against it.
- In the block's own harness, with the first sizing of the OTA, the offset loop's DC gain in range H
  fell to 24 at ss_cold and 17 at ss_hot with 250 uA of photocurrent, under the 30 that the offset
  budget asks for, because the OTA output moves toward its tail node. The offset rows are met, and
  the residual was about 3 mV of outp - outn at 250 uA. The harness was not run again after the OTA
  was resized.
- The input node sits at 0.38 V at tt since M1 was widened, so M_C, which sinks from it, keeps only
  54.0 mV of margin at the crossing ff_hot_low with 250 uA of photocurrent (``make crossings``).
- I_C settles at 102 uA at tt (``op_point``, extracted core) while the loop's balance point is about
  120 uA. Most of the difference is the vbl branch of the bias, which gives 85 % of its design
  current at tt (see Bias mirror ratio), so the replica's I_C0/4 sink is short by as much.
- With ``in`` held at 0.40 V, the start-up switch of the offset loop takes over below about 45 uA of
  correction current at tt (bench ``loop_offset`` of the offset loop's own configuration), so the
  bottom of the 20 to 480 uA correction range is not reached there. The offset rows over 30 seeds
  are met, so no sample needed it. The detector (XSU1 against XSU2) was not changed.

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
model, and the drop across R_B at ss_cold fell from 152 to 139 mV. The trial was not taken, and range
L kept 2.7 % of margin at ss_hot until the input stage was resized (see Range L bandwidth margin). Most of what is left on ``g5`` is inside the generated cells.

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

The model's range L bandwidth at ss_hot was 3.53 GHz, 2.0 % below the 3.60 GHz of the .ac it was
fitted to, so its own row kept only 0.7 % of margin before the input stage was resized. Two poles and
a zero cannot follow the extra poles of the circuit beyond the band edge, and the fit from 10 MHz to
1.5 times the -3 dB frequency settles a little low there at every corner (2.1 to 3.9 % in the whole
run of this revision, where the model gives 3.91 GHz at ss_hot against 4.01 GHz from .ac).

Supply reaching the output
--------------------------

With an AC source on vdd (bench ``supply``, extracted core, tt), outp - outn moved +5.4 dB in range H
and +5.6 dB in range L relative to the ripple from 100 kHz to 100 MHz. ``vo`` follows vdd through
R_L, while the vr filter capacitor held ``vrf`` to vss above its 1.5 MHz corner. C_I to vss turned
the ripple into source-gate voltage of M_P below 1 MHz. Each trial below was run with ``signoff sim
signoff/okarange_tia.toml supply`` at the corners named, with the core extracted.

=========================================================  ========================  =================
change                                                     100 kHz to 100 MHz        100 MHz to 2 GHz
=========================================================  ========================  =================
vr filter capacitor and C_I returned to vdd                -17.9 dB (ss_cold, H)     up to +0.5 dB
and 3 % of the filter capacitor to vss                     -22.3 dB (ss_cold, H)     up to +0.1 dB
and the filter returned through 100 ohm and 0.4 pF to vss  -22.2 dB (ss_cold, H)     -18.2 dB
=========================================================  ========================  =================

The first change left ``vrf`` at 0.99 of the ripple above its corner while ``vo`` follows with 0.93
to 0.96 in range H, because ``in`` carries a quarter of the ripple and moves I5. The 3 % return to
vss matched the two below 100 MHz. Above it, ``vo`` follows vdd through its own pole, so the
reference's return was given the same pole with a resistor and a capacitor that switches with
rng_h. With 100 ohm in that return, range L lost 2.5 % of bandwidth at ss_hot on the schematic
(4.13 to 4.03 GHz), because the return node is also the signal ground of the vrf side of the pair
and the tail's swing reached it through the gate of the vr-side device. At 25 ohm, with four times
the capacitance, the loss was 0.6 % and the 100 MHz to 2 GHz figure stayed near -15 dB.

The worst point then sat near 1 MHz in range H at ss_cold, where ``vo`` dips to 0.93 of the ripple.
The OTA output follows vdd with only 0.955 of the ripple because the drain overlap of M_P, 1600 um of
PMOS, ties it to the mirror diode, so M_P's current moves between the loop's crossing and the mirror
filter's pole. Halving the OTA mirror and M_P moved that point from -22.2 to -25.3 dB, but took the
OTA output side to 63.4 mV of margin at ss_cold with 250 uA (84.3 mV now), so it was not taken.

The design keeps the 25 ohm return and splits the vss share by range. 1.5 % of the filter returns to
vss in both ranges, and a 70 fF capacitor to the inverted range pin adds 3 % to vss in range H only,
where ``vo`` follows the supply less. The whole run gives -23.6 dB at worst (ss_cold, range H) from
100 kHz to 100 MHz and -16.6 dB at worst from 100 MHz to 2 GHz. The planted fault
``vr_filter_to_vss`` returns the filter capacitor to vss again and reads +6.3 dB.

Range L bandwidth margin
------------------------

Range L had 2.7 % of margin at ss_hot with the core extracted (3.60 GHz). Runs of ac_l at ss_hot on
the schematic core, with the 25 ohm supply return in place (4.11 GHz), changed one group at a time
and then together. The drop across R_B was read from ``headroom`` at ss_cold, where the project row
holds it to 100 mV. Each change scales the replica with its main device.

==============================================  ==========  ========================
change from M5 100 um, M1 48 um, R_B 790 ohm,   range L,    drop across R_B,
M_S 80 um                                       ss_hot      ss_cold
==============================================  ==========  ========================
none                                            4.11 GHz    not run
M_S 100 um                                      4.18 GHz    not run
M_S 120 um                                      4.22 GHz    not run
M1 60 um                                        4.15 GHz    not run
R_B 15 % longer                                 4.00 GHz    not run
R_B 15 % shorter                                4.21 GHz    not run
M5 125 um                                       3.86 GHz    not run
M5 80 um                                        4.32 GHz    136 mV
M5 at L = 0.13 um                               4.44 GHz    112 mV
M5 80 um, R_B shorter                           4.42 GHz    130 mV
M5 80 um, M_S 100 um                            4.39 GHz    124 mV
M5 80 um, R_B shorter, M1 60 um                 4.46 GHz    139 mV
M5 80 um, R_B shorter, M_S 100 um               4.51 GHz    118 mV
M5 80 um, R_B shorter, M1 60 um, M_S 100 um     4.55 GHz    127 mV
M5 80 um, R_B shorter, M1 72 um                 4.51 GHz    146 mV
M5 80 um, R_B shorter, M1 72 um, M_S 100 um     4.61 GHz    134 mV
==============================================  ==========  ========================

Cgs5 bridges ``in`` to ``g5``, so a narrower M5 at a higher VGS gives more bandwidth than a wider
one. A shorter R_B lifts the pole on ``g5``, and a wider M1 at more current restores the booster gain
and lowers VGS1, which gives the drop back. The last row was taken. The core was redrawn with the
new units (M5 20 um in two fingers, M1 18 um in one finger, M_S 25 um in four fingers of 6.25 um,
R_B 1 um by 10.1 um). On the extracted core the whole run gives 4.01 GHz at ss_hot, 4.2 % above the
project's 3.85 GHz, for 0.4 mW more at tt.

R_in at the band edge
---------------------

The stretch rows rin_edge_h and rin_edge_l (60 ohm) were given three attempts. The booster's own pole
sets R_in at the band edge, so each attempt raised the booster's speed or gain.

1. The bandwidth redesign above, on the extracted core (whole run): 79.2 ohm (range H) and 96.7 ohm
   (range L) at ss_hot, from 97.7 and 113.7 ohm. Met only at ff_cold in range H (49.0 ohm).
2. M5 at L = 0.13 um on top of it, schematic core at ss_hot: 71.1 ohm and 89.8 ohm, against 78.9 and
   97.1 ohm for the design on the same schematic basis. The drop across R_B fell to 98.6 mV at
   ss_cold, under the project's 100 mV. Not taken.
3. M1 at 108 um with R_B 1.5 times wider (the booster's current up by half at the same drop),
   schematic core at ss_hot: 58.6 ohm and 75.1 ohm, with a drop of 146 mV at ss_cold. Range L stays
   above 60 ohm even on the schematic, and each booster unit would grow to 27 um, so it was not taken.

Both rows stay missed and are listed in ``signoff/pending``.

Start-up measured against an unsettled value
--------------------------------------------

With C_I returned to vdd, ``startup`` printed 19.1 us at ss_cold. Its waveform showed range L still
8 mV from its operating point and moving at the end of the 30 us run, while the bench took the value
at the end as the final one. From 3 to 20 us the output sat about 21 mV from that end value, under
the 15 mV error band, so the bench called it settled at 2.1 us. The bench now takes the final values
from an operating point at the full supply, runs 40 us, and prints the run length as a lower bound
when the output is still outside 15 mV at its end. It then gave 26.2 us at ss_cold.

Start-up with C_I returned to vdd
---------------------------------

C_I holds the OTA output at vdd as the supply rises, so M_P stays off. In range L the output error is
only about 21 mV with no correction current, and the OTA, its output near vdd, pulls the 5.2 pF and
M_P's gate down with a fraction of its 2 uA tail. A PMOS switch now joins the OTA output to its mirror
node, where M_P carries its balance current, while M_P carries none.

The first try drove the switch's gate from the mirror diode of M_P directly, which sits 0.34 to 0.41 V
above vss at balance. The switch stayed partly on there: loop_pm read -180 to -286 degrees at tt,
ss_hot and ff_cold because the loop lost its DC gain, and offset_h read -3.8 mV at ff_cold without
mismatch. Two inverters now drive the gate to vdd as soon as the mirror diode carries a fraction of
its current (the first inverter's output sits at 11 to 46 mV at balance, in operating points at the
four corners with 0 and 250 uA). Start-up takes 1.1 to 4.2 us in the whole run, and loop_pm and
the offsets are as before.

Range change settling
---------------------

A change of range steps ``vo`` by about 106 mV (tt) at once, while ``vrf`` follows through the 1.5
MHz filter, so the offset loop integrates the difference and needs microseconds to return. The
stretch row range_settle (1 us) was given three attempts, with ``range_switch`` at tt and ss_cold on
the extracted core.

1. The supply return alone: 2.79 to 3.04 us at ss_cold and 0.53 to 1.82 us at tt, more than the 2.53
   us before it.
2. A 70 fF capacitor from ``vrf`` to the inverted range pin, which lifts ``vrf`` by about 35 mV as
   range L is entered (the same capacitor that splits the supply return by range): 2.15 to 2.40 us
   at ss_cold and 0.43 to 0.48 us at tt.
3. A bypass of the filter after each change. An rhigh and cap_cmim delay with two inverters makes a
   late copy of the range pin, and while the copy differs from the pin, two PMOS switches in series
   join ``vr`` to ``vrf``. In steady state one switch of each pair is off, so the filter's noise role
   holds (noise_h unchanged at 0.818 uA rms at ss_cold and 0.908 uA at tt). The whole run gives 14
   to 29 ns.

The first draw of the bypass took the delayed copy with the wrong sense, so one pair of switches
stayed on in each range and the filter was bypassed for good. noise_h rose from 0.818 to 0.843 uA rms
at ss_cold and 0.908 to 0.949 uA at tt, which showed the error.

Model tests that shared their answers with the model
----------------------------------------------------

The fitting tests built their data with the LowPass and HighPass classes under test, so a response
written with pi fp for 2 pi fp moved the data and the fit together, and every case passed. The tests
now write the two-pole-and-zero response and the loop's high-pass in their own code, check the
classes against those formulas and against the frequency response of their own zpk(), and hold a
Butterworth case whose -3 dB point is fp in closed form. With the slip planted in a copy, five cases
fail.

Model fault caught with room
----------------------------

``poststage_load_half`` is still caught by model_gain_h at ff_cold only, at 45.81 dBohm against 46
(whole run). A second model-moving fault, ``poststage_pair_narrow``, writes the post-stage pair at 4.8
um for 48 um. The model's range H transimpedance then reads 41.6 to 42.7 dBohm at the four corners,
at least 3.3 dB under the limit.

PRBS benches near their time limit
----------------------------------

``prbs_h`` ran its three amplitudes one after another in one ngspice process. In a whole run it took
211 s at tt and 232 s at ff_cold against its own limit of 300 s, and a whole run on a loaded machine
timed out (Design review, F5). Three transients of the extracted front end at range H, 10 uA pp, tt,
run side by side on an idle machine, took 74 s with a largest step of 5 ps, 37 s with 10 ps and 23 s
with 20 ps, so the step, not the circuit, set the run time. The openings at bit centre were 3.69115,
3.69109 and 3.69232 mV. At 20 ps the best sampling phase moved by 100 ps, because the slicer found a
flat top, so 10 ps was kept. Range L at 5 Gb/s gave 1.95459 mV at 2.5 ps, 1.95450 mV at 4 ps,
1.95441 mV at 5 ps and 1.95404 mV at 8 ps, with 68, 44, 30 and 23 s.

The bench is now ``okarange.prbs_bench``, which writes one deck per amplitude and runs the three
side by side, one thread each, with a largest step of 1/40 of a bit (10 ps and 5 ps). It prints each
count and the worst as ``errors``, which the locked rows read. In a whole run of this revision
``prbs_h`` took 78 to 83 s and ``prbs_l`` 67 to 74 s over the four corners, and every opening at bit
centre equals the old run's to 0.1 % (for example 181.4 mV at 500 uA pp, range H, tt, and 87.65 mV
at 500 uA pp, range L, ff_cold, in both). In ``signoff run signoff/okarange_tia.toml`` on 8 cores,
the spec check fell from 578 to 430 s and the faults check from 208 to 175 s, because the longer
step also saves CPU time.
The step test holds the opening at the bench's step against half of it, on the schematic at tt. It
shows that the eye has converged, not which step was chosen: with the step doubled in a copy of the
bench, the test still passes, because at 20 ps the opening moves by only 0.03 %. What a doubled step
would change is the sampling phase of a flat-topped eye, which no row reads.

Power-down
----------

The plan budgeted the 2 uA of power-down current at ff, 85 C and 1.26 V for M_P, the post-stage
tail and the R_B switches. The first cut (R_B switches 10 um of L = 0.13 um a unit, a drain switch
for M_P, a precharge sink of 0.5 um by 5 um) drew 2.50 uA there in range H with no light, in an
``.op`` of the schematic with every transistor's current printed (not a bench of the project). Two
items the plan had not counted led: M5 with its gate held at vss and vdd across it leaks 0.86 uA
(main) and 0.22 uA (replica), because at L = 0.2 um this kit's NMOS leaks three times what it does
at 0.13 um (0.108 against 0.036 uA per 10 um, ff, 85 C, 1.26 V), and the precharge sink drew 0.88
uA, not 0.5, because the long gate has the lower threshold. M5's leakage is the price of keeping the
light's path through M_S; the other paths were cut back:

- the R_B switches and M_P's switch use L = 0.2 um, where this kit's PMOS leaks a quarter of what it
  does at 0.13 um (0.0072 against 0.031 uA per 10 um) for 1.5 times the width;
- the precharge sink is 0.5 um by 20 um, about 0.25 uA.

The same ``.op`` then gave 1.70 uA, and 1.74 uA once M_P's switch had moved to its source (below).
In the whole run the row pd_current_hot reads 1.75 uA with the ff process at 85 C and 1.26 V
(extracted core).

M_P's switch was first placed at its drain, which sits near the mirror diode's 0.5 V. A PMOS there,
gate at vss, has little drive: 20 um by 0.2 um dropped 186 mV at the 117 uA of 250 uA photocurrent
(tt), and 80 um still 93 mV. An NMOS of 20 um by 0.13 um, gate on the inverted pd, dropped 14 mV at
tt but 180 mV at ss_cold, where its gate drive is least. The switch now sits at M_P's source, where
its gate sees the whole supply: 48 um by 0.2 um drops 8 mV at tt and ss_cold, which lowers M_P's
transconductance by at most a fifth at the top of the correction range. C_I stays on M_P's gate, so
the precharge holds. M_P then needs a little more source-gate voltage, which the OTA's output side
pays: its least saturation margin fell from 84.3 to 72.2 mV (ss_cold, range H, 250 uA, whole run).

The R_B switch adds about 50 ohm to R_B's 670 ohm. With R_B unchanged, range L at ss_hot fell from
4.66 to 4.58 GHz on the schematic. R_B was shortened from 10.1 to 9.3 um, so that resistor and
switch together keep the old value, which gave 4.64 GHz, and the g5 pull-downs of 1 um a unit took
it to 4.62 GHz (pull-downs of 2 um a unit gave 4.60 GHz; 1 um is enough to hold g5 against the
switch's leakage). With the redrawn core extracted, range L at ss_hot read 3.95 GHz, against 4.01
GHz before and the margin row's 3.85 GHz: the pull-down track below the booster row adds 5.1 fF to
``g5``. Shortening R_B further raises the booster's current and the pole on ``g5``: 9.0 um gave 3.97
GHz and 8.6 um 3.99 GHz (extracted, ``signoff sim ... ac_l --samples 0``), with the drop across R_B
at 134.2 mV at ss_cold (limit 100 mV), the booster loop's phase margin at 73.3 degrees or more (read then from the voltage ratio alone;
see Booster loop margin by double injection) and
the peaking unchanged within 0.05 dB. R_B is now 8.6 um; with its switch it is about 620 ohm and
the booster gain 3.8 at tt (``rgc``).

The post-stage tail switch (80 um by 0.13 um, on the inverted pd) drops 27 mV (range H) to 41 mV
(range L) at tt and takes the tail's least saturation margin from 97.7 to 72.0 mV at ss_hot (whole run). A wider
switch would leak more in power-down: 80 um leaks 0.26 uA at ff, 85 C and 1.26 V.

The redrawn core first failed DRC where the pull-down units are short. With 1 um fingers, the
generator's unused top gate straps were under the minimum metal1 area (M1.d), the g5r via sat at the
end of its drain strip (V1.c1), and the narrow g5 tracks ended too close to their vias (M2.c1,
V2.c1). The script now grows the top straps, puts both drain tracks inside the strip's metal1 and
lengthens the tracks past their end vias.

The power-down rows and their fault lengthen CI. In the clean-clone ``.ci/run`` of commit 75c55dc
the spec check of ``signoff/okarange_tia.toml`` took 521 s and its faults check 290 s, against 430
and 175 s before, and the whole ``.ci/run`` 15.0 minutes against 11.5. ``wake_up`` took 20 to 24 s
a corner and ``pd`` 4 s. The faults check is set by the two model faults: each ran the model bench
at its four corners two at a time (77 to 153 s a corner) and took 282 and 289 s, while the new
fault ``rb_switch_left_out``, layout build included, took 19 s. Why the model faults took longer
than before was not looked into.

Drawn blocks
------------

The post-stage, the offset loop and the bias were drawn after the core, each with its own
configuration (DRC, LVS, extraction and one row on the block alone).

The first whole run with all four blocks extracted took three to four times as long in its
transients as the run before: ``eye_l`` took 247 s at tt against 60 s, ``prbs_h`` 214 s against 94 s
and ``model`` 406 s against 152 s (``signoff sim`` of every bench at tt, eight runs side by side).
Magic writes every finger as a device of its own, so the IP went from 136 transistor instances (the extracted core and the three schematics)
to 413, of which M_P alone has 160. ``make netlists`` now extracts each block with ``signoff
extract`` and writes its parallel fingers as one instance with ``m``, summing their junction areas
(``layout/merge_units.py``), and ``signoff/okarange_tia.toml`` simulates those netlists, which signoff
matches against the schematics. The kit scales each instance's threshold mismatch with 1/sqrt(m w l),
so a merged device draws the mismatch of its whole area. The eye_l run alone at tt took 150 s as
extracted and 38 s merged, with the opening at 99.92 and 99.92 % and the mid-band transimpedance at
192.83 and 192.85 ohm. The block configurations still simulate Magic's own netlists.

A rebuild of a block by hand, outside ``make layout``, first drew over the cell that the last run
had left in ``build/layout``, because Magic's ``load`` reads an existing ``.mag`` back, and DRC
reported dozens of errors that were not in the script. ``make layout`` empties the folder first, and
the three new scripts start from a cell of their own (the offset loop's deletes its old ``.mag``).

The first whole run with the merged netlists failed the model bench at ff_cold: in one of the 30
mismatch samples (seed 29) ngspice reported a singular matrix at the node between the two 18.5 um
units of the vr filter resistor, and the command benches failed a run on that message. The operating
point then converged through gmin stepping, as every operating point of these decks does after its
first Newton attempt. The same deck with the resistor as one 37 um unit gave no warning, so the
filter resistor was redrawn as one straight unit. Its first placement shorted ``vrf`` to vss in LVS,
because a metal1 bridge between the vss rings of the filter column ran through the resistor's bottom
pad; the bridge was split around the resistor's ring. The next whole run failed the same way at ss_hot (seed 10), at a node between
two units of the 50 um delay resistor, which stays three units because one would not fit the block's
height. The message marks a Newton step, not a circuit fault, so the command benches now fail a
singular matrix only where no gmin or source stepping completes after it. A node held by capacitors
alone still fails them, as ngspice then reports failed stepping and a transient operating point
(pytest cases in tests/test_rgc.py, one of them an ngspice run of such a node).

The bias block's row first held each of the three output currents to 10 % of its ratio to the
reference. vbn and vbs met it (at most 4.7 %, ss_cold), but the vbl branch gave 14.8 % (tt), 29.7 %
(ss_cold) and 5.5 % (ff_cold) less than a fifth of ibias, on the schematic and extracted alike. Two
effects add up. XMB1 is one finger of 1 um against the reference's 5 um finger, and in this kit the
narrow finger carries about 22 % less than a fifth at the same VGS (33 % at ss_cold). With L = 0.5 um,
XMB1's drain at 0.67 V against the diode's 0.41 V also raises its current by about 12 % at ff_cold.
Two trials on the schematic:

================================================  ========  ========  ========
vbl error against a fifth of ibias                tt        ss_cold   ff_cold
================================================  ========  ========  ========
as drawn (XMB1 1 um, PMOS 1:1)                    -14.8 %   -29.7 %   -5.5 %
XMB1 one 5 um finger, PMOS mirror 5:1             +3.8 %    -5.3 %    +12.3 %
XMB1 2.5 um, PMOS mirror 5:2                      -3.9 %    -15.3 %   +3.7 %
================================================  ========  ========  ========

Neither meets 10 % at all three corners, and each changes the replica's sink and the OTA tail, so
the loop's operating point, which every row of the IP was signed off with. The circuit was kept,
the row on vbn and vbs (sink_bias, 10 %) gates the block, and vbl is a stretch row (vbl_ratio),
listed in ``signoff/pending``. A branch whose sink has the reference's finger and the same drain
voltage (a cascode, or a diode load at the reference's VGS) would remove both effects.

The post-stage alone runs about 11 % slower extracted than as a schematic (7.74 against 8.74 GHz at
tt into 50 fF a side, bench ``ac_post``). About half is wiring and half the drawn junctions. Two
choices keep its outputs light: the pair's contacts cover 30 % of each finger, and the two outn units
join on metal4 above the pair, so that no outn track runs past the outp units. That took outp and
outn from about 12 fF to 6 fF of wiring. The offset loop adds 4.3 fF to ``in`` and 0.3 fF to each
output, because the rhigh of the output low-pass sits next to the port.

With the merged netlists the clean-clone ``.ci/run`` of commit a330b54 took 14.7 minutes, against
17.3 minutes for the last one with the core alone drawn. The spec check of
``signoff/okarange_tia.toml`` took 456 s and its faults check 256 s (552 and 388 s before). Over the
four corners ``prbs_h`` took at most 68 s, ``prbs_l`` 73 s and ``model`` 130 s, read from the start
and end times of their logs. Before, ``prbs_h`` took at most 98 s, and ``prbs_l`` 79 s and ``model``
152 s at tt. The three block configurations took under 40 s each.

The macro
---------

``layout/tia_top.tcl`` places the four drawn blocks and joins them in painted metal. The first
placement put the post-stage beside the core, at the bottom right, and ran outp and outn about
100 um up to the loop's input filters and on to the top edge. Each output then carried about 20 fF
of wiring, and the macro's own row (``macro_bw_l``, range L with the whole macro extracted) gave
3.829 GHz at ss_hot against 3.85 GHz (``signoff run signoff/tia_top.toml``). The post-stage was
moved beside the loop's input filters, with the core under it and the bias turned a quarter beside
the core, so that the outputs run straight into the filters and up to the pins. The same row then
gave 3.917 GHz at ss_hot.

The first script read the blocks back from the ``.mag`` files that their own scripts write. The
generated devices came back without the 5 nm steps of their geometry, and DRC and LVS failed inside
the blocks. The macro now reads each block's GDS with ``gds readonly true``, which keeps every layer
as drawn, EXTBlock and nSD included.

Spacing beside wide metal
~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's rules M1.e and Mn.e ask for 0.22 um (metal1) and 0.24 um (metal2 to metal5) beside a line
wider than 0.3 um (metal1) or 0.39 um (metal2 to metal5), over a run of more than 1 um. The KLayout
deck that signoff runs reports no such space here. It checks each metal against its own wide part,
and KLayout's separation check between a layer and part of that same layer finds no pair: in a
trial with KLayout's Python module on two boxes 0.22 um apart, both wider than 0.39 um, it gave no
edge pair, where a space check of the one layer gave one. Such a space passes signoff as long as
it keeps the plain minimum space (M1.b, Mn.b), so the layout scripts must draw these spaces wide
enough with nothing to check them. In the offset loop, the island that takes the top plate of
XCF, the mirror filter capacitor, down to metal4 lies 0.28 um below the metal5 of XCF's bottom
plates, which it runs beside for 1.64 um. A script run by hand on the five GDS files of
``make layout`` at this revision, with the rules as the kit words them, found no space under M1.e
or Mn.e in any of them. That script is not part of the project, and no CI run checks these rules.

Decoupling that rang with the bond wire
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The free area under the loop holds three cap_cmim of 62 by 27.5 um, 7.7 pF between vdd and vss. Drawn
straight across the supply, it resonated with the 1 nH bond wire of the bench ``supply_bond`` near
1.8 GHz: the ripple on the vdd pin peaked at 16.1 dB and the supply's gain to the output reached
+0.1 dB between 100 MHz and 2 GHz (ff_cold), against -12.7 dB at worst with no decoupling. A
resistor in series with the capacitors damps the tank. Runs of ``signoff sim
signoff/okarange_tia.toml supply_bond --corner ff_cold`` with every block extracted, the macro's
wire loads, and the series resistor as an ideal element in the schematic gave:

==================  ==========================  ===================
series resistor     gain, 100 MHz to 2 GHz      peak on the vdd pin
==================  ==========================  ===================
none (1 mohm)       -2.7 to +0.1 dB             16.1 dB
5 ohm               -9.2 to -8.3 dB             7.7 dB
11 ohm              -12.3 to -11.8 dB           4.4 dB
22 ohm              -14.0 to -13.1 dB           2.5 dB
33 ohm              -14.3 to -13.2 dB           2.1 dB
50 ohm              -14.2 to -13.1 dB           2.4 dB
100 ohm             -13.9 to -13.0 dB           3.7 dB
no decoupling       -13.4 to -12.7 dB           6.1 dB
==================  ==========================  ===================

Each span runs over the two ranges. The best value lies above sqrt(L/C) = 11 ohm of the capacitors
alone, because the blocks' own capacitance on vdd joins the tank. The macro draws 33 ohm as an rsil
resistor of 2 by 8.2 um under the vss strap, between the strap and the metal5 plate that joins the
capacitors' bottom plates. In the first draw of it, the core's vss crossing of the channel still
ended on that plate, as it did when the plate was vss, so the resistor was shorted and LVS found one
cap_cmim bottom plate on vss and no rsil. The crossing now runs on metal4 under the plate to the
left strap.

With the resistor drawn, ``supply_bond`` at the four corners gave -15.5 to -12.7 dB from 100 MHz
to 2 GHz and a pin peak of 2.4 dB at most (ff_cold). The capacitors are too small to lower the
ripple much below the figure without them: at 2 GHz the bond wire's 12.6 ohm already meets the
33 ohm branch. What they remove is the resonance.

Supply rejection with the macro's wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The row supply_hf (ideal source on vdd, so the decoupling shows no effect there) went from -15.1 dB
at worst with the estimated wire loads to -14.6 dB with the loads of the macro (tt, range L in both
whole runs), still well inside -6 dB. No single load explains the step. Runs of ``signoff sim
signoff/okarange_tia.toml supply --corner tt`` with one group of the macro's loads scaled back to the
old estimate gave -14.80 dB with 10 fF on ``vo`` (7.0 fF drawn), -14.63 dB with 6 fF on each output
(3.1 and 4.3 fF drawn), -14.58 dB with 5 fF on ``vr`` (13.1 fF drawn), and -14.66 dB with every
coupling from vdd to a signal or bias net moved to vss.

Limiting amplifier, first cut
-----------------------------

The first cut of ``limamp`` meets every row of ``signoff/okarange_lane.toml`` at tt. The figures
below come from trial decks at tt (the amplifier driven through 300 ohm of rppd a side into 50 fF
a side), which were not kept in the project, unless a lane run is named; its correction pair and OTA mirror changed once more after
them (see Bias mirror ratio, third attempt).

The first loads were about 127 ohm, and the gain read -33 dB. Every rppd was then sized from
260 ohm/sq and the heads of the kit's model. With three equal stages of 16 and 12 um pairs and a
0.2 V drop on each load the chain gave 14.6 dB at 3.0 GHz. A pair's gain is held near gm/Id times
its drop (about 1.7), and with g_m2 R_B near 1.5 the Cherry-Hooper feedback stayed weak, so R_F
only traded gain for a little bandwidth. A 20 um first pair at 1.2 mA and a 0.35 V drop on the
output pair's loads gave the gain back. Capacitors across x and y of each stage gained nothing in
range H and cost range L up to 0.4 GHz, because the gain from x to y is about 1 there. Narrower
pairs at a higher current density cost 5 dB, since each stage's gain goes about with (gm/Id)^2.

The offset loop's OTA pair first took the front end's form, long and narrow, and sat 105 mV short
of saturation under the outputs' common mode. The 0.35 V drop of the output pair puts lap and lan
near 0.85 V, which gave the 8 um pair room for its drains. A correction tail of 26 uA gave a loop
gain of 3, which fell to 0.02 with 11 mV at the input; 0.27 mA, a 12 um pair and 8 um OTA devices
give 102 (range H) and 35 (range L). At 8.7 uA the OTA's loop crossed at 4 to 5 MHz, so it runs at
0.6 uA into 12.7 pF of C_I. At 0.45 uA the loop gain fell to 80 and the offset spread to -2.63 to
+2.88 mV, against 2.5 mV. The correction tail drawn as four 4 um fingers carried a fifth less than
one 16 um finger and cost the same loop gain, so it stays one finger. A 4 um correction pair with a
2 um switch was 34 mV short of saturation at ss_cold, and 12 um for both cured it.

The tails take a delta-VGS current of about 65 uA from the reference, which rises with temperature
and falls as rppd rises. A bias PMOS widened from 8 to 20 um gave the ratio device its margin at
ss_hot but raised every tail by 5 % (8.22 mW at tt), and the stage 3 tails then fell to -35 mV at
ss_hot, so it was taken back.

The rows la_gain and la_bw take lap - lan over the voltage at the amplifier's pins, with the
300 ohm source, the 5 fF input wire and the 50 fF loads in place. The front end's own rows already
hold the pole of its output resistance with 50 fF on each output, so a gain taken from the source
would count that pole twice in the lane. The benches print the gain from the source beside it: in
the whole lane run at tt, 18.25 dB at 2.83 GHz (range H) and 9.25 dB at 3.69 GHz (range L), against
3.02 and 4.05 GHz from the pins.

The planted fault ``rf_switch_inverted`` (tests/faults) drives the R_F switches from an inverted
range pin. Applied to a copy, it took la_gain_h to 9.25 dB at tt against 17 dB (``signoff sim
signoff/okarange_lane.toml la_ac_h la_ac_l --corner tt`` on the copy). It is not listed as a
[[fault]] yet, because la_gain_h misses on the clean design at ss_hot, and a fault must fail a row
that passes without it.

The lane's benches follow the front end's, with three differences. A signoff row judges one
figure, and each PRBS amplitude is a bench of its own, so the function of each range is judged as
two rows (lane_function_h_10u and lane_function_h_500u, and the same for range L). lane_noise_h
divides the output noise of lap - lan by the lane's mid-band transimpedance, where the front end's
noise_h takes ngspice's input-referred noise, which divides each frequency by its own gain; the
bench prints both (1.04 and 1.15 uA rms at tt). la_offset runs both ranges in each sample and
keeps the one of larger magnitude, because a row with a statistic takes one value a sample.

Raw files through spicelib
--------------------------

``okarange/rawfile.py`` reads ngspice's raw files through spicelib, behind the interface that the
benches and tests already used. spicelib alone accepted most of the damaged files that the reader's
tests build: a wrong variable count, unknown flags, bytes after the binary data and an ASCII file cut
inside its last number were read without an error, a misspelt ``Binary:`` gave an empty file, and a
missing plot name or point count gave a bare KeyError. A short check of every header therefore runs
first, and spicelib's own errors, such as a binary section cut short, are raised as the reader's
error with the path. On 20 raw files of a whole run at tt the old and new readers gave identical
vectors. spicelib does not detect ngspice from a file without a ``Command:`` line, so the reader
names the dialect, and it takes each trace's data directly, because spicelib's ``get_wave`` returns
the absolute value of a time axis.

Bias mirror ratio, third attempt
--------------------------------

The vbl sink is now built from the reference's own 5 um / 0.5 um finger: four units in series
under three in parallel, about 4.3 unit lengths for a fifth, because a series stack in this kit
carries about a tenth less than its length ratio. The lower units sit in triode with tens of
millivolts across them, so the stack's current barely follows its drain, which sits up to 0.3 V
above the reference's. Both effects of the first draw go. A cascode over the 5 um finger found no
room at 1.14 V: at ss_cold nb1 sits at 0.48 V against the reference's 0.50 V. The trials ran on the
schematic at the block's three corners, the taken stack with ``signoff sim signoff/bias.toml
mirror`` and the others with the same bench and corner sections in ngspice runs of their own that
were not kept (vbl error against a fifth of ibias, PMOS mirror 4 um / 1 um 1:1 unless named):

===================================================  ========  ========  ========
vbl sink                                             tt        ss_cold   ff_cold
===================================================  ========  ========  ========
five units in series                                 -7.0 %    -13.4 %   -3.7 %
four in series                                       +16.1 %   +8.0 %    +20.6 %
four in series, two in parallel at the bottom        +3.3 %    -3.9 %    +7.1 %
four in series, three in parallel at the bottom      +7.3 %    -0.2 %    +11.2 %
two in parallel on top of four in series             +0.4 %    -6.3 %    +3.2 %
the same with a PMOS mirror of 4 um / 2 um           -1.0 %    -7.3 %    +1.5 %
four in parallel on top of four in series            +4.3 %    -2.5 %    +6.7 %
three in parallel on top of four in series (taken)   +3.0 %    -3.8 %    +5.5 %
===================================================  ========  ========  ========

The taken stack shares one diffusion with the reference, a row of nine 5 um fingers with a dummy at
each end, and the block keeps its outline and every port where the macro lands on it. ``signoff run
signoff/bias.toml`` gives vbl_ratio +3.0, -3.8 and +5.5 % extracted, against 10 %, and sink_bias 4.7 %
at worst (ss_cold), so vbl_ratio left ``signoff/pending``. vbl now gives about 103 % of its fifth at
tt instead of 85 %, so the OTA tail and the replica's I_C0/4 sink carry about a fifth more current,
and every row of the IP was run again with it (the whole runs named in the datasheet). The headroom
bench found its tightest margin at ss_hot, 67.7 mV on the OTA tail, where it had 129.4 mV.

With the corrected vbl branch the whole run of the front end still meets every row, with these
moves against the run before it (the whole run named in the datasheet, all blocks extracted):
supply_lf went from -24.0 to -21.4 dB at ss_cold in range H, its peak moving from near 250 to near
300 kHz, where the offset loop crosses over with a fifth more OTA current, the loop's phase margin from 79.1 to
76.6 degrees (ss_cold), the untrimmed offset from 11.1 to 9.8 mV at mean and 3 sigma, and the range H
peaking across mismatch from 0.75 to 0.85 dB. The time to settle within 1 mV after a range change at
tt rose from 35 to 350 ns at its shortest, and stays under 1.3 us.

In the lane the same change took la_offset at tt from -2.28 to +2.44 mV to -2.85 to +2.67 mV,
against 2.5 mV. The offset did not follow the front end's output offset from sample to sample, and
twice the area of the amplifier's OTA pair, with or without twice its mirror, left it at -2.83 to
+2.60 mV. What remains at the OTA's input is the correction's swing over the OTA's finite gain: a
correction pair of 24 um for 12 um needs about half the swing, and a mirror of L = 2 um doubles the
OTA's gain. Together they gave -2.31 to +2.24 mV at tt (``signoff sim signoff/okarange_lane.toml
la_offset --corner tt``, 30 seeds), with la_bw_h 3.02 GHz and la_bw_l 4.05 GHz at tt against 3.0 and
4.0, and the amplifier takes them.

The amplifier's schematic carries no estimated wire loads yet. A trial on a copy with 3 fF on each
stage node (x1 to x3 and y1, y2 on both sides) and on lap and lan took la_bw_h from 3.02 to 2.88 GHz
and la_bw_l from 4.05 to 3.85 GHz at tt (``signoff sim signoff/okarange_lane.toml la_ac_h la_ac_l
--corner tt,ss_hot`` on the copy), below both rows. The first cut's tt bandwidths therefore hold
only without wiring, and the amplifier needs more bandwidth before it is drawn; this stands in
``signoff/pending`` (limamp_wire_loads).

Faults met while joining the lane
---------------------------------

The first whole run with the macro's generated wire loads failed the headroom rows (headroom and
rb_drop) at every corner: the command benches read the netlists through okarange/netlist.py,
which refused the ``.include tia_wires.spice`` inside tia_chain. The reader now takes an include
inside a subcircuit into that subcircuit, and refuses one that opens or closes a subcircuit there
(tests in tests/test_netlist.py).

The amplifier was first written as limamp_chain, with its loop inputs as ports, inside a wrapper
limamp. signoff supplies only the listed cells, so the open-loop bench had to include the schematic
itself and would have kept simulating it after the block is drawn. The block is now limamp with the
loop inputs lapl and lanl as ports, and spice/lane.spice joins them to lap and lan, as tia_top joins
the front end's loop inputs. The offset bench first printed the front end's outputs under a path
that the restructured lane no longer had, and every sample failed with no value; it now names
xdut.xchain.outp.

Peaking from the offset loop
----------------------------

The specification's stretch row on peaking names no corner or light, but its locked rows run at tt
and 50 uA alone, and the ac benches printed the other corners' peaking with no limit beside it. The
project now has stretch rows that hold the peaking of ac_h and ac_l, and of their copies with no
light and with 250 uA (the mean of the 500 uA pp PRBS), to 1 dB at the four corners across 30
mismatch samples a corner (peaking_h_corners, peaking_h_0u, peaking_h_250u and the same for range
L). On the design as it stood they missed in range H at ss_cold (1.30 dB at 50 uA, 1.13 dB with no
light, 1.75 dB at 250 uA), at tt and ff_cold with 250 uA (1.12 and 1.23 dB), and in range L at
ss_cold with 250 uA (1.03 dB): worst samples of ``signoff sim signoff/okarange_tia.toml BENCH
--corner CORNER --samples 30`` for each of the six benches and four corners, every block extracted.

The bump lay at 0.6 to 0.8 MHz. There the loop gain T had fallen to 0.1 to 0.3, but its phase had
passed -120 degrees, so 1/|1 + T| rose above 1. Two poles sat within a decade of the crossing: the
output low-pass (rhigh 34 um, about 110 kohm, with 0.2 pF and the pair's gate) and the mirror filter
(16.5 pF), at 2.5 and 2.8 MHz at ss_cold with the wcs rhigh and cap, and the OTA's mirror and M_P's
drain added about 11 degrees more at 1 MHz. Light adds to M_P's current, and M_P in weak inversion
has a transconductance in proportion to it: at ss_cold in range H the loop gain at 250 uA was twice
that with no light, and the crossing moved from 0.12 to 0.27 MHz.

The trials ran on the schematic at ss_cold, range H, 250 uA, with nominal devices. Each figure is the
largest 1/|1 + T| over the loop gain of a copy of stab_loop that printed it (a trial deck, not
kept), which read 1.51 dB for the design as it stood against 1.59 dB from ac_h_250u on the extracted
blocks.

=========================================================  ==========
change                                                     1/|1 + T|
=========================================================  ==========
none                                                       1.51 dB
low-pass rhigh 17 um, XCF 8.2 pF                           0.91 dB
the same, OTA tail 0.3 um wide (about 0.75 of its current)  0.80 dB
the same, C_I 7.4 pF in place of the narrower tail         0.79 dB
low-pass rhigh 17 um, XCF 4.1 pF                           0.74 dB
low-pass rhigh 17 um, XCF 4.1 pF, OTA tail 0.3 um          0.65 dB
low-pass rhigh 11.3 um, XCF 5.4 pF, OTA tail 0.3 um        0.62 dB
low-pass rhigh 11.3 um, XCF 4.1 pF (taken, with 11.5 um)   0.64 dB
low-pass rhigh 11.3 um, XCF 4.1 pF, C_I 7.4 pF             0.55 dB
=========================================================  ==========

A narrower OTA tail or a larger C_I lowers the loop gain at every light. The narrower tail took 8.6
mV off the OTA output side's saturation margin at ss_cold with 250 uA (77.6 to 69.0 mV) and slowed
start-up and wake-up, and C_I costs area, so neither was taken. A resistor at M_P's source would
flatten the loop gain against light, but it lowers the OTA output by its drop, where that output's
side of the pair keeps under 100 mV of margin at ss_hot with 250 uA. The change taken moves the two
poles: the low-pass rhigh from 34 to 11.5 um (about 38 kohm, near 11 MHz at tt) and XCF from 16.5
to 4.1 pF (near 6.7 MHz at balance and 9.4 MHz at 370 uA, tt). On the schematic with the 11.3 um
trial against the design as it stood, at the named corner: noise_h 0.934 to 0.935 uA (ss_hot), startup 4.39 to 5.33 us
(ss_hot), wake_up 5.97 to 6.42 us (ss_hot), supply_lf -21.5 to -22.3 dB and the loop's phase margin
77.0 to 85.0 degrees (ss_cold), the least saturation margin unchanged at 77.6 mV (ss_cold), no bit
errors in prbs_h (tt, ss_cold), prbs_l (ss_hot) and prbs_h_10u (tt), the eye of eye_l 99.98 to
99.97 % (tt), and the offset of offset_h at tt unchanged (``signoff sim signoff/okarange_tia.toml
BENCH --corner CORNER --samples 0 --schematic`` on both).

XCF is now a 2 x 2 array of the same 26.25 um units, placed where the right half of the old array
was, so the block lost 55 um on its left (24,659 to 17,813 um^2). The shorter rhigh were first left
with their bottom ends in place. The upper low-pass capacitor then lost its join to its resistor's
ring, which no longer reached it, and LVS found a bottom plate off vss; and with the ports lowered to
the short resistors' top ends, the macro's outp and outn ran 22.5 um further and took 1.3 and 2.5 fF
more, which cost range L 0.3 % of its bandwidth at ss_hot (3.945 to 3.932 GHz, ``signoff sim
signoff/okarange_tia.toml ac_l --corner ss_hot``). The resistors now stand with their top ends at
the old ports, both capacitors' bottom plates join across their gap as in an array, and the upper
plate reaches both rings; the macro's wire loads are as before within 0.02 fF each.

In the whole run of this revision every peaking row is met: 0.80 dB at worst (range H, 250 uA,
ss_cold, one of 30 samples), 0.58 dB at 50 uA and 0.50 dB with no light, and in range L 0.54 dB at
worst (ss_hot). The stretch rows rin_edge_h and rin_edge_l moved from 76.0 to 76.1 ohm and from
93.2 to 93.3 ohm (ss_hot). supply_hf moved from -14.6 to -14.5 dB, and the ripple referred to the
input in range L from 9.90 to 10.07 uA per 10 mV (ff_cold); which of the two changes moved them was
not run apart. In the lane the offset at lap - lan moved from -2.88 to
+2.82 mV at ss_hot to -2.10 to +2.46 mV at worst over the four corners, so la_offset is now met at ss_hot and its
pending row was removed.

Booster loop margin by double injection
---------------------------------------

``stab_rgc`` first took each booster loop's gain as the ratio of voltages across a series probe
source at ``ins`` (``inrs`` for the replica), and the documents said that the gate of M1 loaded the
break point lightly against ``in``. Near the 3 to 4 GHz crossing, ``in`` with the photodiode's 250
fF is not low against M1's gate and its Miller capacitance, so that ratio read the margin high. The
bench now adds a second run with a current injected at the return node and the probe at zero, and
combines the two ratios by Middlebrook's double-injection formula. The loop gain was taken before
as -v(in)/v(ins); the current ratio is the current from the return side over the current into M1's
gate. At ff_cold, range L, the main loop's margin reads 61.6 degrees where the voltage ratio alone
gives 73.3, and at tt, range H, 72.0 against 82.8 (``signoff sim signoff/okarange_tia.toml stab_rgc
--corner CORNER --samples 0`` at the four corners, every block extracted). The row rgc_pm, 45
degrees, holds at every corner.
