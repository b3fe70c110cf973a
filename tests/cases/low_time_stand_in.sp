pulse_gen stand-in for the low-time search
* ==============================================================================
* tests/cases/low_time_stand_in.sp   behavioural one-shot with a known least gap
* ==============================================================================

.param vdd=1.8 t_in=3n t_w=1n t_gap=1n t_w2=1n second=1 t_s=30p
.param t_d=0.2n t_p=0.15n edge=10p
.param least=$least above=$above below=$below

* ------------------------------------------------------------------ input
vin   in    0     pwl(0 0 {t_in} 0 {t_in+t_s} {vdd} {t_in+t_w} {vdd} {t_in+t_w+t_s} 0
+                     {t_in+t_w+t_gap} 0 {t_in+t_w+t_gap+t_s} {vdd*second}
+                     {t_in+t_w+t_gap+t_w2} {vdd*second} {t_in+t_w+t_gap+t_w2+t_s} 0)
rin   in    0     1meg

* ------------------------------------------------------------------ one-shot
* The second pulse is above wide from a gap of least on and below wide
* under it, with no pulse at all for a width of 0.
.param width2 = {t_gap >= least ? above : below}
.param drop   = {width2 > 0 ? vdd : 0}
.param hold   = {max(width2, 2*edge)}
.param t2     = {t_in+t_w+t_gap+t_d}
vpre  pre_n 0     pwl(0 {vdd} {t_in+t_d} {vdd} {t_in+t_d+edge} 0
+                     {t_in+t_d+t_p} 0 {t_in+t_d+t_p+edge} {vdd}
+                     {t2} {vdd} {t2+edge} {vdd-drop} {t2+hold} {vdd-drop} {t2+hold+edge} {vdd})
rpre  pre_n 0     1meg

.csparam vhalf  = {vdd/2}
.csparam t_slew = {t_s}

.control
set num_threads=1
let half   = vhalf
let t_p_ns = $t_p_ns
.include low_time.ctl
print low_min_ns low_bracketed probes

* ngspice in batch mode fails a deck that runs no analysis at all
op
.endc
.end
