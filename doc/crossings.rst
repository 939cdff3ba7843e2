Crossing corners
================

The sign-off corners move process, supply, temperature and passives together. The crossings below
pull them apart, so that a block which depends on one of them alone is seen. You can repeat the runs
with ``make crossings``, which simulates the benches ac_h, ac_l, noise_h, offset_h, stab_rgc,
stab_loop, headroom and startup on the schematic with nominal devices. They are not part of CI. The
slow and cold crossing is the sign-off corner ss_cold.

============  =======  ========  ======  ==========
crossing      process  supply    temp    passives
============  =======  ========  ======  ==========
ff_hot_low    ff       1.14 V    85 C    bcs
ss_bcs        ss       1.14 V    85 C    bcs
ff_wcs        ff       1.26 V    -20 C   wcs
============  =======  ========  ======  ==========

Every binding row that these benches feed is met at every crossing. The offset rows need mismatch
samples and were not judged here. The worst figures are:

=======================================  ==========  ==========  ==========  ============
row                                      ff_hot_low  ss_bcs      ff_wcs      limit
=======================================  ==========  ==========  ==========  ============
transimpedance, range H                  49.5 dBohm  49.3 dBohm  53.6 dBohm  >= 46 dBohm
bandwidth, range H                       3.78 GHz    3.47 GHz    3.48 GHz    >= 2.0 GHz
transimpedance, range L                  43.9 dBohm  43.9 dBohm  47.9 dBohm  >= 40 dBohm
bandwidth, range L                       4.98 GHz    4.43 GHz    5.13 GHz    >= 3.5 GHz
noise, range H                           0.97 uA     0.99 uA     0.75 uA     <= 1.6 uA
saturation margin                        93.2 mV     90.0 mV     167.6 mV    >= 50 mV
booster loop phase margin                75.8 deg    83.3 deg    67.8 deg    >= 45 deg
offset loop phase margin                 86.8 deg    88.7 deg    70.0 deg    >= 60 deg
offset loop low corner                   0.15 MHz    0.11 MHz    0.30 MHz    <= 1 MHz
start-up                                 5.3 us      6.6 us      3.7 us      <= 20 us
drop across R_B                          404 mV      236 mV      421 mV      >= 100 mV
=======================================  ==========  ==========  ==========  ============

The offset loop's phase margin is lowest at ff_wcs (70 degrees), where the fast OTA and correction
mirror raise the crossing while the wcs rhigh lowers the output low-pass and mirror poles. The
stretch rows for R_in at the band edge are missed here too, at 63 to 108 ohm.
