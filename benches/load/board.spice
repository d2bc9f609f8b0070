.include channel.spice

vdd vddb 0 {vdd}
vdda vddab 0 {vdda}

.include settings.spice

xrig inb inn_b padp padn mod0 mod1 mod2 bias0 bias1 bias2 eq0 eq1 vddb vddab channel
