* dpi_synapse and lif_neuron cell bench
* ==============================================================================
* benches/cellbench.sp   pair probes of the detector cells
* ==============================================================================

.param t_a=30n t_b=30n t_p=0.25n t_s=30p

* ------------------------------------------------------------------ supplies
vdd   vdd   0  {vdd}
vrst  rst   0  pwl(0 {vdd} 2n {vdd} 2.05n 0)

* ------------------------------------------------------------------ bias replicas
* sizes and currents of the working point in inilay/sizing.py
XBw   vw    vw    vdd   vdd  sky130_fd_pr__pfet_01v8  w=8    l=0.15
Iw    vw    0     110u
Cdw   vw    vdd   300f
XBr   vthr  vthr  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=2
Ir    vthr  0     0.05u
XBv   vrest vrest 0     0    sky130_fd_pr__nfet_01v8  w=2    l=0.25
Iv    vdd   vrest 0.05u
Cdv   vrest 0     300f
Er    vr2   0     vrest 0    1
XBt   vtau  vtau  vr2   0    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
It    vdd   vtau  2u
Cdt   vtau  0     100f
XBl   vleak vleak vdd   vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.5
Il    vleak 0     8u
Cdl   vleak vdd   100f
XBf   vrfr  vrfr  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5
If    vrfr  0     1u

* ------------------------------------------------------------------ detector
va    pa    0     pwl(0 {vdd} {t_a} {vdd} {t_a+t_s} 0 {t_a+t_p} 0 {t_a+t_p+t_s} {vdd})
vb    pb    0     pwl(0 {vdd} {t_b} {vdd} {t_b+t_s} 0 {t_b+t_p} 0 {t_b+t_p+t_s} {vdd})
XA    pa    mem   vw    vthr  vtau  vrest vdd 0 dpi_synapse
XB    pb    mem   vw    vthr  vtau  vrest vdd 0 dpi_synapse
XN    mem   out   rst   vleak vrfr  vdd   0   lif_neuron
Cl    out   0     20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------ probes
* Delays of A and B after the first pulse, and the span of the pair. The lone
* spike on A parks the B pulse 1 s out, past the end of its run. Keep minus
* signs out of these rows, because compose reads "0.5n -4n" as one difference.
*                     p0  p0p5  p1  p1p5  p2  p3  p4  m4  single
compose delay_a values 0   0     0   0     0   0   0   4n  0
compose delay_b values 0   0.5n  1n  1.5n  2n  3n  4n  0   1
compose span    values 0   0.5n  1n  1.5n  2n  3n  4n  4n  0
* The first pulse waits 30 ns, because rf climbs back from rst through the
* 1 uA refractory mirror for about 25 ns, and Mrst holds mem up until then.
let t_first = 30n
let t_tail  = 12n
let k = 0

shell sh -c "date +%s.%N > clock.txt"
foreach probe p0 p0p5 p1 p1p5 p2 p3 p4 m4 single
  let t_a    = t_first + delay_a[k]
  let t_b    = t_first + delay_b[k]
  let t_stop = t_first + span[k] + t_tail
  alterparam t_a = $&t_a
  alterparam t_b = $&t_b
  reset
  tran 2p $&t_stop 0 5p
  wrdata wave_{$probe}.txt v(out) v(mem) v(pa) v(pb)
  destroy all
  let k = k + 1
end
shell sh -c "date +%s.%N >> clock.txt"

let probes = k
print probes
.endc
.end
