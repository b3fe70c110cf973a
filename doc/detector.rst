==================================================
Coincidence detector: pulse generator and bias
==================================================

1 Detector
==========

The detector is the subcircuit ``coincidence`` in ``cells/coincidence.spice``,
written by ``inilay/blocks/coincidence.py`` from six instances. Each input
drives its own pulse generator, whose active-low pulse charges one synapse.
Both synapses sink their charge from the membrane of the one neuron, and
the bias slice derives every bias line from ``iref``.

.. list-table:: The instances and the nets that join them
   :header-rows: 1
   :widths: 10 14 76

   * - Instance
     - Cell
     - Nets
   * - XPA, XPB
     - pulse_gen
     - ina or inb, pa or pb, rst, vp
   * - XSA, XSB
     - dpi_synapse
     - pa or pb, mem, vw, gtau
   * - XN
     - lif_neuron
     - mem, out, rst, vleak, vrfr
   * - XBS
     - bias_slice
     - iref, vtau, vw, gtau, vleak, vrfr, vp

The detector's ports are those of the plan.

.. list-table:: Ports
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Function
   * - ina, inb
     - input
     - spike inputs, rising edge counts, 1.8 V logic
   * - out
     - output
     - output spike, drives 20 fF
   * - rst
     - input
     - holds the membrane high and clears both pulse generators while high,
       with no more supply current than when released; both inputs must be
       low when rst falls, as an input that is high at the fall counts as a
       rising edge
   * - iref
     - input
     - 1 uA reference current, sunk by the block
   * - vtau
     - input
     - synapse time-constant trim; the default is half the supply
   * - vdd, vss
     - supply
     - 1.8 V supply and ground

2 Pulse generator
=================

The pulse generator turns each rising input edge into one active-low pulse
on ``pre_n``, the gate of the synapse's charge switch Mpre. Its width is set
by a ramp and does not follow the input's width.

The input passes a filter first. ``a`` is the NAND of the input and
``rst_n``, and ``dl`` is ``a`` inverted, so ``dl`` is the input delayed by
two stages. The set gate pulls ``set_n`` low only while ``in``, ``dl`` and
``t_n`` are all high, so an input high that has ended before ``dl`` rises is
ignored. ``set_n`` sets a NAND latch (``q``, ``qb``).

From the set on, Mps charges the ramp node with I_p, through Mpv (gate
``set_n``) and then Mpw (gate ``qb``). Mps is a 20-finger mirror of the bias
slice's ``vp`` line. The ramp node holds Cp (a 1.5 x 1.5 um MiM) and the
gates of Mtn and Mtp, a half-width copy of the neuron's trip inverter, so the
ramp trips at the neuron's switching level V_sw. When it does, ``t_n``
falls, which ends the pulse at the output NAND (``pre_n`` is the NAND of
``q`` and ``t_n``), releases ``set_n`` and resets the latch. The ramp keeps
its level until the input and ``q`` are both low, and only then do Mc1 and
Mc2 discharge it, so an input that stays high gives one pulse. rst forces
``a`` high and resets the latch, so no pulse leaves the block while rst is
high.

The pulse width is

T_p = C_ramp * V_sw / I_p plus the delays of the trip inverter and the
output NAND, less that of the latch,

because the ramp starts at the set and the pulse at the latch.

3 Bias slice
============

The bias slice sinks ``iref`` in a four-finger nfet diode (Mref, 1.0 / 4 a
finger). The pfet master (Mpm) is four pfet fingers of 1.5 / 6 fed one
``iref``. Every finger of a feeder mirror is a unit of its master, so every
feeder current is a whole number of quarters of ``iref``. Each line ends in
a diode with the W / L of one finger of the device it biases in the other
cells, so the cell's device carries the feeder current times its finger
count at the same current density. The vw and vleak diodes are two parallel
pairs of such fingers in series, which keeps the W / L and halves the
threshold spread. The mirrors and these diodes were drawn this large for
the kernel width spread (``doc/corners.rst``, section 6); the bias lines
then settle within 1 us of the supply ramp.

.. list-table:: Bias lines
   :header-rows: 1
   :widths: 10 22 22 20 26

   * - Line
     - Biased device
     - Diode
     - Feeder
     - Current in the cell
   * - vw
     - Mw, 6 x 0.5 / 3
     - Mbw1, Mbw2 in series, 2 x 0.5 / 3 each
     - 7 pfet units, 7/4 iref
     - I_w = 10.5 iref
   * - gtau
     - Mtau, 4 x 0.5 / 4
     - Mbt1, Mbt2 in series, 0.5 / 4 each
     - 6 pfet units of the vtau pair's output
     - I_tau = 12 k iref
   * - vleak
     - Mleak, 6 x 0.5 / 1.8
     - Mbl1, Mbl2 in series, 2 x 0.5 / 1.8 each
     - 5 nfet units, 5/4 iref
     - I_leak = 7.5 iref
   * - vrfr
     - Mrfp, 4 x 0.42 / 2
     - Mbf, 0.42 / 2
     - 8 nfet units, 2 iref
     - I_rfr = 8 iref
   * - vp
     - Mps, 20 x 0.5 / 0.5
     - Mbp, 0.5 / 0.5
     - 12 nfet units, 3 iref
     - I_p = 60 iref

The vtau pair (Mda, Mdb, 4 / 2 each) has a tail of ``iref`` at each source (Mt1, Mt2),
and two triode nfets in series (Mg1, Mg2, 0.42 / 10 each, gates at VDD)
degenerate it. Mda's gate is ``vtau`` and Mdb's is the replica level
``vref``, half the supply from two stacked nfet diodes (Mv1 0.42 / 8 below,
Mv2 1.36 / 8 above, wider to make up for its body effect). Mda's share of
the tails, k * iref, goes through a 4 : 6 pfet mirror into the ``gtau``
diode. At vtau = vref the pair splits its tails equally whatever its V_GS,
so k is 1 at the default vtau at every corner. MiM capacitors of 3 x 3 um
(about 19 fF) over the devices decouple ``iref``, ``vref``, ``vrfr`` and
``vp`` to vss, and the synapses and neuron decouple ``vw``, ``gtau`` and
``vleak`` the same way in their own cells. They replaced MOS capacitors of
3 x 3 um gate with the dense drawing. The pfet lines (``vrfr``, ``vp`` and
``vleak``) were decoupled to vdd before and are decoupled to vss now, which
no bench tells apart, as the supply is ideal in every bench.

4 Operating conditions
======================

The conditions below are those under which the benches were run, and are
the ones the datasheet will state.

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 40 20 40

   * - Quantity
     - Value
     - Basis
   * - input high time, least
     - 1 ns
     - every detector bench; a 0.3 ns high gives no pulse on the laid-out
       pulse generator at tt and ss_hot (failing)
   * - input high time ignored, at most
     - 50 ps
     - the single bench's runts; the filter passes nothing below 0.092 ns at
       ff_cold
   * - input low time, least
     - 0.5 ns
     - on the schematic, the pulsegen bench gives a full second pulse after
       0.5 ns at the three CI corners and needs 0.453 ns at ss_hot
       (``doc/corners.rst``, section 5); on the laid-out pulse generator a
       0.5 ns low gives a shortened second pulse at ss_hot (failing)
   * - rst after the supply and iref have risen, least
     - 2 us
     - the startup bench, with a 100 ns ramp, at the three corners; the
       bias lines of the resized bias slice settle within 1 us
   * - vtau, default
     - VDD / 2
     - the replica level, where k is 1
   * - vtau range
     - VDD / 2 - 0.12 V to VDD / 2 + 0.04 V
     - every row but the Monte Carlo rows holds at both ends at the three
       CI corners (``doc/corners.rst``, section 2)
   * - iref
     - 1 uA into the block
     - every bench

One spike is allowed on each input for each conversion, with rst between
conversions, because a second spike on one input within the kernel is a
coincidence by construction.
