Crossing corners
================

The sign-off corners move process, supply, temperature and passives together. The crossings below
pull them apart, so that a block which depends on one of them alone is seen. You can repeat the runs
with ``make crossings``, which simulates the benches ac_h, ac_l, noise_h, offset_h, stab_rgc,
stab_loop, headroom, startup and supply with nominal devices and every block extracted. They are not part of CI. The slow and cold crossing is the sign-off corner
ss_cold.

============  =======  ========  ======  ==========
crossing      process  supply    temp    passives
============  =======  ========  ======  ==========
ff_hot_low    ff       1.14 V    85 C    bcs
ss_bcs        ss       1.14 V    85 C    bcs
ff_wcs        ff       1.26 V    -20 C   wcs
============  =======  ========  ======  ==========

Every binding row that these benches feed is met at every crossing, and so are the project's rows on
supply rejection and margin. The figures below come from ``make crossings`` on this revision, with
every block extracted and nominal devices. The offset rows
need mismatch samples and were not judged here.

=======================================  ==========  ==========  ==========  ============
row                                      ff_hot_low  ss_bcs      ff_wcs      limit
=======================================  ==========  ==========  ==========  ============
transimpedance, range H                  49.3 dBohm  49.1 dBohm  53.4 dBohm  >= 46 dBohm
bandwidth, range H                       3.41 GHz    3.13 GHz    2.93 GHz    >= 2.0 GHz
transimpedance, range L                  43.7 dBohm  43.7 dBohm  47.7 dBohm  >= 40 dBohm
bandwidth, range L                       4.91 GHz    4.29 GHz    5.13 GHz    >= 3.5 GHz
noise, range H                           1.03 uA     1.05 uA     0.81 uA     <= 1.6 uA
saturation margin                        58.7 mV     66.5 mV     154.6 mV    >= 50 mV
booster loop phase margin                80.3 deg    88.7 deg    72.0 deg    >= 45 deg
offset loop phase margin                 87.2 deg    88.2 deg    72.6 deg    >= 60 deg
offset loop low corner                   0.11 MHz    0.08 MHz    0.24 MHz    <= 1 MHz
start-up                                 2.5 us      2.5 us      3.5 us      <= 20 us
drop across R_B                          388 mV      220 mV      403 mV      >= 100 mV
supply gain, 100 kHz to 100 MHz          -26.0 dB    -28.0 dB    -22.5 dB    <= -20 dB
supply gain, 100 MHz to 2 GHz            -18.7 dB    -24.2 dB    -9.5 dB     <= -6 dB
=======================================  ==========  ==========  ==========  ============

The saturation margin is taken at 0 and 250 uA of DC photocurrent. The least is M_C at ff_hot_low with
250 uA, 58.7 mV. Fast devices at 85 C and 1.14 V put the input node, which is VGS of M1, low, while
M_C sinks the mean photocurrent besides its balance current. At ss_bcs the least is 66.5 mV, on the
output side of the OTA pair with 250 uA, where M_P, now behind its power-down switch, needs a little
more source-gate voltage. The offset loop's phase margin is lowest
at ff_wcs (72.6 degrees), where the fast OTA and correction mirror raise the crossing while the wcs
rhigh lowers the output low-pass and mirror poles. Supply rejection is also least at ff_wcs. The
stretch rows for R_in at the band edge are missed at 60 to 89 ohm, except range H at ff_wcs (43.5
ohm). The drop across R_B counts its power-down switch too.

The tables of the last run, with its command and date, are on the page Crossing corner record, which
``make crossings`` writes.
