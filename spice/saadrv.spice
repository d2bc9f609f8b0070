.include wire_loads.spice
.include supply_decap.spice

.subckt saadrv inp inn out mod0 mod1 mod2 bias0 bias1 bias2 eq0 eq1 iref vdd vdda vss

* INPUT, EQUALISER AND LIMITING AMPLIFIER
xterm inp inn vcm vdd vss input_term
xctle inp inn ctlep ctlen pk0p pk0n cm0 eq0 eq1 nbias vdd vss ctle
xla ctlep ctlen gatep gaten pk1p pk1n cm2 pk2p pk2n nbias vdd vss la_core

* PEAKING INDUCTORS
xl0p cm0 pk0p vss peaking_inductor turns=2.5 width=20 spacing=2 outer=210    $ 1.50 nH, 2.3 ohm at DC
xl0n cm0 pk0n vss peaking_inductor turns=2.5 width=20 spacing=2 outer=210
xl1p vdd pk1p vss peaking_inductor turns=3.5 width=18 spacing=2 outer=260    $ 3.50 nH, 4.3 ohm at DC, 0.52 pF to substrate
xl1n vdd pk1n vss peaking_inductor turns=3.5 width=18 spacing=2 outer=260
xl2p cm2 pk2p vss peaking_inductor turns=2.5 width=25 spacing=2 outer=258    $ 1.83 nH, 2.2 ohm at DC, 0.45 pF to substrate
xl2n cm2 pk2n vss peaking_inductor turns=2.5 width=25 spacing=2 outer=258

* OUTPUT STAGE AND DACS
xout gatep gaten out tail tail0 tail1 tail2 ibias ndac vcasc vdda vss output_stage
* Mod DAC: each group on its own pair segment; the spare unit is off and its drain sits on vss,
* so it loads no tail. Bias DAC: every group and the spare on the OUT cascode source.
xmod tail vss tail0 tail1 tail2 mod0 mod1 mod2 vss ndac ncasc vdd vss current_dac
xbias ibias ibias ibias ibias ibias bias0 bias1 bias2 vdd ndac ncasc vdd vss current_dac

* REFERENCES
xbias_gen iref nbias ndac ncasc vcasc vdd vdda vss bias_gen

* ESTIMATED WIRE LOADS BETWEEN BLOCKS
* The block benches include wire_loads.spice too, so these runs stay in every bench after a
* drawn block's own estimates give way to its extraction.
xwla inp inn ctlep ctlen pk0p pk0n cm0 pk1p pk1n pk2p pk2n cm2 vss la_wires
xwout gatep gaten out tail tail0 tail1 tail2 ibias vss output_wires
xwbias nbias ndac ncasc vcasc vss bias_wires

* SUPPLY DECOUPLING
xdecap vdd vdda vss supply_decap
.ends saadrv
