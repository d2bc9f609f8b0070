saadrv modulation: settled laser current at +/-100 mV DC at the pads, 2 mA and 8 mA modulation, 4 mA bias
.param modcode=1 biascode=2 eqcode=0
.include load/board.spice

* DC-coupled source, 50 ohm per side, common mode moved to the corner's VCM below
vsp srcp 0 dc 1.25
vsn srcn 0 dc 1.25
rsp srcp inb 50
rsn srcn inn_b 50

.control
save v.xrig.xlaser.vlaser#branch padp padn xrig.xdut.vcm xrig.xdut.gatep xrig.xdut.gaten xrig.xdut.xout.dummys
op
let value = v(xrig.xdut.vcm)
set vcm = $&value

* EMF for +/-100 mV at the pads: the termination divides linearly, so one trial sets the scale
let value = $vcm + 0.1
set emf_high = $&value
let value = $vcm - 0.1
set emf_low = $&value
alter vsp dc = $emf_high
alter vsn dc = $emf_low
op
let value = 0.1*0.1/v(padp,padn)
set half = $&value
let value = $vcm + $half
set emf_high = $&value
let value = $vcm - $half
set emf_low = $&value

* 2 mA setting
alter vsp dc = $emf_high
alter vsn dc = $emf_low
op
let value = 1000*v(padp,padn)
set pad_plus = $&value
let value = (v(xrig.xdut.gatep) + v(xrig.xdut.gaten))/2
set gate_cm = $&value
let value = i(v.xrig.xlaser.vlaser)
set laser_plus = $&value
let value = v(xrig.xdut.xout.dummys)
set off_drain = $&value
alter vsp dc = $emf_low
alter vsn dc = $emf_high
op
let value = 1000*v(padp,padn)
set pad_minus = $&value
let value = 1000*($laser_plus - i(v.xrig.xlaser.vlaser))
set diff2 = $&value

* 8 mA setting
alterparam modcode=7
reset
alter vsp dc = $emf_high
alter vsn dc = $emf_low
op
let value = i(v.xrig.xlaser.vlaser)
set laser_plus = $&value
alter vsp dc = $emf_low
alter vsn dc = $emf_high
op
let value = 1000*($laser_plus - i(v.xrig.xlaser.vlaser))
set diff8 = $&value

* signed difference, so a swapped polarity reads 200 %
let error2_pct = 100*abs($diff2 - 2)/2
let error8_pct = 100*abs($diff8 - 8)/8
echo "error2_pct = $&error2_pct"
echo "error8_pct = $&error8_pct"
echo "diff2_ma = $diff2"
echo "diff8_ma = $diff8"
echo "pad_plus_mv = $pad_plus"
echo "pad_minus_mv = $pad_minus"
echo "gate_cm_v = $gate_cm"
echo "vcm_v = $vcm"
echo "off_drain_v = $off_drain"
.endc
.end
