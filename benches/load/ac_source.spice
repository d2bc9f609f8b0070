* AC-COUPLED SOURCE, 1 V DIFFERENTIAL EMF, 50 OHM PER SIDE
vnoise srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac 0.5 180
rsp srcp coupp 50
rsn srcn coupn 50
ccp coupp inb 100n
ccn coupn inn_b 100n
