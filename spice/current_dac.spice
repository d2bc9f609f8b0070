.subckt current_dac outbase outspare out0 out1 out2 b0 b1 b2 spare ndac ncasc vdd vss

* BIT SWITCHES
* Each bit ties its unit gates to ndac or pulls them to vss. Switching the gates, not the
* drains, keeps a series switch out of the output compliance.
xinv0 b0n b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0p b0n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg0n ndac b0 gate0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg0p ndac b0n gate0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff0 gate0 b0n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xinv1 b1n b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1p b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg1n ndac b1 gate1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg1p ndac b1n gate1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff1 gate1 b1n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xinv2 b2n b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2p b2n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg2n ndac b2 gate2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg2p ndac b2n gate2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff2 gate2 b2n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The spare unit is switched like the bits, from a static level on its port: vdd in the bias
* DAC (2 mA at code 0), vss in the mod DAC (1 mA). With its gate tied straight to vss, the LA
* step transient at ss_cold made no progress in 10 minutes.
xinvspare sparen spare vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvsparep sparen spare vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgsparen ndac spare gatespare vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgsparep ndac sparen gatespare vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffspare gatespare sparen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* UNIT MIRRORS
* 1 mA each, 10x the bias_gen reference, L = 1 for matching. Six fingers of 60 um, because
* the extracted netlist has one device a finger and every channel run carries two DACs.
* ncasc holds the drains near 0.2 V, which keeps these saturated. With the drains at 0.1 V
* they sat in triode (gds near a third of gm), so a few mV on the drains moved the current
* and the DAC lost 1 % well above the cascodes' own Vdsat.
xbase mbase ndac vss vss sky130_fd_pr__nfet_01v8 w=360 l=1 nf=6 ad=52.2 as=69.6 pd=361.74 ps=482.32
xspare mspare gatespare vss vss sky130_fd_pr__nfet_01v8 w=360 l=1 nf=6 ad=52.2 as=69.6 pd=361.74 ps=482.32
xunit0 m0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=360 l=1 nf=6 ad=52.2 as=69.6 pd=361.74 ps=482.32
xunit1a m1a gate1 vss vss sky130_fd_pr__nfet_01v8 w=360 l=1 nf=6 ad=52.2 as=69.6 pd=361.74 ps=482.32
xunit1b m1b gate1 vss vss sky130_fd_pr__nfet_01v8 w=360 l=1 nf=6 ad=52.2 as=69.6 pd=361.74 ps=482.32
xunit2a m2a gate2 vss vss sky130_fd_pr__nfet_01v8 w=360 l=1 nf=6 ad=52.2 as=69.6 pd=361.74 ps=482.32
xunit2b m2b gate2 vss vss sky130_fd_pr__nfet_01v8 w=360 l=1 nf=6 ad=52.2 as=69.6 pd=361.74 ps=482.32
xunit2c m2c gate2 vss vss sky130_fd_pr__nfet_01v8 w=360 l=1 nf=6 ad=52.2 as=69.6 pd=361.74 ps=482.32
xunit2d m2d gate2 vss vss sky130_fd_pr__nfet_01v8 w=360 l=1 nf=6 ad=52.2 as=69.6 pd=361.74 ps=482.32

* UNIT CASCODES
* L = 0.18 lowers Vdsat at 1 mA without a wide device. Each group has its own output, so the mod
* DAC puts a group's drains on its own pair segment's tail only, and the bias DAC joins them all
* on the OUT cascode source. More width buys little compliance and costs eye height at ss.
xcbase outbase ncasc mbase vss sky130_fd_pr__nfet_01v8 w=168 l=0.18 nf=2 ad=25.2 as=49.56 pd=168.6 ps=337.18
xcspare outspare ncasc mspare vss sky130_fd_pr__nfet_01v8 w=168 l=0.18 nf=2 ad=25.2 as=49.56 pd=168.6 ps=337.18
xc0 out0 ncasc m0 vss sky130_fd_pr__nfet_01v8 w=168 l=0.18 nf=2 ad=25.2 as=49.56 pd=168.6 ps=337.18
xc1a out1 ncasc m1a vss sky130_fd_pr__nfet_01v8 w=168 l=0.18 nf=2 ad=25.2 as=49.56 pd=168.6 ps=337.18
xc1b out1 ncasc m1b vss sky130_fd_pr__nfet_01v8 w=168 l=0.18 nf=2 ad=25.2 as=49.56 pd=168.6 ps=337.18
xc2a out2 ncasc m2a vss sky130_fd_pr__nfet_01v8 w=168 l=0.18 nf=2 ad=25.2 as=49.56 pd=168.6 ps=337.18
xc2b out2 ncasc m2b vss sky130_fd_pr__nfet_01v8 w=168 l=0.18 nf=2 ad=25.2 as=49.56 pd=168.6 ps=337.18
xc2c out2 ncasc m2c vss sky130_fd_pr__nfet_01v8 w=168 l=0.18 nf=2 ad=25.2 as=49.56 pd=168.6 ps=337.18
xc2d out2 ncasc m2d vss sky130_fd_pr__nfet_01v8 w=168 l=0.18 nf=2 ad=25.2 as=49.56 pd=168.6 ps=337.18

.ends current_dac
