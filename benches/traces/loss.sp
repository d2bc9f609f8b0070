saadrv trace loss: both board traces side by side, 50 ohm each side at both ends, 1 V differential EMF
.include ../load/trace.spice

* 6 DB TRACE
vsrc6p src6p 0 dc 0 ac 0.5
vsrc6n src6n 0 dc 0 ac 0.5 180
rsrc6p src6p in6p 50
rsrc6n src6n in6n 50
xtrace6 in6p in6n out6p out6n 0 trace_6db
rload6p out6p 0 50
rload6n out6n 0 50

* 12 DB TRACE
vsrc12p src12p 0 dc 0 ac 0.5
vsrc12n src12n 0 dc 0 ac 0.5 180
rsrc12p src12p in12p 50
rsrc12n src12n in12n 50
xtrace12 in12p in12n out12p out12n 0 trace_12db
rload12p out12p 0 50
rload12n out12n 0 50

.control
* Keep 200 points a decade: at 5 GHz the phase of the 12 dB trace turns by 1.5 rad a point,
* and cph loses count of the turns past pi.
ac dec 200 10meg 5g

* S21 against the EMF
let s21_6 = 2*v(out6p,out6n)/v(src6p,src6n)
let s21_12 = 2*v(out12p,out12n)/v(src12p,src12n)
let loss6 = -db(s21_6)
let loss12 = -db(s21_12)
let delay6 = -deriv(cph(s21_6))/(2*pi)
let delay12 = -deriv(cph(s21_12))/(2*pi)

meas ac loss6_0g64 find loss6 at=0.64g
meas ac loss6_1g28 find loss6 at=1.28g
meas ac loss6_2g56 find loss6 at=2.56g
meas ac loss12_0g64 find loss12 at=0.64g
meas ac loss12_1g28 find loss12 at=1.28g
meas ac loss12_2g56 find loss12 at=2.56g
meas ac delay6_s find delay6 at=100meg
meas ac delay12_s find delay12 at=100meg
let delay6_ns = 1e9*delay6_s
let delay12_ns = 1e9*delay12_s

echo "loss6_0g64_db = $&loss6_0g64"
echo "loss6_1g28_db = $&loss6_1g28"
echo "loss6_2g56_db = $&loss6_2g56"
echo "loss12_0g64_db = $&loss12_0g64"
echo "loss12_1g28_db = $&loss12_1g28"
echo "loss12_2g56_db = $&loss12_2g56"
echo "delay6_ns = $&delay6_ns"
echo "delay12_ns = $&delay12_ns"
.endc
.end
