* ==============================================================================
* benches/rate.spice   the detector fed with a burst of coincident pairs
* ==============================================================================

* Both inputs rise together pairs times from t_first, one period apart, each
* pulse t_w wide at half supply. t_first = 1 s leaves them idle.
.param t_rst=1n t_first=7n t_period=20n t_w=1n t_s=30p pairs=20 dvtau=0
.csparam vsupply = {vdd}

* ------------------------------------------------------------------ supplies
vdd   vdd   0     {vdd}
iref  vdd   iref  1u
vtau  vtau  0     {vdd/2 + dvtau}
vrst  rst   0     pwl(0 {vdd} {t_rst} {vdd} {t_rst+t_s} 0)

* ------------------------------------------------------------------ detector
va    ina   0     pulse(0 {vdd} {t_first} {t_s} {t_s} {t_w-t_s} {t_period} {pairs})
vb    inb   0     pulse(0 {vdd} {t_first} {t_s} {t_s} {t_w-t_s} {t_period} {pairs})
Xdut  ina   inb   out   rst   iref  vtau  vdd   0   coincidence
Cl    out   0     20f
