saadrv outcap: small-signal capacitance at OUT, 6 mA modulation and 4 mA bias, inp high
.include ../spice/output_stage.spice
.include ../spice/current_dac.spice
.include ../spice/bias_gen.spice
.include ../spice/wire_loads.spice
.include load/bondpad.spice
.include load/iref.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}
xiref vdd iref 0 iref_source

* SETTINGS
* Modulation code 5 (6 mA), bias code 2 (4 mA), gates held with inp high
vmod0 mod0 0 {vdd}
vmod1 mod1 0 0
vmod2 mod2 0 {vdd}
vbias0 bias0 0 0
vbias1 bias1 0 {vdd}
vbias2 bias2 0 0
vinp inp 0 1.45
vinn inn 0 0.95

* DUT
xbias iref nbias ndac ncasc vcasc vdd vdda 0 bias_gen
xmoddac tail 0 tail0 tail1 tail2 mod0 mod1 mod2 0 ndac ncasc vdd 0 current_dac
xbiasdac ibias ibias ibias ibias ibias bias0 bias1 bias2 vdd ndac ncasc vdd 0 current_dac
xout inp inn out tail tail0 tail1 tail2 mod0 mod1 mod2 ibias ndac vcasc vdd vdda 0 output_stage

* RUNS BETWEEN THE BLOCKS
* The gate runs sit on the held inputs and change nothing here.
xwout inp inn out tail tail0 tail1 tail2 ibias 0 output_wires
xwbias nbias ndac ncasc vcasc 0 bias_wires

* OUT PAD
* The pad's 100 fF only. The wire end is left open, so OUT is driven directly.
xpad padwire out 0 bondpad

* OUT held at VDDA minus the VCSEL drop at 10 mA (1.6 V knee, 60 mV, 0.5 V on 50 ohm)
vout out 0 dc {vdda-2.16} ac 1

.control
ac lin 1 2e9 2e9
let c_out_pf = imag(-i(vout))/(2*pi*2e9)*1e12
print c_out_pf
.endc
.end
