saadrv LA offset: input at the pads where the LA's differential output crosses zero, DC-coupled at VCM
.param modcode=5 biascode=2
.include load/board.spice

* DC-COUPLED SOURCE, 50 OHM PER SIDE
* vdiff is the differential EMF, split about vcmsrc. vcmsrc is moved to the corner's VCM below.
vcmsrc srccm 0 dc 1.25
vdiff diff 0 dc 0
esp srcp srccm diff 0 0.5
esn srcn srccm diff 0 -0.5
rsp srcp inb 50
rsn srcn inn_b 50

.control
save xrig.xdut.vcm padp padn xrig.xdut.gatep xrig.xdut.gaten
op
let value = v(xrig.xdut.vcm)
set vcm_v = $&value
alter vcmsrc dc = $vcm_v

* Coarse sweep, then a fine one around its crossing. The extracted blocks have a device a
* finger, and every point needs gmin stepping (1.3 s a point at tt), so the sweeps are kept
* short. The coarse one spans about 15 times the offset sigma, where the LA is still linear, and a
* sample outside it fails its measure rather than reading zero.
dc vdiff -15m 15m 5m
let out = v(xrig.xdut.gatep) - v(xrig.xdut.gaten)
meas dc coarse when out=0 cross=1
let start = coarse - 0.2m
let stop = coarse + 0.2m
set fine_start = $&start
set fine_stop = $&stop
dc vdiff $fine_start $fine_stop 100u
let out = v(xrig.xdut.gatep) - v(xrig.xdut.gaten)
let pad = v(padp) - v(padn)
meas dc pad_at_zero find pad when out=0 cross=1
let offset_mv = 1000*pad_at_zero
echo "offset_mv = $&offset_mv"
.endc
.end
