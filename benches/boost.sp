saadrv equaliser boost: pads to the output-pair gates at the four EQ codes
.param modcode=5 biascode=2 eqcode=0
.include load/board.spice

.include load/ac_source.spice

.control
save padp padn xrig.xdut.gatep xrig.xdut.gaten vddb
op
let high = v(vddb)
set high_v = $&high
set wr_singlescale
set wr_vecnames

foreach index 0 1 2 3
  let level0 = ($index - 2*floor($index/2))*$high_v
  let level1 = floor($index/2)*$high_v
  set level0_v = $&level0
  set level1_v = $&level1
  alter veq0 dc = $level0_v
  alter veq1 dc = $level1_v
  ac dec 50 1meg 10g
  let gain_lin = mag(v(xrig.xdut.gatep, xrig.xdut.gaten)/v(padp, padn))
  meas ac low find gain_lin at=10meg
  meas ac nyquist find gain_lin at=1.28g
  let dc_db = 20*log10(low)
  let boost_db = 20*log10(nyquist/low)
  set boost{$index} = $&boost_db
  echo "dc{$index}_db = $&dc_db"
  echo "boost{$index}_db = $&boost_db"
  wrdata boost{$index}.dat gain_lin
end

* the smallest boost that a code adds over the one below
let steps = vector(3)
let steps[0] = $boost1 - $boost0
let steps[1] = $boost2 - $boost1
let steps[2] = $boost3 - $boost2
let step_min_db = vecmin(steps)
echo "step_min_db = $&step_min_db"
.endc
.end
