* dpi_synapse and lif_neuron cell bench
* ==============================================================================
* benches/cellbench.sp   pair probes of the detector cells
* ==============================================================================

.include cellpair.spice
.csparam t_first = {t_first}
.csparam t_p     = {t_p}

* ------------------------------------------------------------------ threshold reference
* One pfet with its drain at 0, swept in |V_GS|, gives |V_Tp| at 0.1 uA per
* square. Keep its size at that of Mrst in cells/lif_neuron.spice.
.param w_vt=2 l_vt=0.15
.csparam i_vt = {0.1u*w_vt/l_vt}
XPvt  dvt   gvt   vdd   vdd  sky130_fd_pr__pfet_01v8  w={w_vt} l={l_vt}
Vgvt  vdd   gvt   0
Vdvt  dvt   0     0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "$&t_p" > pulse.txt

* ------------------------------------------------------------------ threshold
dc Vgvt 0 1.2 1m
meas dc vtp_v when i(Vdvt)=$&i_vt
echo "$&vtp_v" > vtp.txt
destroy all

* ------------------------------------------------------------------ probes
* Delays of A and B after the first pulse, the span of the pair, and how long
* each run goes on after the pair. The lone spike on A parks the B pulse 1 s
* out, past the end of its run. Keep minus signs out of these rows, because
* compose reads "0.5n -4n" as one difference. The zero-separation probe runs
* 40 ns past its pulses, because rf can take 23 ns after the spike to release
* mem (the first cells at ff_cold).
*                     p0  p0p5  p1  p1p5  p2  p3  p4  m4  single
compose delay_a values 0   0     0   0     0   0   0   4n  0
compose delay_b values 0   0.5n  1n  1.5n  2n  3n  4n  0   1
compose span    values 0   0.5n  1n  1.5n  2n  3n  4n  4n  0
compose tail    values 40n 12n   12n 12n   12n 12n 12n 12n 12n
let k = 0

shell sh -c "date +%s.%N > clock.txt"
foreach probe p0 p0p5 p1 p1p5 p2 p3 p4 m4 single
  let t_a    = t_first + delay_a[k]
  let t_b    = t_first + delay_b[k]
  let t_stop = t_first + span[k] + tail[k]
  alterparam t_a = $&t_a
  alterparam t_b = $&t_b
  reset
  tran 2p $&t_stop 0 5p
  wrdata wave_{$probe}.txt v(out) v(mem) v(pa) v(pb) v(xn.rf)
  destroy all
  let k = k + 1
end
shell sh -c "date +%s.%N >> clock.txt"

let probes = k
print probes
.endc
.end
