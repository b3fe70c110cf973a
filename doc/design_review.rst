=======================================
Coincidence detector: design review log
=======================================

1 Design
========

The detector is built from two n-type DPI synapses and one LIF neuron. Each
synapse switches a weight current into a diode-connected nfet (Mdif) whose
mirror output (Msyn, of the same size) sinks current from the membrane. The
membrane rests near VDD, held there by a pfet leak, and the neuron fires when
it falls through the trip point of its threshold inverter. Mthr holds the
synapse node just above threshold with a small rest current, and Mtau pulls it
back to the replica rest level vrest. In this strong-inversion form the DPI's
differential pair reduces to the diode Mdif, because its log-domain gain is
not used.

This log records each case raised against the plan, what was done about it
and which test or run covers it. Where the covering part is not built yet,
the pending row or issue step that will carry it is named instead.

2 First review
==============

The findings of the first review are listed below with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The closed-form charge balance ignores the leak while charge arrives,
       so the zero-separation pair never fires.
     - high
     - The working point comes from the time integration in
       ``inilay/sizing.py``: I_w 110 uA, T_p 0.25 ns, leak 8 uA. The model
       gives r 0.92, leak 0.34 Q_th/ns and an edge of 2.087 ns for the
       schematic. In ngspice the schematic fires at a separation of
       2.604 ns and is silent at 2.606 ns, 25 % above the model's edge.
       The test's first bracket ends at 1.25 times the model's edge
       (2.609 ns), so the edge passes it with only 3 ps to spare.
     - ``tests/test_sizing.py::test_model_matches_ngspice_at_tt``, which
       asserts the six figures of section 5 within 25 % of ngspice
   * - 2
     - The usable window of r is narrow, and the edge moves several times
       faster than r.
     - high
     - ``python3 -m inilay.sizing`` reports the window (r 0.70 to 1.15) and
       the edge sensitivities (r +3.2, leak -1.14, I_tau -0.11). On the
       model's scale the schematic sits at r 0.92, near the geometric
       middle of the window (0.90). ngspice gives r 1.09 for the same
       schematic, but no window was computed on ngspice's scale, so that
       figure is not placed in the window.
     - Window from the sizing report; the schematic corner runs come with
       the benches (second issue, step 6)
   * - 3
     - A weak-inversion DPI needs W/L above 1000 for 15 to 30 uA.
     - high
     - The synapse is a strong-inversion 1:1 current mirror (Mdif, Msyn,
       2/0.25 each). Msyn's gate is counted in C_syn, and no log-domain
       relation is used.
     - ``test_model_matches_ngspice_at_tt`` (pair peak, single peak, edge,
       r, decay and leak)
   * - 4
     - I_tau set by a resistor follows R and V_GS across corners.
     - high
     - Mtau is a plain mirror output whose gate line is referred to vrest.
       I_tau = k(vtau) * iref comes with the bias slice. The sizing model
       shows that Mdif's conductance sets the decay (d ln decay / d ln I_tau
       about 0) and that the edge moves by only -0.11 per unit of ln I_tau,
       so a vtau that steers I_tau alone cannot give the 2:1 tuning.
     - Pending: tuning bench and bias_slice (second issue)
   * - 5
     - Two planted faults end as crashes, which do not count as catches.
     - high
     - ``rshunt=1e12`` is in ``[spice] options``. No fault is written yet,
       because the benches they fail do not exist.
     - Pending rows of fires_near, silent_single and kernel_centre_sigma
   * - 6
     - Without regeneration, pairs near the edge give runts at ``out``.
     - medium
     - Mfb feeds the first inverter's output back onto the membrane. Mfb
       must stay weaker than the reset device Mrst, or rst cannot lift a
       latched membrane (seen with Mfb at W = 1 um). After extraction, a
       membrane that dips 14 mV below the trip point near the edge does not
       regenerate, so the latency row near the edge is still open.
     - Pending: latency bench
   * - 7
     - Power-up is never simulated, so a spike fires while the bias gates
       charge.
     - medium
     - None yet: the startup bench needs the bias slice.
     - Pending: ``coincidence:spec:silent_startup``
   * - 8
     - The pulse width follows narrow inputs.
     - medium
     - None yet: pulse_gen is not drawn.
     - Pending: pulse_gen (second issue, step 1)
   * - 9
     - Both weight tails switching together pull an undecoupled shared gate
       line down.
     - high
     - Each synapse decouples vw (Cdw, pfet 3/3), vrest (Cdr, nfet 3/3) and
       vtau against vrest (Cdt, nfet 2/2).
     - Pending: fires_near from the kernel bench
   * - 10
     - The CI time budget was undercounted.
     - medium
     - In ``make cellbench`` one ngspice process runs nine probes of 42 to
       46 ns each (5 ps maximum step, one thread), switching between them
       with ``alterparam`` and ``reset``. The extracted cells take 1.66 to
       1.75 s of simulation a probe and 17.3 to 18.2 s of wall time for
       the nine, with three such runs sharing the machine. Model loading
       through signoff's header is a small part of that. Each bench must
       therefore keep one ngspice process for its cases.
     - ``make cellbench`` (section 6)
   * - 11
     - A 200 MHz rate target ignores charge-up and latency.
     - medium
     - The internal target is 150 MHz, which leaves room for charge-up,
       latency, reset and refractory time in each cycle. The
       specification's row (max_rate) stays at 50 MHz.
     - Pending: rate bench
   * - 12
     - A pfet output device has little overdrive at 1.60 V.
     - high
     - Msyn is an nfet that sinks current from a membrane precharged high,
       so the charge path into the membrane (Mdif, Msyn) is n-type. Pfets
       are used for the weight switch and source (Mpre, Mw), the rest
       source Mthr and the vw decoupling Cdw in the synapse, and in the
       neuron for the leak Mleak, the inverter pull-ups Mi1p, Mi2p and
       Mi3p, the refractory source Mrfp and the reset device Mrst.
     - Pending: ss_hot corner of every bench
   * - 13
     - A long switched weight tail injects charge into C_syn.
     - medium
     - Mpre and Mw are pfets of L = 0.15 um (8 um wide, four fingers).
     - Pending: kernel bench at zero separation, single bench
   * - 14
     - A committed LEF is not compared with the rebuilt one.
     - low
     - No block LEF is written yet. The ``[[rebuilt]]`` entry comes with the
       LEF writer.
     - Pending: LEF writer (third issue)

3 Second review
===============

The second review read the plan and the specification without simulation.
Its cases are listed below with their status.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - No.
     - Case
     - Status
     - Rule for the part that carries it
     - Listed in
   * - 1
     - Monte Carlo bisection gives each probe a new die, so sigma reads low.
     - not built yet
     - Every probe of one sample must see the same devices. The mc bench
       repeats one probe per sample and fails when the waveform or a printed
       threshold differs.
     - ``coincidence:spec:kernel_centre_sigma``
   * - 2
     - A sample that never fires, or always fires, reads as centred.
     - not built yet
     - Probe both bracket ends first and widen until the inner one fires and
       the outer one is silent. A sample silent at zero separation or firing
       at 4 ns prints a centre that fails both rows.
     - ``coincidence:spec:kernel_centre_offset``
   * - 3
     - The start-up row passes a detector that cannot fire after power-up.
     - not built yet
     - The startup bench also applies a near pair (0, then +-0.5 ns) as the
       first event after the minimum rst. Each such pair that does not give
       exactly one spike adds 1 to ``startup.spikes``.
     - ``coincidence:spec:silent_startup``
   * - 4
     - A runt accepted as a full spike passes when it arrives alone.
     - not built yet
     - The single bench adds a runt on A with a valid spike on B at zero
       separation, and the reverse. Their outputs count in
       ``single.spikes``.
     - ``coincidence:spec:silent_single``
   * - 5
     - The shortest bench at a crossing passes a dead detector.
     - not built yet
     - Each crossing runs the extracted detector with the five near
       separations, the single-spike cases and the +-4 ns pairs.
     - ``inilay:study:crossings``
   * - 6
     - One spike definition hides short false pulses and accepts half-swing
       ones.
     - not built yet
     - Firing rows also require ``out`` above 0.9 VDD and back below
       0.1 VDD. Silent rows count every excursion above 0.2 VDD, whatever
       its length. At ff_cold, with ideal bias, a zero-separation pair
       holds ``out`` above 0.9 VDD for 166 ps in the schematic and 487 ps
       after extraction. Pairs at +-4 ns leave ``out`` below 1 mV after
       extraction, but fire in the schematic (section 6).
     - ``coincidence:spec:fires_near``, ``coincidence:spec:silent_far``

4 Found after the first cells
=============================

The cases below were found after the first two cells were drawn. E1 came
from extraction. R0 to R14 are the faults listed in the issue "Repairs from
the review of the first two cells", and R15 came from the cell bench that
R5 asked for. Each is given with its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 36 22

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - E1
     - After extraction, the first sizing (a 3:1 mirror, I_w 20 uA, 2.5 um
       membrane MiM) did not fire at tt. The synapse node gained 12 fF of
       wiring and the membrane 11 fF, 3.2 fF of it coupled to n1, and the
       charge arrived as a slow tail that the leak absorbed. These figures
       were made by a pair bench that is not in the repository.
     - high
     - The devices on syn and mem now sit next to the gap between the
       nfet and pfet groups, and syn and mem get their own lowest tracks
       with vdd next to them (wiring syn 9.09 fF, mem 8.29 fF, mem to n1
       0.88 fF). The mirror is 1:1 with I_w 110 uA, and the membrane MiM
       is 3 x 3 um. With ideal bias the extracted cells fire up to 1.0 ns
       and are silent from 1.5 ns at tt, fire at 0.5 ns and are silent from
       1.0 ns at ss_hot, and fire up to 2.0 ns and are silent from 3.0 ns
       at ff_cold. The bias slice is still to come.
     - ``make cellbench``; wiring summed from the capacitors on each net
       in ``build/extracted/CELL.spice``
   * - R0
     - The locked specification gained kernel_edge_mc_min,
       kernel_edge_mc_max and the stretch row kernel_width_spread, so the
       lock check of ``signoff run`` failed.
     - high
     - The lock is copied. The two binding rows stand in
       ``signoff/pending``, because the mc bench is not built.
     - ``signoff run`` (lock, spec)
   * - R1
     - Row 1 gave the schematic's edge as 2.61 ns. That was the upper end
       of the test's first bracket (1.25 x 2.087 ns), not a measured edge.
     - medium
     - The test bisects to 5 ps and prints the bracket. Row 1 and section
       5 give the measured edge (fires at 2.604 ns, silent at 2.606 ns).
     - ``pytest tests/test_sizing.py -s -k ngspice``
   * - R2
     - Row 2 placed ngspice's r (1.09) in the window that the model
       computed (0.70 to 1.15).
     - low
     - Row 2 compares on the model's scale (r 0.92) and says that no window
       was computed on ngspice's scale.
     - ``python3 -m inilay.sizing``
   * - R3
     - Row 1 named the model test as covering r and leak, which it printed
       but did not assert.
     - medium
     - The test asserts all six figures of section 5 within 25 %.
     - ``test_model_matches_ngspice_at_tt``
   * - R4
     - Finding 12 said that pfets were used only for the weight source,
       the rest source and the leak, and finding 11 read as if 150 MHz
       had replaced the specification's 50 MHz.
     - low
     - Both rows are rewritten. Finding 12 lists every pfet of both cells,
       and finding 11 calls 150 MHz an internal target.
     - This log
   * - R5
     - The extracted figures at three corners, the ff_cold pulse widths and
       the run times came from a scratch bench that is not in the
       repository.
     - medium
     - The bench is committed (``benches/cellbench.sp`` and its post script
       ``benches/cellbench.py``) and run by ``make cellbench``. Its figures
       replace the scratch figures in E1, finding 10 and second-review case
       6. Three did not reproduce: at ss_hot the extracted cells are silent
       from 1.0 ns (scratch 1.5 ns), at ff_cold they fire up to 2.0 ns
       (scratch 1.5 ns), and the schematic at ff_cold fires at 3 ns and at
       +-4 ns (scratch 0 V at +-4 ns), because its single spike takes
       ``mem`` from 1.947 V down to 0.930 V. The widths at ff_cold are
       166 ps and 487 ps (scratch 182 ps and 506 ps). With VDD held at
       1.8 V the bench gives the scratch edge at ss_hot but not at ff_cold
       (silent from 1.5 ns, width 586 ps), so the cause of the difference
       is not known.
     - ``make cellbench``; ``signoff sim signoff/coincidence.toml
       cellbench --corner ss_hot --at vdd=1.8`` (and ff_cold)
   * - R6
     - The README said that the package writes abstracts and builds the
       pulse generator, bias slice and delay tap.
     - low
     - The README lists what exists and what is not written yet.
       The console script ``inilay``, whose module does not exist yet, is
       taken out of ``pyproject.toml`` until the command line is written.
     - README
   * - R7
     - The block builder dropped each device's bulk net and tied every
       bulk to vss or vdd, so a pfet with bulk ``x`` built without a word.
     - medium
     - A bulk other than the block's rail (vss for an nfet, vdd for a
       pfet) is refused with the device's name. A wrong number of nets
       and a device the builder does not draw are refused too.
     - ``tests/test_layout.py::test_bulk_must_be_the_rail``
   * - R8
     - A device left out of ORDER went into the netlist but not the layout,
       and a name listed twice drew two cells of one name.
     - medium
     - ORDER must hold each device of the table exactly once, and the
       table must not name a device twice.
     - ``test_order_holds_each_device_once``,
       ``test_device_named_twice_fails``
   * - R9
     - A block of MiMs only failed with a bare ``max() arg is an empty
       sequence``.
     - low
     - It fails with a message that names the block and says that MiMs
       are placed over a device row.
     - ``test_block_of_mims_only_fails_by_name``
   * - R10
     - MiM placement assumed the met4 plate 0.085 um inside the capm edge,
       while the inset is 0.075 to 0.275 um with l. CAP_CLEAR cited
       capm.11, but capm.2b_a (1.2 um from the bottom plate to other met3)
       binds, and only 1.31 um was left in the worst case.
     - medium
     - The capm box is read from the capmim cell's geometry, and its top
       edge is placed exactly capm.3 below the vss track. The builder
       fails when a met3 track of another net lies within capm.2b_a of a
       bottom plate. Both MiMs moved 0.05 um down, and both cells still
       pass drc, lvs and pex.
     - ``test_mim_sits_on_the_vss_track`` (l from 1.0 to 3.0 um),
       ``test_mim_clearance_to_tracks``
   * - R11
     - The stub spacing guard used the via1 pad (0.32 um), while a via2
       landing is 0.37 um wide, so stubs 0.46 to 0.51 um apart passed the
       guard and broke m2.2. The strip heights and the nwell enclosure were
       written in as numbers.
     - high
     - The guard uses the via2 landing plus m2.2 (0.51 um). The pad and
       landing widths, the tap strip heights and the nwell enclosure come
       from the rule table.
     - ``test_stub_spacing``, ``test_stub_landing_comes_from_the_rules``
   * - R12
     - Three tests could not fail. The netlist test compared two outputs of
       one function on one table. The view test checked only that the GDS
       was not empty. The dummy lines of p1x2 and n3top were not checked.
     - medium
     - The block test compares each drawn child's own device line with the
       schematic. The view test reads the GDS back and checks its top
       cell, outline, labels, the count and size of the gates over
       diffusion, and the capm plate. The dummy lines of p1x2 and n3top are
       written out in the test.
     - ``test_drawn_devices_match_the_schematic``,
       ``tests/test_primitives.py::test_views``
   * - R13
     - l_max, the MiM maximum, the ring width maximum, the tap length
       maximum and the tap width minimum had no case just past them, and
       64 fingers and 4 dummies no case just inside.
     - low
     - Each has a case just past and just inside its limit.
     - ``tests/test_rules.py::test_limit``
   * - R14
     - ``scale_search`` was tested in one direction only and its "no
       change" error never. ``mim_cap(nan, 1)`` returned nan.
       ``Detector`` and ``window`` accepted True as a number.
       ``measures`` kept the last of a name printed twice.
       ``Cell._transform`` was untested and turned a rotation off a
       quarter turn into a wrong box.
     - low
     - Each is mended and has a failing case. A placement off a quarter
       turn raises, and the transform is compared with gdstk's own
       flattening at every quarter turn, with and without reflection.
     - ``tests/test_sizing.py``,
       ``test_placed_terminal_follows_gdstk``,
       ``test_placement_off_quarter_turn_fails``
   * - R15
     - With ideal bias, the extracted cells at tt give no spike for a
       zero-separation pair 1, 8 or 13 ns after rst falls, and fire at
       18 ns. rst pulls rf low, rf climbs back through the 1 uA refractory
       source, and Mrst holds ``mem`` up until then. This bears on
       silent_startup and the datasheet's minimum rst time. Whether rf
       falls as far after an output spike was not measured; if it does,
       the same wait limits max_rate. The figures come from runs of
       ``benches/cellbench.sp`` with ``t_first`` set to 3, 10, 15 and 20 ns,
       a change that is not committed.
     - high
     - Not mended here. The refractory release is resized with the kernel
       change (about 5 ns after a spike), and the cell bench waits 30 ns
       after rst.
     - Pending: ``coincidence:spec:max_rate``,
       ``coincidence:spec:silent_startup``

5 Sizing model against the schematic
====================================

The sizing model and ngspice give the figures below for the schematic at
tt, from ``pytest tests/test_sizing.py -s -k ngspice``. The ngspice edge is
the first silent separation of a bisection that stops within 5 ps.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Model
     - ngspice
   * - Pair peak at zero separation (Q_th)
     - 1.480
     - 1.667
   * - Single-spike peak (Q_th)
     - 0.736
     - 0.857
   * - Kernel edge (ns)
     - 2.087
     - 2.606
   * - r = Q1 / Q_th
     - 0.920
     - 1.090
   * - Decay of the synaptic current (ns)
     - 0.050
     - 0.048
   * - Leak at the trip point (Q_th per ns)
     - 0.342
     - 0.355

6 Cell bench
============

The cell bench drives two dpi_synapse cells and one lif_neuron with ideal
bias currents at the working point (I_w 110 uA, I_leak 8 uA, I_tau 2 uA),
0.25 ns input pulses and 20 fF on ``out``, 30 ns after rst. A spike counts
when ``out`` stays above 0.9 V for at least 100 ps. The table below gives
the spikes of each probe from ``make cellbench``, with the separation
positive when A leads.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Probe
     - Extracted tt
     - Extracted ss_hot
     - Extracted ff_cold
     - Schematic tt
     - Schematic ss_hot
     - Schematic ff_cold
   * - 0, 0.5 ns
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - 1, 1.5, 2 ns
     - 1, 0, 0
     - 0, 0, 0
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
   * - 3 ns
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1
   * - +4, -4 ns
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 1, 1
   * - A alone
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``out`` above 0.9 VDD at 0 ns (ps)
     - 651
     - 978
     - 487
     - 218
     - 326
     - 166
   * - Wall time of the nine probes (s)
     - 17.3
     - 18.2
     - 17.4
     - 11.7
     - 11.7
     - 12.2

7 Runs behind the figures
=========================

The runs that made the figures above are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Run
   * - r, window, sensitivities, leak
     - ``python3 -m inilay.sizing`` at tt
   * - Pair peak, single peak, edge against ngspice
     - ``pytest tests/test_sizing.py -s``
   * - Spike counts, widths and run times of the cell bench (below)
     - ``make cellbench``
   * - Extracted wiring of syn and mem
     - ``signoff extract signoff/coincidence.toml dpi_synapse lif_neuron``,
       summing the capacitors on each net of ``build/extracted/CELL.spice``
   * - The first sizing's failure to fire (E1)
     - A pair bench that is not in the repository
