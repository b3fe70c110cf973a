====================================================
Coincidence detector: corner study of the schematic
====================================================

1 Study
=======

The detector's schematic (``cells/coincidence.spice`` with the schematics of
its four blocks) was simulated with every bench of the specification at the
three CI corners and at both ends of the vtau range, and with the kernel,
single, far, ratio and static benches at six crossings. Each bench and
corner was run alone by ``signoff sim signoff/coincidence.toml BENCH
--corner C --schematic -j 1`` (the ends with ``--at dvtau=...``), the
commands that the targets of ``make corners`` call. The CI corners and the
vtau ends were run on the cells of d4ad10f, whose bias slice was resized for
the kernel width spread (section 6). The crossings ran through
``signoff/crossings.toml`` at 50794bb, on the cells before that resizing,
and were not run again. A firing
spike holds ``out`` above 0.9 VDD for at least 100 ps and then falls below
0.1 VDD, and a silent row counts every excursion of ``out`` above 0.2 VDD.
The figures are those of the schematic. Extraction lengthened the cells'
kernel edge about twice (``make cellbench``), so the rows stay open in
``signoff/pending`` until the detector is laid out. The crossings are
listed below.

.. list-table:: Crossings
   :header-rows: 1
   :widths: 18 12 12 12 16

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - R and C
   * - ss_cold
     - ss
     - 1.60
     - -40
     - high
   * - ff_hot
     - ff
     - 1.60
     - 125
     - low
   * - sf
     - sf
     - 1.80
     - 27
     - nominal
   * - fs
     - fs
     - 1.80
     - 27
     - nominal
   * - ss_rc_low
     - ss
     - 1.60
     - 125
     - low
   * - ff_rc_high
     - ff
     - 1.95
     - -40
     - high

2 The CI corners
================

Every row that has a bench is met on the schematic at the three CI corners,
except the stretch row tuning at ss_hot. The figures are given below.

.. list-table:: Figures at the CI corners
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Row
   * - kernel.fires_near_min
     - 1
     - 1
     - 1
     - at least 1
   * - kernel.edge_pos_ns, edge_neg_ns
     - 1.006
     - 1.437
     - 0.801
     - 0.5 to 4
   * - kernel.io_latency_ns (input to out at 0.9 VDD)
     - 1.234
     - 1.299
     - 1.160
     - none
   * - latency.threshold_to_spike_ns
     - 0.227
     - 0.369
     - 0.163
     - at most 2
   * - far.spikes (lowest membrane, V)
     - 0 (1.377)
     - 0 (1.157)
     - 0 (1.531)
     - at most 0
   * - single.spikes (lowest membrane, V)
     - 0 (1.399)
     - 0 (1.198)
     - 0 (1.543)
     - at most 0
   * - startup.spikes (spikes of the three near pairs)
     - 0 (1, 1, 1)
     - 0 (1, 1, 1)
     - 0 (1, 1, 1)
     - at most 0
   * - rate.max_rate_mhz
     - 400
     - 400
     - 500
     - at least 50
   * - static.current_ua (rst held, released)
     - 14.004 (14.004, 14.004)
     - 13.653 (13.653, 13.652)
     - 14.634 (14.634, 14.634)
     - at most 20
   * - energy.per_spike_pj (stretch)
     - 0.815
     - 0.671
     - 0.982
     - at most 2
   * - tuning.width_ratio (stretch)
     - 2.11
     - **1.48**
     - 3.99
     - at least 2

The neuron's output stage was changed for the firing rule. Before, a
zero-separation pair held ``out`` above 0.9 VDD for only 101 to 103 ps at
ff_cold, and now for 175 ps (265 and 466 ps at tt and ss_hot). The longer
spike lowered the highest rate at ff_cold from 500 to 400 MHz, because at
500 MHz one pair in 20 gave no spike. With the resized bias slice every
pair at 500 MHz fires again at ff_cold.

The dense drawing (the issue "Dense drawing of the blocks, and the delay
tap") changed the schematic too. The bias lines are decoupled by MiMs instead
of MOS capacitors, the neuron's first and last inverters are in two fingers
each, and the vtau pair's input devices in two. ``signoff run`` at 938fbd4
gives kernel edges of 0.9854, 1.4092 and 0.7666 ns, 500 MHz at each corner,
14.00, 13.66 and 14.63 uA, 0.800, 0.663 and 0.951 pJ a spike and a tuning
stretch of 1.95, 1.45 and 3.45 at tt, ss_hot and ff_cold. The latency bench
measures from the switching level of a copy of the neuron's first inverter,
split into the neuron's fingers, and ``signoff run`` at 43d0d99 gives
latencies of 0.2096, 0.3590 and 0.1558 ns. The table above and the vtau ends
below are those of d4ad10f and were not run again on this schematic.

At ss_hot the startup bench records one excursion of ``out`` to 0.75 V in
each of its four runs, during the supply ramp while rst is held and VDD is
near 0.74 V. They are printed as ``rst_excursions`` and do not count, since
the row begins once the supply is up. None occurs after the ramp.

2.1 The vtau range
------------------

The range is VDD / 2 - 0.12 V to VDD / 2 + 0.04 V. Every row that is not a
Monte Carlo row was run at both ends at the three corners, and every one is
met. The figures at the ends are given below.

.. list-table:: Figures at the ends of the vtau range (low end, high end)
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - kernel.fires_near_min
     - 1, 1
     - 1, 1
     - 1, 1
   * - kernel edge (ns)
     - 1.778, 0.842
     - 1.970, 1.334
     - 2.243, 0.562
   * - latency.threshold_to_spike_ns
     - 0.231, 0.228
     - 0.362, 0.367
     - 0.145, 0.167
   * - far.spikes (lowest membrane, V)
     - 0 (1.285), 0 (1.394)
     - 0 (1.098), 0 (1.167)
     - 0 (1.336), 0 (1.556)
   * - single.spikes (lowest membrane, V)
     - 0 (1.330), 0 (1.413)
     - 0 (1.157), 0 (1.206)
     - 0 (1.394), 0 (1.566)
   * - startup.spikes (lowest quiet membrane, V)
     - 0 (1.283), 0 (1.393)
     - 0 (1.095), 0 (1.167)
     - 0 (1.331), 0 (1.555)
   * - rate.max_rate_mhz
     - 400, 400
     - 400, 400
     - 400, 500
   * - static.current_ua
     - 13.509, 14.159
     - 13.220, 13.754
     - 13.922, 14.870

Both ends are set by ff_cold. On the cells of 50794bb a high end of +0.06 V
closed the kernel there to 0.375 ns, and +0.04 V left 0.575 ns (0.562 ns on
the resized cells). On the cells of 554f628, at a low end of -0.15 V the far
pair of the startup bench fires at ff_cold (the membrane reaches 0.108 V),
although the far bench alone is silent there. At -0.14, -0.13 and -0.12 V
the lowest membrane is 1.049, 1.188 and 1.269 V. The rate at ff_cold also
fell to 100 MHz at -0.15 V. The widths at the ends of the tuning bench are
3.56 and 1.68 ns at tt, 3.94 and 2.67 ns at ss_hot and 4.49 and 1.12 ns at
ff_cold. The ratio misses 2.0 at ss_hot, where the vtau pair's slope is
lowest, because the pair is degenerated by triode nfets, whose resistance
rises hot and at the low supply.

3 Crossings
===========

The kernel, single, far and static rows are met at every crossing. Every
near pair fires once, and no single or far case gives an excursion.

.. list-table:: Rows at the crossings
   :header-rows: 1
   :widths: 16 14 12 18 18 16

   * - Corner
     - fires_near_min
     - Edge (ns)
     - single.spikes (lowest membrane, V)
     - far.spikes (lowest membrane, V)
     - static.current_ua
   * - ss_cold
     - 1
     - 0.931
     - 0 (1.244)
     - 0 (1.209)
     - 12.20
   * - ff_hot
     - 1
     - 1.245
     - 0 (1.214)
     - 0 (1.194)
     - **16.39**
   * - sf
     - 1
     - 0.985
     - 0 (1.392)
     - 0 (1.363)
     - 13.98
   * - fs
     - 1
     - 1.081
     - 0 (1.410)
     - 0 (1.386)
     - 13.69
   * - ss_rc_low
     - 1
     - 1.430
     - 0 (1.179)
     - 0 (1.146)
     - 13.33
   * - ff_rc_high
     - 1
     - 0.828
     - 0 (1.565)
     - 0 (1.540)
     - 14.56

The static current is the same with rst held and released to within
0.04 uA. At ff_hot it is 16.39 uA, inside the 20 uA row but above the plan's
15 uA target. Where the extra current flows at ff_hot was not measured.

4 r against the sizing window
=============================

The ratio bench gives r = Q1 / Q_th at each point. Q1 is the charge that
synapse A's output device takes from the membrane for a spike on A alone.
Q_th is the membrane capacitance, probed at 100 MHz on a copy of the neuron
with two idle synapses and a bias slice of its own, integrated from the trip
point of a copy of the neuron's threshold inverter up to the supply.
``python3 -m inilay.sizing`` at f74e066 gives r 0.879 at tt with a window
of 0.757 to 1.18 (the pair at 0.5 ns stops firing below it, and the pair at
4 ns fires above it), that is -13.9 % and +34.2 % of r. The plan asks that
the corners move r by less than half of that, -6.9 % and +17.1 %. The model
runs its pulse at 0.15 ns, and the pulse generator gives 0.156 ns at tt.

.. list-table:: r at each point (ratio bench at 50794bb)
   :header-rows: 1
   :widths: 20 14 14 16 16

   * - Point
     - Q1 (fC)
     - Q_th (fC)
     - r
     - Move from tt
   * - tt
     - 22.19
     - 26.74
     - 0.830
     - 0
   * - ss_hot
     - 23.17
     - 25.78
     - 0.899
     - +8.3 %
   * - ff_cold
     - 21.11
     - 26.88
     - 0.785
     - -5.4 %
   * - ss_cold
     - 22.76
     - 26.38
     - 0.863
     - +4.0 %
   * - ff_hot
     - 19.08
     - 22.31
     - 0.855
     - +3.0 %
   * - sf
     - 22.66
     - 27.86
     - 0.813
     - -2.0 %
   * - fs
     - 21.73
     - 25.64
     - 0.847
     - +2.1 %
   * - ss_rc_low
     - 20.39
     - 21.67
     - 0.941
     - +13.4 %
   * - ff_rc_high
     - 24.53
     - 32.35
     - 0.758
     - **-8.7 %**

ff_rc_high moves r by more than half of the window's lower side. There the
MiMs are high while the transistors are fast, so Q_th grows with C_mem
while Q1 grows less. Its kernel edge is still 0.828 ns, inside the rows, so
the point stays a listed miss of the plan's margin rather than of a row.
The edges follow r as the sizing model expects: the longest edge is at
ss_rc_low (1.430 ns) and ss_hot (1.450 ns), where r is highest, and the
shortest at ff_rc_high (0.828 ns) and ff_cold (0.835 ns).

5 Pulse generator
=================

The pulse generator was run alone on its bias slice with a synapse as its
load (the pulsegen bench, in ``make corners``).

.. list-table:: Pulse generator's schematic at the CI corners (make corners, pulsegen bench)
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - T_p for a 1 ns input (ns)
     - 0.156
     - 0.204
     - 0.127
   * - T_p for a 0.3 ns input (ns)
     - 0.154
     - 0.210
     - 0.127
   * - Input edge to pre_n falling (ns)
     - 0.198
     - 0.305
     - 0.144
   * - Set to the ramp at half supply (ns)
     - 0.122
     - 0.160
     - 0.102
   * - Widest input high ignored (ns)
     - 0.132
     - 0.214
     - 0.092
   * - Least low time before a full second pulse (ns)
     - 0.240
     - 0.453
     - 0.148
   * - Second pulse after a 0.5 ns low time (ns)
     - 0.158
     - 0.193
     - 0.128

The pulse width does not follow the input's width, and the 50 ps runts of
the single bench are ignored at every corner.

The bench was run again on the resized bias slice of d4ad10f (``signoff sim
signoff/coincidence.toml pulsegen --corner tt,ss_hot,ff_cold --schematic
-j 2`` at beb5507), and every row above came out within 1 ps of the figures
given, so the table stands.

The last two rows come from a rerun of the bench with its low-time search in
``benches/low_time.ctl``, made by ``signoff sim signoff/coincidence.toml
pulsegen --corner tt,ss_hot,ff_cold --schematic -j 3`` at de5a466 in 3 min
8 s wall. It gave the other rows unchanged. A second 1 ns input follows the
first after a low time measured at half supply, and its pulse counts as full
when its width is within 10 % of T_p. The search bisects the low time to
5 ps between 60 ps, twice the input slew, and 1 ns. No corner gave a second
pulse after 60 ps, and every probe between 60 ps and the least low time gave
a shortened one (0.103 ns after 0.178 ns at tt, 0.098 ns after 0.295 ns at
ss_hot and 0.095 ns after 0.119 ns at ff_cold). This is consistent with
charge left on the ramp node, which Mc1 and Mc2 clear only while the input
is low, but the ramp node was not probed. A low glitch on a held input can
therefore start a short second pulse.

On the schematic, the datasheet's least low time of 0.5 ns gives a full
second pulse at the three corners. The margin is least at ss_hot, where the
schematic's least low time is 0.453 ns and its pulse after 0.5 ns is 5.5 %
shorter than T_p.

6 Monte Carlo
=============

The mc bench finds both kernel edges of each fixed-seed mismatch sample at
tt to 10 ps, with the kit's mismatch models. Signoff runs 30 samples, and
``make mc N=200`` runs 200 in eight seed ranges of 25. Each sample keeps one
draw for all its probes (``doc/design_review.rst``, section 11). The figures
below come from the schematic.

.. list-table:: Kernel over mismatch at tt
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - 30 samples, ad80d00
     - 30 samples, 6f6c0b2
     - 200 samples, d4ad10f
   * - centre sigma (ps)
     - 11.1
     - 9.8
     - 11.0
   * - greatest absolute centre (ps)
     - 30.8
     - 23.9
     - 30.8
   * - least edge (ns)
     - 0.568
     - 0.780
     - 0.719
   * - greatest edge (ns)
     - 1.689
     - 1.184
     - 1.334
   * - mean width (ns)
     - 2.099
     - 1.961
     - 2.025
   * - width spread (sigma over mean)
     - **0.245**
     - 0.0986
     - **0.102**

The first column is the bias slice as it was, the others the resized one
(mirror fingers of 1.0 / 4 um, the weight line's pfet master of 1.5 / 6 um,
and the vw and vleak replicas as two parallel pairs in series). The 30 and
200-sample runs of the resized slice share seeds 1 to 25. Every row of the
specification is met in each run. The width spread meets the stretch row's
0.15, and the 0.10 target over the 30 samples that signoff runs, but over
200 samples it is 0.102, 2 % above the target. ``make mc N=200`` took
7451 CPU-seconds and 35 minutes on five cores.

The device shares behind the resizing were simulated by ``make shares``,
which shifts each device of each block instance alone by its one-sigma
threshold offset and finds both edges again to 1 ps. Before the resizing
the bias slice's mirrors took 19.5 % of the width and its one-finger
replicas 8.6 %, against 2.95 % for the neuron, 1.9 % for each synapse and
0.4 % for each pulse generator, a sum of 0.2175. After it the mirrors
take 7.5 % and the replicas 4.9 %, a sum of 0.0982. The tables are in
``doc/shares_before.rst`` and ``doc/shares.rst``. The sizing model now has
rows for every mirror and replica of the bias slice and for the pulse
generator's ramp, and sums to 0.2275 before the resizing and 0.1032 after it
(``python3 -m inilay.sizing`` at 44546b6), against the Monte Carlo runs'
0.245 and 0.0986.

