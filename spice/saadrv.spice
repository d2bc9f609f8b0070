.include wire_loads.spice
.include supply_decap.spice

.subckt saadrv inp inn out mod0 mod1 mod2 bias0 bias1 bias2 eq0 eq1 iref vdd vdda vss

* INPUT, EQUALISER AND LIMITING AMPLIFIER
xterm inp inn vcm vdd vss input_term
xctle inp inn ctlep ctlen pk0p pk0n cm0 eq0 eq1 nbias vdd vss ctle
xla ctlep ctlen gatep gaten pk1p pk1n cm2 pk2p pk2n nbias vdd vss la_core

* PEAKING INDUCTORS
* The stage 1 and stage 2 spirals grew from 3.50 and 1.83 nH to win back the bandwidth that the
* output pair's segment switches take at ss.
xl0p cm0 pk0p vss peaking_inductor turns=2.5 width=20 spacing=2 outer=210    $ 1.50 nH, 2.3 ohm at DC
xl0n cm0 pk0n vss peaking_inductor turns=2.5 width=20 spacing=2 outer=210
xl1p vdd pk1p vss peaking_inductor turns=3.5 width=18 spacing=2 outer=300    $ 4.63 nH, 5.2 ohm at DC, 0.62 pF to substrate
xl1n vdd pk1n vss peaking_inductor turns=3.5 width=18 spacing=2 outer=300
xl2p cm2 pk2p vss peaking_inductor turns=2.5 width=25 spacing=2 outer=280    $ 2.14 nH, 2.5 ohm at DC, 0.51 pF to substrate
xl2n cm2 pk2n vss peaking_inductor turns=2.5 width=25 spacing=2 outer=280

* OUTPUT STAGE AND DACS
xout gatep gaten out tail tail0 tail1 tail2 mod0 mod1 mod2 ibias ndac vcasc vdd vdda vss output_stage
* Each mod DAC group feeds its own pair segment, and the off spare unit's drain sits on vss, so it
* loads no tail. Every bias DAC group and the spare feed the OUT cascode source.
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
