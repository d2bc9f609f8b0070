saadrv model output stage: gate ramps through 10 ohm, DACs, bond wires and VCSEL as the load
.param modcode=5 biascode=2 eqcode=0 gate_cm=1.23 gate_half=0.65 gate_ramp=80p
.include ../load/bondpad.spice
.include ../load/vcsel.spice
.include ../load/iref.spice
.include ../load/settings.spice
.include ../../spice/output_stage.spice
.include ../../spice/current_dac.spice
.include ../../spice/bias_gen.spice
.include ../../spice/wire_loads.spice
.include ../../spice/supply_decap.spice

* OUTPUT STAGE, DACS AND REFERENCE
xout gatep gaten out tail tail0 tail1 tail2 mod0 mod1 mod2 ibias ndac vcasc vdd vdda vss output_stage
xmod tail vss tail0 tail1 tail2 mod0 mod1 mod2 vss ndac ncasc vdd vss current_dac
xbias ibias ibias ibias ibias ibias bias0 bias1 bias2 vdd ndac ncasc vdd vss current_dac
xbias_gen iref nbias ndac ncasc vcasc vdd vdda vss bias_gen
xwout gatep gaten out tail tail0 tail1 tail2 ibias vss output_wires
xwbias nbias ndac ncasc vcasc vss bias_wires
xdecap vdd vdda vss supply_decap

* SUPPLIES, REFERENCE AND LASER THROUGH BOND WIRES
vsupply supply 0 {vdd}
vanode anode_supply 0 {vdda}
xwvdd supply vdd vss bondpad
xwvdda anode_supply vdda vss bondpad
xwvss 0 vss vss bondpad
xiref supply iref vss iref_source
xwanode anode_supply anode 0 bondpad
xlaser anode cathode vcsel
xwout cathode out vss bondpad

* GATE DRIVE
* The 10 ohm source is far below the LA's output resistance, so the RC of the LA's load,
* which the LA's model already holds, is not counted twice.
vdrive drive 0 dc 0 pwl(0 {-gate_half} 2n {-gate_half} {2n + gate_ramp} {gate_half} 6n {gate_half} {6n + gate_ramp} {-gate_half})
bgatep sourcep 0 v = {gate_cm} + v(drive)/2
bgaten sourcen 0 v = {gate_cm} - v(drive)/2
rgatep sourcep gatep 10
rgaten sourcen gaten 10

.control
save v.xlaser.vlaser#branch drive
dc vdrive -0.8 0.8 0.01
set wr_singlescale
set wr_vecnames
wrdata transfer.dat i(v.xlaser.vlaser)
tran 1p 10n 0 1p
wrdata step.dat i(v.xlaser.vlaser) v(drive)
.endc
.end
