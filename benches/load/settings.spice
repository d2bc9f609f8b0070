* SETTINGS PINS FROM MODCODE, BIASCODE AND EQCODE
vmod0 mod0 0 {vdd*(modcode - 2*floor(modcode/2))}
vmod1 mod1 0 {vdd*(floor(modcode/2) - 2*floor(modcode/4))}
vmod2 mod2 0 {vdd*floor(modcode/4)}
vbias0 bias0 0 {vdd*(biascode - 2*floor(biascode/2))}
vbias1 bias1 0 {vdd*(floor(biascode/2) - 2*floor(biascode/4))}
vbias2 bias2 0 {vdd*floor(biascode/4)}
veq0 eq0 0 {vdd*(eqcode - 2*floor(eqcode/2))}
veq1 eq1 0 {vdd*floor(eqcode/2)}
