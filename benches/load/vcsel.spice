.subckt vcsel anode cathode
rs anode junction 50
cj junction cathode 0.3p
vlaser junction knee 0     $ laser current, the knee's alone: i(v.XNAME.vlaser)

* 1.6 V knee at 1 mA, 26 mV per e-fold at every temperature
* The exponential is held linear above 5 e-folds (148 mA), so Newton steps cannot overflow.
bknee knee cathode i = 1m*(exp(min((v(knee,cathode)-1.6)/26m, 5)) + max((v(knee,cathode)-1.6)/26m - 5, 0)*exp(5))
gleak knee cathode knee cathode 1n
.ends vcsel
