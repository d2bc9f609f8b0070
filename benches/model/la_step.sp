saadrv model LA step: 200 mVpp at the pads, one rise and one fall, output-pair gates
.param modcode=5 biascode=2 eqcode=0
.include ../load/board.spice

* SOURCE
* 50 ohm per side, AC coupled as in the eye bench, 100 ps edges. The data starts from 0 V,
* so the coupling capacitors hold no offset from the operating point.
vemfp emfp 0 pwl(0 0 0.95n 0 1.05n -0.1 3.95n -0.1 4.05n 0.1 7.95n 0.1 8.05n -0.1)
vemfn emfn 0 pwl(0 0 0.95n 0 1.05n 0.1 3.95n 0.1 4.05n -0.1 7.95n -0.1 8.05n 0.1)
rsp emfp coupp 50
rsn emfn coupn 50
ccp coupp inb 100n
ccn coupn inn_b 100n

.control
save padp padn xrig.xdut.gatep xrig.xdut.gaten
op
let gate_cm = (v(xrig.xdut.gatep) + v(xrig.xdut.gaten))/2
echo "gate_cm_v = $&gate_cm"
* The fit reads nothing after the fall at 8 ns has settled, so the run stops 1 ns after it.
tran 1p 9n 0 1p
set wr_singlescale
set wr_vecnames
wrdata step.dat v(padp,padn) v(xrig.xdut.gatep,xrig.xdut.gaten)
.endc
.end
