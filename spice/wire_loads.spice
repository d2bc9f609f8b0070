* LA RUNS
.subckt la_wires inp inn ctlep ctlen pk0p pk0n cm0 pk1p pk1n pk2p pk2n cm2 vss
cwinp inp vss 20f       $ pads to the termination and the equaliser
cwinn inn vss 20f
cwctlep ctlep vss 15f   $ equaliser to stage 1
cwctlen ctlen vss 15f
cwpk0p pk0p vss 15f     $ equaliser to its spirals
cwpk0n pk0n vss 15f
cwcm0 cm0 vss 10f
cwpk1p pk1p vss 15f     $ la_core to the spirals
cwpk1n pk1n vss 15f
cwpk2p pk2p vss 15f
cwpk2n pk2n vss 15f
cwcm2 cm2 vss 10f
.ends la_wires

* OUTPUT STAGE RUNS
.subckt output_wires gatep gaten out tail tail0 tail1 tail2 ibias vss
cwgatep gatep vss 20f   $ la_core to the output-pair gates
cwgaten gaten vss 20f
cwout out vss 23f       $ OUT to its pad, 200 um of 2.5 um metal3
cwtail tail vss 8f      $ mod DAC groups to their pair segments' tails, widths by current
cwtail0 tail0 vss 8f
cwtail1 tail1 vss 10f
cwtail2 tail2 vss 14f
cwibias ibias vss 20f   $ bias DAC to the OUT cascode source
.ends output_wires

* BIAS RUNS
.subckt bias_wires nbias ndac ncasc vcasc vss
cwnbias nbias vss 30f   $ to the LA tails
cwndac ndac vss 50f     $ to both DACs
cwncasc ncasc vss 50f   $ to both DACs, beside ndac
cwvcasc vcasc vss 30f   $ to the output cascode gates
.ends bias_wires
