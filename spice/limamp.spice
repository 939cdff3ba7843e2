* Limiting amplifier
* lapl and lanl are the inputs of the offset loop. The lane joins them to lap and lan, so that a
* bench can open the loop there.
.subckt limamp vdd vss inp inn lap lan lapl lanl rng_h pd ibias_la

* power-down inverter
* minimum inverter, it drives only the series switches of the tails
XPDN pdb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XPDP pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* tail bias
* 5u/0.5u unit at the 50 uA reference, the same unit as every tail
XMR ibias_la ibias_la vss vss sg13_lv_nmos w=5u l=0.5u ng=1
* Four units with about 1.1 kohm of rppd under them carry delta-VGS over R_W, about 65 uA at tt.
* The current rises with temperature and falls as rppd rises, so g_m R_F holds better than with a
* copy of the reference.
XMW pgate ibias_la degen vss sg13_lv_nmos w=20u l=0.5u ng=4
XRW degen vss vss rppd w=1u l=4u b=0 m=1
* long PMOS pair, 1:1, for a quiet copy into the tail diode
* At ss_hot its VSG leaves the ratio device 60 mV short of saturation. Widening it to 20u gave
* the margin back but raised the tails by 5 %, which then took it from the stage 3 tails.
XPD pgate pgate biassrc vdd sg13_lv_pmos w=8u l=1u ng=2
XPO vbtail pgate biassrc vdd sg13_lv_pmos w=8u l=1u ng=2
* power-down switch at the mirror's shared source; 4u drops a few mV at 130 uA
XPS biassrc pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
* one tail unit, so each tail is a whole number of units
XND vbtail vbtail vss vss sg13_lv_nmos w=5u l=0.5u ng=1

* stage 1 transconductor
* 20u at 0.61 mA a side, gm/Id near 9; the widest pair that keeps the input near 42 fF
XA1P x1n inp tail1a vss sg13_lv_nmos w=20u l=0.13u ng=5
XA1N x1p inn tail1a vss sg13_lv_nmos w=20u l=0.13u ng=5
* R_A1 about 265 ohm drops 0.2 V with the correction pair's 0.13 mA a side
XRA1P vdd x1p vss rppd w=3u l=2.8u b=0 m=1
XRA1N vdd x1n vss rppd w=3u l=2.8u b=0 m=1
* 20 units, 1.2 mA
XT1A tail1am vbtail vss vss sg13_lv_nmos w=100u l=0.5u ng=20
* series power-down switch, half the tail's width
XS1A tail1a pdb tail1am vss sg13_lv_nmos w=50u l=0.13u ng=12

* stage 1 feedback pair
* 14u at 0.43 mA a side, the current density of the transconductor
XB1P y1p x1n tail1b vss sg13_lv_nmos w=14u l=0.13u ng=4
XB1N y1n x1p tail1b vss sg13_lv_nmos w=14u l=0.13u ng=4
* R_B about 440 ohm drops 0.2 V, so the next pair's tail keeps its margin at ss_cold
XRB1P vdd y1p vss rppd w=2u l=3.12u b=0 m=1
XRB1N vdd y1n vss rppd w=2u l=3.12u b=0 m=1
* 14 units, 0.85 mA
XT1B tail1bm vbtail vss vss sg13_lv_nmos w=70u l=0.5u ng=14
* series power-down switch, half the tail's width
XS1B tail1b pdb tail1bm vss sg13_lv_nmos w=35u l=0.13u ng=9

* stage 1 feedback resistors
* R_F about 7.5 kohm sets range H
XRF1P y1p x1n vss rppd w=0.5u l=14.32u b=0 m=1
XRF1N y1n x1p vss rppd w=0.5u l=14.32u b=0 m=1
* The leg, about 2.7 kohm with its switch, brings R_F to about 2.1 kohm in range L.
XRL1P y1p leg1p vss rppd w=0.5u l=4.92u b=0 m=1
XRL1N y1n leg1n vss rppd w=0.5u l=4.92u b=0 m=1
* PMOS switch, on when rng_h is low; a wider one loaded x1 more than its resistance gave back
XSW1P leg1p rng_h x1n vdd sg13_lv_pmos w=2u l=0.13u ng=1
XSW1N leg1n rng_h x1p vdd sg13_lv_pmos w=2u l=0.13u ng=1

* stage 2 transconductor
* 16u at 0.49 mA a side, the density of stage 1
XA2P x2n y1p tail2a vss sg13_lv_nmos w=16u l=0.13u ng=4
XA2N x2p y1n tail2a vss sg13_lv_nmos w=16u l=0.13u ng=4
* R_A about 385 ohm, a 0.2 V drop
XRA2P vdd x2p vss rppd w=3u l=4.18u b=0 m=1
XRA2N vdd x2n vss rppd w=3u l=4.18u b=0 m=1
* 16 units, 0.98 mA
XT2A tail2am vbtail vss vss sg13_lv_nmos w=80u l=0.5u ng=16
* series power-down switch, half the tail's width
XS2A tail2a pdb tail2am vss sg13_lv_nmos w=40u l=0.13u ng=10

* stage 2 feedback pair
* as in stage 1
XB2P y2p x2n tail2b vss sg13_lv_nmos w=14u l=0.13u ng=4
XB2N y2n x2p tail2b vss sg13_lv_nmos w=14u l=0.13u ng=4
XRB2P vdd y2p vss rppd w=2u l=3.12u b=0 m=1
XRB2N vdd y2n vss rppd w=2u l=3.12u b=0 m=1
XT2B tail2bm vbtail vss vss sg13_lv_nmos w=70u l=0.5u ng=14
XS2B tail2b pdb tail2bm vss sg13_lv_nmos w=35u l=0.13u ng=9

* stage 2 feedback resistors
* the values of stage 1
XRF2P y2p x2n vss rppd w=0.5u l=14.32u b=0 m=1
XRF2N y2n x2p vss rppd w=0.5u l=14.32u b=0 m=1
XRL2P y2p leg2p vss rppd w=0.5u l=4.92u b=0 m=1
XRL2N y2n leg2n vss rppd w=0.5u l=4.92u b=0 m=1
XSW2P leg2p rng_h x2n vdd sg13_lv_pmos w=2u l=0.13u ng=1
XSW2N leg2n rng_h x2p vdd sg13_lv_pmos w=2u l=0.13u ng=1

* stage 3 transconductor
* as in stage 2
XA3P x3n y2p tail3a vss sg13_lv_nmos w=16u l=0.13u ng=4
XA3N x3p y2n tail3a vss sg13_lv_nmos w=16u l=0.13u ng=4
XRA3P vdd x3p vss rppd w=3u l=4.18u b=0 m=1
XRA3N vdd x3n vss rppd w=3u l=4.18u b=0 m=1
XT3A tail3am vbtail vss vss sg13_lv_nmos w=80u l=0.5u ng=16
XS3A tail3a pdb tail3am vss sg13_lv_nmos w=40u l=0.13u ng=10

* stage 3 output pair
* 20u at 0.61 mA a side for the 50 fF slicer load
XB3P lap x3n tail3b vss sg13_lv_nmos w=20u l=0.13u ng=5
XB3N lan x3p tail3b vss sg13_lv_nmos w=20u l=0.13u ng=5
* R_B3 about 615 ohm drops 0.35 V. The lower output common mode, about 0.85 V, gives the OTA pair
* below it room for its drains; with a 0.2 V drop the pair sat at the edge of triode and the loop
* gain stayed near 20.
XRB3P vdd lap vss rppd w=2u l=4.48u b=0 m=1
XRB3N vdd lan vss rppd w=2u l=4.48u b=0 m=1
* 20 units, 1.2 mA
XT3B tail3bm vbtail vss vss sg13_lv_nmos w=100u l=0.5u ng=20
* series power-down switch, half the tail's width
XS3B tail3b pdb tail3bm vss sg13_lv_nmos w=50u l=0.13u ng=12

* stage 3 feedback resistors
* half the resistance of stage 1 for the wider output pair: 3.75 kohm, and 1.1 kohm in range L
XRF3P lap x3n vss rppd w=0.5u l=7.03u b=0 m=1
XRF3N lan x3p vss rppd w=0.5u l=7.03u b=0 m=1
XRL3P lap leg3p vss rppd w=0.5u l=2.08u b=0 m=1
XRL3N lan leg3n vss rppd w=0.5u l=2.08u b=0 m=1
XSW3P leg3p rng_h x3n vdd sg13_lv_pmos w=2u l=0.13u ng=1
XSW3N leg3n rng_h x3p vdd sg13_lv_pmos w=2u l=0.13u ng=1

* offset loop low-pass
* About 27 kohm, with the OTA gate and 150 fF a pole near 2 MHz. It loads lap and lan by 2 %
* in band and keeps the OTA's 2.6 pF gates off them.
XRLPP lapl sensep vss rhigh w=0.5u l=10u b=0 m=1
XRLPN lanl sensen vss rhigh w=0.5u l=10u b=0 m=1
XCLPP sensep vss cap_cmim w=10u l=10u
XCLPN sensen vss cap_cmim w=10u l=10u

* OTA input pair
* 336 um^2 each, fourteen times the front end's OTA pair, for the 2.5 mV offset row.
* L = 8u for output resistance: at L = 1u the pair's gds held the loop gain near 50.
XOP mirror sensep otatail vss sg13_lv_nmos w=42u l=8u ng=2
XON ota sensen otatail vss sg13_lv_nmos w=42u l=8u ng=2

* OTA mirror load
* 1120 um^2, wide for a low VSG, which the pair's drains need under a 0.85 V input. L = 2u doubles
* the OTA's gain, whose finite value leaves part of the correction's swing at its input as offset.
XOM1 mirror mirror vdd vdd sg13_lv_pmos w=560u l=2u ng=56
XOM2 ota mirror vdd vdd sg13_lv_pmos w=560u l=2u ng=56

* OTA tail
* long and narrow for about 0.6 uA; at l = 8u, 0.45 uA lowered the loop gain and the offset grew
XOT otatailm vbtail vss vss sg13_lv_nmos w=0.3u l=6u ng=1
* power-down switch in series; 1u drops a few mV at 0.6 uA
XOS otatail pdb otatailm vss sg13_lv_nmos w=1u l=0.13u ng=1

* integrator
* 12.7 pF, for a low corner under 1 MHz at ff_cold, where 9.6 pF gave 1.15 MHz
* It returns to vdd, so that the correction pair's gate follows the supply as the mirror node does.
XCI ota vdd cap_cmim w=92u l=92u

* correction pair
* The pair shares the first stage's loads. At balance ota equals mirror, so it injects no
* systematic offset. 24u at 0.13 mA a side covers the front end's 11 mV and the stage's own offset
* with about half the OTA swing that 12u needed, and so half the residual offset.
XXP x1p ota auxtail vss sg13_lv_nmos w=24u l=0.13u ng=2
XXN x1n mirror auxtail vss sg13_lv_nmos w=24u l=0.13u ng=2
* About 0.27 mA. One 16u finger: as four 4u fingers it carried a fifth less and the loop gain fell
* from 102 to 80.
XXT auxtailm vbtail vss vss sg13_lv_nmos w=16u l=0.5u ng=1
* the width of the pair, so the switch leaves the tail its margin at ss_cold
XXS auxtail pdb auxtailm vss sg13_lv_nmos w=12u l=0.13u ng=1
.ends limamp
