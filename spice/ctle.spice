.subckt ctle inp inn outp outn pk0p pk0n cm0 eq0 eq1 nbias vdd vss

* INPUT PAIR
* 2 mA a side at gm/Id near 12, set from three numbers together: VDD power at tt and 8 mA (26.4 of
* 27 mW), the code 0 gain and bandwidth to the gates (20.5 dB and 2.05 GHz at ss, four blocks
* extracted) and the offset sigma at code 3 (4.05 of 5 mV).
xm1p outn inp sp vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
xm1n outp inn sn vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24

* SPLIT TAILS
xmtp sp nbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=32    $ 8x the nbias diode
xmtn sn nbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=32

* LOADS
* 45 ohm a side under a 1.5 nH spiral, so the pole of stage 1's 0.8 pF sits past 5 GHz and the
* extracted LA keeps about 2 GHz at ss. The gain at code 0 is near 0 dB on purpose: 62 ohm gave
* 2.8 dB more at ss_cold, the LA then swung the output-pair gates harder, and the 1 mA eye fell
* from 71 to 63 %. Each load is ten 450 ohm segments: one 11 um2 load resistor gave 3.7 mV of
* offset at code 0 and 17 mV at code 3 on one mismatch sample.
xrlp0 pk0p outp vss sky130_fd_pr__res_high_po w=5.73 l=6.62
xrlp1 pk0p outp vss sky130_fd_pr__res_high_po w=5.73 l=6.62
xrlp2 pk0p outp vss sky130_fd_pr__res_high_po w=5.73 l=6.62
xrlp3 pk0p outp vss sky130_fd_pr__res_high_po w=5.73 l=6.62
xrlp4 pk0p outp vss sky130_fd_pr__res_high_po w=5.73 l=6.62
xrlp5 pk0p outp vss sky130_fd_pr__res_high_po w=5.73 l=6.62
xrlp6 pk0p outp vss sky130_fd_pr__res_high_po w=5.73 l=6.62
xrlp7 pk0p outp vss sky130_fd_pr__res_high_po w=5.73 l=6.62
xrlp8 pk0p outp vss sky130_fd_pr__res_high_po w=5.73 l=6.62
xrlp9 pk0p outp vss sky130_fd_pr__res_high_po w=5.73 l=6.62
xrln0 pk0n outn vss sky130_fd_pr__res_high_po w=5.73 l=6.62
xrln1 pk0n outn vss sky130_fd_pr__res_high_po w=5.73 l=6.62
xrln2 pk0n outn vss sky130_fd_pr__res_high_po w=5.73 l=6.62
xrln3 pk0n outn vss sky130_fd_pr__res_high_po w=5.73 l=6.62
xrln4 pk0n outn vss sky130_fd_pr__res_high_po w=5.73 l=6.62
xrln5 pk0n outn vss sky130_fd_pr__res_high_po w=5.73 l=6.62
xrln6 pk0n outn vss sky130_fd_pr__res_high_po w=5.73 l=6.62
xrln7 pk0n outn vss sky130_fd_pr__res_high_po w=5.73 l=6.62
xrln8 pk0n outn vss sky130_fd_pr__res_high_po w=5.73 l=6.62
xrln9 pk0n outn vss sky130_fd_pr__res_high_po w=5.73 l=6.62

* Common-mode drop. The tails copy (VDD - Vgs)/R_ref, so the output common mode follows the
* nbias diode's Vgs like the LA's cm2 and sits near stage 1's old input common mode (1.25 V).
xrcma vdd cm0 vss sky130_fd_pr__res_high_po w=5.73 l=2.43    $ two 211 ohm segments, 106 ohm
xrcmb vdd cm0 vss sky130_fd_pr__res_high_po w=5.73 l=2.43

* DEGENERATION RESISTORS
* Code 3 leaves r3 alone (200 ohm, 1 + gm Rs/2 near 3.3). Code 1 adds ra across it (117 ohm) and
* code 2 rb (145 ohm), each through a switch on an inverted bit, and code 0 shorts the sources.
* Each arm is split about its switch, so the switch sits at the sources' common mode. Rs and the
* unit capacitance were set for the least jitter through the board traces, not for the most boost.
xr3p sp m3 vss sky130_fd_pr__res_high_po w=5.73 l=0.51    $ 0.5 is the generator's least length, whose cell fails DRC
xr3n m3 sn vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrapa sp ma vss sky130_fd_pr__res_high_po w=5.73 l=3.36    $ two 264 ohm segments a half
xrapb sp ma vss sky130_fd_pr__res_high_po w=5.73 l=3.36
xrana mb sn vss sky130_fd_pr__res_high_po w=5.73 l=3.36
xranb mb sn vss sky130_fd_pr__res_high_po w=5.73 l=3.36
xsa ma eq1b mb vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4    $ on at codes 0 and 1
xrbp sp mc vss sky130_fd_pr__res_high_po w=5.73 l=3.13
xrbn md sn vss sky130_fd_pr__res_high_po w=5.73 l=3.13
xsb mc eq0b md vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4    $ on at codes 0 and 2

* Code 0 short, 12 ohm in all against 2/gm of 85 ohm
xshort0 sp eq0b mshort vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16
xshort1 mshort eq1b sn vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16

* SWITCHED CAPACITORS
* Three equal units a side, one on EQ0 and two on EQ1, each 2 pF to a switch on vss (1 pF across
* the sources). The switch's 7 ohm is well below the unit's 62 ohm at 1.28 GHz.
xc0p sp k0p sky130_fd_pr__cap_mim_m3_1 w=20 l=50
xc0n sn k0n sky130_fd_pr__cap_mim_m3_1 w=20 l=50
xk0p k0p eq0 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8
xk0n k0n eq0 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8
xc1p sp k1p sky130_fd_pr__cap_mim_m3_1 w=20 l=50
xc1n sn k1n sky130_fd_pr__cap_mim_m3_1 w=20 l=50
xk1p k1p eq1 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8
xk1n k1n eq1 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8
xc2p sp k2p sky130_fd_pr__cap_mim_m3_1 w=20 l=50
xc2n sn k2n sky130_fd_pr__cap_mim_m3_1 w=20 l=50
xk2p k2p eq1 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8
xk2n k2n eq1 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8

* BIT INVERTERS
xi0p eq0b eq0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xi0n eq0b eq0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xi1p eq1b eq1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xi1n eq1b eq1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends ctle
