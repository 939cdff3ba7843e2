Crossing corners
================

The sign-off corners move process, supply, temperature and passives together. The crossings below
pull them apart, so that a block which depends on one of them alone is seen. You can repeat the runs
with ``make crossings``, which simulates the benches ac_h, ac_l, noise_h, offset_h, stab_rgc,
stab_loop, headroom and startup with nominal devices, the drawn core extracted and the other blocks
on the schematic. They are not part of CI. The slow and cold crossing is the sign-off corner
ss_cold.

============  =======  ========  ======  ==========
crossing      process  supply    temp    passives
============  =======  ========  ======  ==========
ff_hot_low    ff       1.14 V    85 C    bcs
ss_bcs        ss       1.14 V    85 C    bcs
ff_wcs        ff       1.26 V    -20 C   wcs
============  =======  ========  ======  ==========

Every binding row that these benches feed is met at every crossing. The figures below come from
``make crossings`` on this revision, with the drawn ``tia_core`` extracted and the other blocks on the
schematic, nominal devices. The offset rows need mismatch samples and were not judged here.

=======================================  ==========  ==========  ==========  ============
row                                      ff_hot_low  ss_bcs      ff_wcs      limit
=======================================  ==========  ==========  ==========  ============
transimpedance, range H                  49.4 dBohm  49.2 dBohm  53.5 dBohm  >= 46 dBohm
bandwidth, range H                       3.30 GHz    2.99 GHz    3.07 GHz    >= 2.0 GHz
transimpedance, range L                  43.8 dBohm  43.8 dBohm  47.8 dBohm  >= 40 dBohm
bandwidth, range L                       4.47 GHz    3.92 GHz    4.68 GHz    >= 3.5 GHz
noise, range H                           0.98 uA     1.00 uA     0.76 uA     <= 1.6 uA
saturation margin                        76.7 mV     81.2 mV     174.7 mV    >= 50 mV
booster loop phase margin                77.0 deg    85.8 deg    69.0 deg    >= 45 deg
offset loop phase margin                 86.6 deg    87.4 deg    70.5 deg    >= 60 deg
offset loop low corner                   0.12 MHz    0.09 MHz    0.27 MHz    <= 1 MHz
start-up                                 7.5 us      8.8 us      5.0 us      <= 20 us
drop across R_B                          402 mV      235 mV      420 mV      >= 100 mV
=======================================  ==========  ==========  ==========  ============

The saturation margin is now taken at 0 and 250 uA of DC photocurrent. An earlier sizing of the
offset loop's OTA left its output side 44.7 mV above saturation at ss_bcs with 250 uA, and the design
notes give the change that mended it. The offset loop's phase margin is lowest at ff_wcs (70.5
degrees), where the fast OTA and correction mirror raise the crossing while the wcs rhigh lowers the
output low-pass and mirror poles. The stretch rows for R_in at the band edge are missed here too, at
64 to 107 ohm.

The tables of the last run, with its command and date, are on the page Crossing corner record, which
``make crossings`` writes.
