* stand-in detector for the share search
* ==============================================================================
* tests/cases/shares/standin_run.sp   bench of the stand-in detector
* ==============================================================================

.param vdd=1.8
.include cells.spice
.param t_first=0.5n t_a={t_first} t_b={t_first} t_w=1n t_wa={t_w} t_wb={t_w} t_s=30p
.param dvtau=0
.csparam vsupply = {vdd}
.csparam t_first = {t_first}
.csparam t_w     = {t_w}
.csparam dvtau   = {dvtau}

vdd   vdd   0     {vdd}
vtau  vtau  0     {vdd/2 + dvtau}
va    ina   0     pwl(0 0 {t_a} 0 {t_a+t_s} {vdd} {t_a+t_wa} {vdd} {t_a+t_wa+t_s} 0)
vb    inb   0     pwl(0 0 {t_b} 0 {t_b+t_s} {vdd} {t_b+t_wb} {vdd} {t_b+t_wb+t_s} 0)
Xdut  ina   inb   out   0   0   vtau  vdd   0   coincidence
Cl    out   0     20f

.control
echo "the control section is replaced"
.endc
.end
