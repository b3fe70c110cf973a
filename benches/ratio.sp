* coincidence charge ratio r
* ==============================================================================
* benches/ratio.sp   charge of one spike against the membrane's threshold charge
* ==============================================================================

.include detector.spice

* Run it with --schematic only. The deck's own synapses, neuron and bias slice
* would otherwise take the drawn cells' extracted views, which then also
* stand in for the detector's instances.
.param t_b=1

* ------------------------------------------------------------------ membrane
* A copy of the neuron and two idle synapses on a bias slice of their own,
* mem held by a source whose AC current gives the capacitance at each level.
* The probe runs at 100 MHz, where the decoupled vleak line holds still as it
* does on the scale of a spike; at 1 MHz the one-finger leak diode lets mem's
* swing back through the mirror.
* rf is held high through vrfr, so the reset device stays off.
vm    memx  0     {vdd} ac 1
irx   vdd   irx   1u
XBX   irx   vtau  vwx   gtx   vlx   vrn   vpx   vdd   0     bias_slice
XMA   vdd   memx  vwx   gtx   vdd   0     dpi_synapse
XMB   vdd   memx  vwx   gtx   vdd   0     dpi_synapse
XMN   memx  outx  0     vlx   vrx   vdd   0     lif_neuron
vrx   vrx   0     0

* ------------------------------------------------------------------ trip point
* A copy of the neuron's first inverter; its output crosses its input at V_trip.
vin   vi    0     0.9
XTn   vo    vi    0     0     sky130_fd_pr__nfet_01v8  w=2 l=0.15
XTp   vo    vi    vdd   vdd   sky130_fd_pr__pfet_01v8  w=4 l=0.15

.csparam vsup = {vdd}

.control
set num_threads=1
let q1_fc = 0
let q_th_fc = 0
let r = 0
let v_trip = 0

* ------------------------------------------------------------------ threshold charge
dc vin 0.2 1.6 10m
meas dc vt when v(vo)=v(vi)
let v_trip = vt
destroy all

* C_mem from V_trip to the supply in 20 steps, summed at their midpoints
let steps = 20
let k = 0
let q = 0
while k lt steps
  let level = v_trip + (vsup - v_trip) * (k + 0.5) / steps
  alter vm dc = $&level
  ac lin 1 100e6 100e6
  let c = -imag(i(vm)) / (2 * pi * 100e6)
  let q = q + c * (vsup - v_trip) / steps
  destroy all
  let k = k + 1
end
let q_th_fc = q * 1e15

* ------------------------------------------------------------------ one spike
* Charge that synapse A's output device takes from mem for a spike on A alone.
save all @m.xdut.xsa.xmsyn.msky130_fd_pr__nfet_01v8[id]
tran 2p 20n
meas tran q1 integ @m.xdut.xsa.xmsyn.msky130_fd_pr__nfet_01v8[id] from=6n to=20n
let q1_fc = q1 * 1e15
let r = q1_fc / q_th_fc

print v_trip q_th_fc q1_fc r
.endc
.end
