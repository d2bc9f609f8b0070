saadrv LA offset: input at the pads where the LA's differential output crosses zero, DC-coupled at VCM, at EQ codes 0 and 3
.param modcode=5 biascode=2 eqcode=0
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
save xrig.xdut.vcm padp padn xrig.xdut.gatep xrig.xdut.gaten vddb
op
let value = v(xrig.xdut.vcm)
set vcm_v = $&value
alter vcmsrc dc = $vcm_v
let high = v(vddb)
set high_v = $&high

* Three coarse points, then three fine ones about their crossing. The extracted blocks have a
* device a finger, and every point needs gmin stepping (1.3 s a point at tt), so the sweeps are
* kept short. The coarse span is about 4.5 times the offset sigma in EMF at code 0 (2.2 mV at the
* pads) and 5 times at code 3 (4.6 mV), where the LA is still linear, and a sample outside it
* fails its measure rather than reading zero. The fine span covers the coarse interpolation's
* error, which reached 0.1 mV at code 3 with 20 mV steps. The fine sweep stops half a step past
* its third point, because the bounds pass through printed values and a stop rounded low drops
* the last point, which lost the crossing at one code or the other in 12 of 50 samples.
foreach code 0 3
  if $code = 0
    alter veq0 dc = 0
    alter veq1 dc = 0
    dc vdiff -20m 20m 20m
    set half_span = 0.5m
  else
    alter veq0 dc = $high_v
    alter veq1 dc = $high_v
    dc vdiff -45m 45m 45m
    set half_span = 1m
  end
  let out = v(xrig.xdut.gatep) - v(xrig.xdut.gaten)
  meas dc coarse when out=0 cross=1
  let start = coarse - $half_span
  let stop = coarse + 1.5*$half_span
  let step = $half_span
  set fine_start = $&start
  set fine_stop = $&stop
  set fine_step = $&step
  dc vdiff $fine_start $fine_stop $fine_step
  let out = v(xrig.xdut.gatep) - v(xrig.xdut.gaten)
  let pad = v(padp) - v(padn)
  meas dc pad_at_zero find pad when out=0 cross=1
  let offset_mv = 1000*pad_at_zero
  if $code = 0
    echo "offset_mv = $&offset_mv"
  else
    echo "offset3_mv = $&offset_mv"
  end
end
.endc
.end
