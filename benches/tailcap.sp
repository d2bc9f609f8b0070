saadrv tailcap: capacitance on the on tails at 2 GHz, 1 mA and 8 mA modulation, 4 mA bias, inp high
.param modcode=0 biascode=2 eqcode=0
.include ../spice/output_stage.spice
.include ../spice/current_dac.spice
.include ../spice/bias_gen.spice
.include ../spice/wire_loads.spice
.include load/bondpad.spice
.include load/iref.spice
.include load/settings.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}
xiref vdd iref 0 iref_source

* GATES AND OUT
* Gates held with inp high, OUT held at VDDA minus the VCSEL drop at 10 mA
vinp inp 0 1.45
vinn inn 0 0.95
vout out 0 {vdda-2.16}

* DUT
xbias iref nbias ndac ncasc vcasc vdd vdda 0 bias_gen
xmoddac tail 0 tail0 tail1 tail2 mod0 mod1 mod2 0 ndac ncasc vdd 0 current_dac
xbiasdac ibias ibias ibias ibias ibias bias0 bias1 bias2 vdd ndac ncasc vdd 0 current_dac
xout inp inn out tail tail0 tail1 tail2 mod0 mod1 mod2 ibias ndac vcasc vdd vdda 0 output_stage
xwout inp inn out tail tail0 tail1 tail2 ibias 0 output_wires
xwbias nbias ndac ncasc vcasc 0 bias_wires

* TAIL PROBES
* A 1 F coupling leaves each tail's operating point to the circuit and puts the probe's 1 V on
* it at 2 GHz. Only the probes of on segments are driven.
vprobe probe 0 dc 0 ac 1
vprobe0 probe0 0 dc 0 ac {modcode - 2*floor(modcode/2)}
vprobe1 probe1 0 dc 0 ac {floor(modcode/2) - 2*floor(modcode/4)}
vprobe2 probe2 0 dc 0 ac {floor(modcode/4)}
cprobe probe tail 1
cprobe0 probe0 tail0 1
cprobe1 probe1 tail1 1
cprobe2 probe2 tail2 1

.control
foreach code 0 7
  alterparam modcode=$code
  reset
  op
  let value = v(tail)
  set tail_v = $&value
  ac lin 1 2e9 2e9
  let c = imag(-i(vprobe) - i(vprobe0) - i(vprobe1) - i(vprobe2))/(2*pi*2e9)
  let current = $code + 1
  let c_pf = 1e12*c
  * charge that a 0.3 V dip moves, against what the setting carries in a UI at 2.56 Gb/s
  let dip_share = c*0.3/(current*1e-3/2.56e9)
  echo "c_tail_code{$code}_pf = $&c_pf"
  echo "dip_share_code{$code} = $&dip_share"
  echo "tail_code{$code}_v = $tail_v"
end
.endc
.end
