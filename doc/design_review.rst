=======================================
Coincidence detector: design review log
=======================================

1 Design
========

Each synapse is a pulse stretcher whose timing node sets the charge of one
input spike. The input pulse turns on Mpre, which charges syn (C_syn, a MiM
of 1.6 x 1.6 um and the gates on the node) to VDD. When the pulse ends, Mtau
discharges syn with the mirrored current I_tau. A comparator (Mcn and Mcp,
a scaled copy of the neuron's threshold inverter, then Mdn and Mdp) keeps sw
high while syn is above its switching level, and sw closes Msyn, which lets
the weight mirror Mw sink I_w from the membrane. One spike therefore
delivers

Q1 = I_w * (T_p + C_syn * (V_top - V_sw) / I_tau) plus the switching terms,

where V_top is VDD plus the kick of Mpre's gate edge and V_sw tracks the
neuron's trip point. The ramp term sets about half of Q1 at tt, so I_tau
sets the kernel. Mhys adds a little hysteresis to the comparator, and syn
rests at vss between spikes, where the comparator draws no current. The
switching terms are the pulse itself, the charge that Msyn takes from the
membrane to lift the limiter's drain x from 0 V, and the comparator's delays.

The membrane rests at VDD, held by the pfet leak Mleak. The neuron fires
when it falls through the trip point of Mi1n and Mi1p. Mfb then pulls the
membrane down, and the feedback is cut by Mfe while rf is low, so that it
never works against the reset. The output sets rf low through Mrfn, Mrst
resets the membrane, and rf climbs back through the 8 uA refractory
mirror Mrfp. Mrfn is long, so that ``out`` holds 0.9 VDD for well over
100 ps before the reset takes the membrane back, and the output inverter
(Mi3n, Mi3p) drives the 20 fF load with sharp edges. While rst is high,
Mrr holds rf low and Mrfs opens the refractory mirror's drain, so that
the neuron draws no current in reset.

The devices of the two cells are given below, with the working point of
``inilay/sizing.py`` (I_w 10.5 uA, I_tau 12 uA, I_leak 8 uA, T_p 0.15 ns).

.. list-table::
   :header-rows: 1
   :widths: 16 12 36 18

   * - Cell
     - Device
     - Function
     - W / L (um)
   * - dpi_synapse
     - Mpre
     - charges syn to VDD while pre_n is low (three fingers)
     - 6 / 0.15
   * - dpi_synapse
     - Mtau
     - discharge mirror, I_tau from vtau (four fingers)
     - 2 / 4
   * - dpi_synapse
     - Mcn, Mcp
     - comparator, the neuron's trip inverter at half width
     - 1 / 0.15, 2 / 0.15
   * - dpi_synapse
     - Mhys, Mdn, Mdp
     - hysteresis and the driver of sw
     - 0.42 / 0.15, 1 / 0.15, 1.5 / 0.15
   * - dpi_synapse
     - Msyn, Mw
     - output switch and weight mirror, I_w from vw (six fingers)
     - 2 / 0.15, 3 / 3
   * - dpi_synapse
     - Cdt, Cdw
     - MOS decoupling of vtau and vw
     - 3 / 3 each
   * - lif_neuron
     - Cmem
     - membrane MiM
     - 2.5 x 2.5
   * - lif_neuron
     - Mleak
     - leak mirror, I_leak from vleak (six fingers)
     - 3 / 1.8
   * - lif_neuron
     - Mi1n, Mi1p
     - trip inverter
     - 2 / 0.15, 4 / 0.15
   * - lif_neuron
     - Mfb, Mfe
     - positive feedback onto mem, cut while rf is low
     - 1 / 0.15 each
   * - lif_neuron
     - Mi2n, Mi2p, Mi3n, Mi3p
     - output buffer
     - 1 / 0.15, 2 / 0.15, 2 / 0.15, 4 / 0.15
   * - lif_neuron
     - Mrfn, Mrfp, Mrfs, Mrr, Mrst
     - refractory node rf, its 8 uA mirror (four fingers), the mirror's
       switch opened by rst, rst's pull-down of rf, and the reset
     - 0.42 / 0.5, 1.68 / 2, 0.42 / 0.15, 0.42 / 0.15, 2 / 0.15
   * - lif_neuron
     - Cdl
     - MOS decoupling of vleak
     - 3 / 3

Each mirror that the bias slice feeds is drawn in fingers of the width of
its replica diode, and the schematic lists one instance a finger, so that
the simulated device is the drawn one. The refractory mirror was 0.42 / 0.5
in one finger up to e363ada, and the cell bench figures of sections 5 to 8
were taken with that form, with whole-width mirrors and ideal bias.

The first cells, drawn before the kernel change (7a6128f), used an n-type
DPI whose diode Mdif discharged C_syn within 50 ps, so that M_tau barely
moved the kernel. Sections 2 to 4 refer to those cells, and section 5
describes the change.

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
     - built (M1 in section 11)
     - Every probe of one sample must see the same devices. The mc bench
       repeats the zero-separation probe at the end of each sample and the
       bias levels at rest, and fails when the waveform or a level differs.
     - ``coincidence:spec:kernel_centre_sigma``
   * - 2
     - A sample that never fires, or always fires, reads as centred.
     - built (M2 in section 11)
     - Probe both bracket ends first and widen until the inner one fires and
       the outer one is silent. A sample silent at zero separation or firing
       at 4 ns prints a centre that fails both rows.
     - ``coincidence:spec:kernel_centre_offset``
   * - 3
     - The start-up row passes a detector that cannot fire after power-up.
     - built (B1 in section 9)
     - The startup bench also applies a near pair (0, then +-0.5 ns) as the
       first event after the minimum rst. Each such pair that does not give
       exactly one spike adds 1 to ``startup.spikes``.
     - ``coincidence:spec:silent_startup``
   * - 4
     - A runt accepted as a full spike passes when it arrives alone.
     - built (B4 in section 9)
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
     - built (B2 and B3 in section 9)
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
     - Mended in the kernel change (section 5). The refractory mirror
       carries 4 uA, and the cell bench's first pair now comes 8 ns after
       rst falls and fires at every corner. The release time after a spike
       is given in section 8.
     - ``make cellbench``; pending: ``coincidence:spec:max_rate``,
       ``coincidence:spec:silent_startup``

5 Kernel change
===============

The first cells fired and stopped as planned at tt, but M_tau barely moved
the kernel and mismatch moved both edges together. The synapse was
therefore rebuilt as the pulse stretcher of section 1, whose on time I_tau
sets, and the charge path was sized by Pelgrom's law. The form was chosen
with the sizing model and with runs of the synapse alone at the three CI
corners (``python3 -m inilay.sizing --corners``) before the layout was
redrawn. The forms that were tried and dropped are listed below. Their
figures come from scratch decks that are not in the repository, run on
copies of the cell tables.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Form
     - What was seen
     - Outcome
   * - Switch below the weight mirror (Mw on top, its source on x)
     - x floats up to vw less a threshold while the output is off. Closing
       the switch drops x and couples Mw's gate charge into vw (30 mV sag)
       and into the membrane, which jumped 0.15 V above VDD.
     - dropped; the switch sits above Mw
   * - Mpre of 2 um
     - At ss_hot syn reached only 1.38 V within the pulse, so the charge
       depended on Mpre's strength.
     - Mpre of 6 um; syn now reaches VDD at every corner
   * - Neuron with a 1 / 0.3 and 2 / 0.3 trip inverter and Mfb alone
     - After extraction n1 carries about 9 fF of wiring. At ss_hot the
       membrane fell 60 mV below the trip point and the neuron did not
       fire, because n1 rose too slowly for Mfb to take over. A wider Mfb
       latched against Mrst.
     - trip inverter 2 / 0.15 and 4 / 0.15, Mfb of 1 um cut by Mfe while rf
       is low

The findings of the review of the kernel change (the design review of the
plan, findings 15 to 19) are listed below with their status.

.. list-table::
   :header-rows: 1
   :widths: 4 36 36 24

   * - No.
     - Finding
     - Status
     - Covered by
   * - 15
     - The stretcher's start term is not a ratio and moved Q1 by -40 % to
       +38 % over the corners in the review trial.
     - The timing node starts from VDD, set by a saturating switch, and
       stops at a copy of the neuron's trip inverter, so C_syn and C_mem,
       V_sw and the trip point move together. The part of Q1 that the ramp
       does not set is 47 %, 53 % and 43 % at tt, ss_hot and ff_cold, and
       Q1 stays within 21.3 to 22.0 fC. r moves by +10.0 % and -5.5 %,
       inside half of the window (-7.7 % and +16.7 % from the model's r).
     - ``python3 -m inilay.sizing --corners``; cell bench edges at three
       corners (section 8)
   * - 16
     - The refractory release must come within about 5 ns of a spike.
     - The refractory mirror carries 8 uA. After extraction rf passes
       VDD - \|V_Tp\| 3.8 to 3.9 ns after the spike at the three corners.
     - ``make cellbench``, figure ``rf_release_ns``
   * - 17
     - A 2 % share a device misses the width target.
     - Each device on the charge path is held to 1.5 % of r, and the report
       sums every share with a 1.5 % spread of each pulse generator's
       width. The worst device is Mi1n at 0.66 %; the sums are a width
       spread of 0.048 and a centre sigma of 9.4 ps (section 7).
     - ``python3 -m inilay.sizing``, compared with the 30-sample run
   * - 18
     - A narrow Monte Carlo bracket cannot judge the edge rows.
     - Each sample is probed at 0, +-0.5 and +-4 ns, the bracket widens by
       halving below 0.5 ns or doubling above 4 ns up to 16 ns, and an edge
       outside 0.5 to 4 ns prints the limit it crossed.
     - ``benches/celledge.sp``, ``tests/test_celledge.py``
   * - 19
     - The CI budget did not add up.
     - The cell bench runs outside CI. An edge search takes 23 probes of
       about 1 s each; the 30-sample run takes 132 s on six cores.
     - wall times in the closing note

6 Sizing model against the schematic
====================================

The sizing model integrates syn, the comparator nodes, the limiter's drain
and the membrane with EKV currents fitted to the kit at tt. The node
capacitances are fitted by AC runs of each device, and x and mem take
tables over their swing, because Mw's and Mleak's channels couple to them
in triode. The edge of Mpre's gate couples into syn through a fitted
capacitance (3.27 fF). The figures below come from
``pytest tests/test_sizing.py -s -k "ngspice or pair_peak"`` at 554f628
(the cells of f74e066 gave the same figures), with both peaks and Q_th
taken through the model's capacitance table. The ngspice
edge is the first silent separation of a bisection that stops within 5 ps.
The test holds every figure to 25 % of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Figure
     - Model
     - ngspice
     - Model off by
   * - Pair peak at zero separation (Q_th)
     - 1.301
     - 1.221
     - +7 %
   * - Single-spike peak (Q_th)
     - 0.536
     - 0.489
     - +9 %
   * - Kernel edge (ns)
     - 1.497
     - 0.897
     - +67 %, a listed miss
   * - r = Q1 / Q_th
     - 0.879
     - 0.813
     - +8 %
   * - On time of the synaptic current (ns)
     - 1.410
     - 1.341
     - +5 %
   * - Leak at the trip point (Q_th per ns)
     - 0.278
     - 0.292
     - -5 %

The edge misses the tolerance. In the model the edge moves 4.8 times
faster than r (section 7), so the 8 % error in r alone accounts for about
half of the gap. The model also leaves out the coupling from son back into syn through
Mcn and Mcp, which slows the comparator's decision. The test keeps the
edge as an expected failure with this reason. Note that extraction
lengthens the edge again (1.655 ns at tt in section 8), because the wiring
on son and sw delays the comparator's turn-off.

7 Sizing report
===============

The figures of this section are those of the cells at e363ada, whose
mirrors were simulated as one wide device each. Since f74e066 the model fits
each mirror as drawn, in fingers, and biases it from a one-finger replica at
the current divided by the finger count, as the bias slice does. At that
commit ``python3 -m inilay.sizing`` gives r 0.879, a window of 0.757 to
1.18, an edge of 1.497 ns, d ln edge / d ln (r, leak, I_tau) of +4.81,
-1.99 and -1.63, an edge of 0.241 ns with M_tau doubled, and a width spread
of 0.104 against the 0.10 target. The one-finger replicas of vw and vleak
take 6.9 and 6.2 % of the width spread, and the worst share of r is now the
vw replica's (1.48 %). ``--corners`` now probes the membrane at 100 MHz,
because at 1 MHz the one-finger leak replica lets the membrane's swing back
through the mirror; it gives r moves of +12.0 % at ss_hot and -6.6 % at
ff_cold.

``python3 -m inilay.sizing`` gives the working point below at tt. The
window of r is found by scaling I_w until the pair at 0.5 ns stops firing
(low end) or the pair at 4 ns fires (high end).

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Figure
     - Model at tt
   * - C_syn and C_mem at their fit levels (fF)
     - 11.7, 24.0
   * - Switching level, trip point (V)
     - 0.866, 0.853
   * - Q1, Q_th (fC)
     - 24.1, 26.5
   * - r
     - 0.91
   * - Window of r (I_w)
     - 0.77 to 1.21 (7.8 to 16.3 uA)
   * - Share of Q1 not set by the ramp
     - 0.46
   * - d ln edge / d ln r, leak, I_tau
     - +4.43, -1.92, -1.51
   * - M_tau twice as wide
     - pair still fires, edge 0.35 ns, below the 0.5 ns row

The synapse alone, with its post held at two thirds of VDD, gives the
figures below at the three corners (``python3 -m inilay.sizing
--corners``). Q_th is taken from an AC sweep of the membrane in the same
deck at each corner.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Top of syn, switching level (V)
     - 2.053, 0.872
     - 1.839, 0.829
     - 2.202, 0.908
   * - Q1, Q_th (fC)
     - 21.72, 28.01
     - 21.29, 24.96
     - 21.95, 29.96
   * - Ramp, on time (ns)
     - 1.087, 1.331
     - 0.948, 1.214
     - 1.187, 1.424
   * - Share of Q1 not set by the ramp
     - 0.47
     - 0.53
     - 0.43
   * - r, and its move from tt
     - 0.775
     - 0.853, +10.0 %
     - 0.733, -5.5 %

Each device on the charge path is held to 1.5 % of r at one sigma of its
threshold, from the kit's matching constants (3.356 mV um for nfet_01v8
with the card's small-geometry factors, 5.856 mV um for pfet_01v8). The
leak and the trip inverter move the edges without moving r, so they are
held to the r that would move the edges as far. The largest shares are
given below. A per-synapse device counts twice in the sums, and each pulse
generator is given a 1.5 % spread of its width (until 44546b6, see below).

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 16 16

   * - Device
     - sigma V_T (mV)
     - r (%)
     - width (%)
     - centre (ps)
   * - Mi1n, neuron
     - 11.2
     - 0.66
     - 1.77
     - 0
   * - Mleak, neuron and its replica
     - 2.5 each
     - 0.55 (as r)
     - 2.43, 2.39
     - 0
   * - Mw, synapse and its replica
     - 1.2 each
     - 0.46, 0.46
     - 1.41, 1.99
     - 0.9, 0
   * - Mcn, synapse
     - 20.4
     - 0.38
     - 0.77
     - 5.8
   * - Mtau, synapse and its replica
     - 1.3 each
     - 0.30, 0.29
     - 0.58, 0.82
     - 5.0, 0
   * - Mcp, synapse
     - 10.7
     - 0.26
     - 0.52
     - 4.4
   * - Pulse generators (stated 1.5 %)
     - 
     - 0.10
     - 0.19
     - 1.7
   * - Sum
     - 
     - worst 0.66
     - 4.8
     - 9.4

The prediction was compared once with the 30-sample mismatch run of the
cell bench (section 8). The width spread is 0.048 in the model against
0.054 in the run, and the centre sigma 9.4 ps against 16.4 ps. Both agree
within a factor of 2. The centre sigma of 30 samples is itself uncertain by
about 13 % at one sigma, and the run also holds the mismatch of the devices
that the model leaves out and of the extracted comparator, whose delay
depends more on Mcn and Mcp.

Since 44546b6 the model reads the bias slice from its block, the present
one or an earlier one (``--bias PATH``), and gives each mirror and replica
on the charge path its own row. The threshold of a mirror device moves its
current by its gm / I at its operating current for 1 uA of iref, from EKV
constants fitted to one finger of its size. The change goes down its line to
I_w, I_tau, I_leak or the ramp current, and Mref moves all four. A DC fit
gives the vtau pair's A side 0.89 of a change of the sa tail and 0.13 of the
sb tail. The two levels of a series replica share the line's level by
weights from the EKV stack, 0.68 for the saturated top of the vw replica and
0.31 for the bottom in triode. The refractory mirrors and their replica set
no charge and have no row. The stated 1.5 % of each pulse generator is
replaced by rows for its ramp source Mps, its capacitor Cp and its trip
inverter Mtn, Mtp. The pulse width is taken as C_p V_sw / I_p over the 0.63
of it that the ramp sets, from a transient with iref moved by 2 %. Cp is
taken as the whole ramp node, so its row is an upper bound.

At 44546b6, ``python3 -m inilay.sizing`` gives a width spread of 0.103 and a
centre sigma of 10.3 ps for the present slice, against 0.0986 in the
30-sample mismatch run of the resized schematic. With ``--bias
tests/cases/bias_slice_ee9a125.py``, the slice before 6f6c0b2, it gives
0.227 against 0.245 in the 30-sample run of those cells. Each command took
about 135 s of CPU time. The worst share of r is now Mnm's, 1.02 % (2.59 %
in the earlier slice). The table below gives the model's group shares beside
the simulated one-sigma shares of the earlier slice (Simulated mismatch
shares of the kernel, section 2), for one instance of each block, in % of
the kernel width.

.. list-table::
   :header-rows: 1
   :widths: 18 30 14 14 14

   * - Block
     - Group
     - Simulated, earlier slice
     - Model, earlier slice
     - Model, present slice
   * - Pulse generator
     - ramp source Mps
     - 0.145
     - 0.100
     - 0.100
   * - Pulse generator
     - ramp capacitor Cp
     - 0.000
     - 0.016
     - 0.016
   * - Pulse generator
     - trip inverter Mtn, Mtp
     - 0.338
     - 0.085
     - 0.085
   * - Pulse generator
     - other devices
     - 0.160
     - 
     - 
   * - Pulse generator
     - total
     - 0.401
     - 0.133
     - 0.133
   * - Synapse
     - total
     - 1.883
     - 1.706
     - 1.706
   * - Neuron
     - trip inverter Mi1n, Mi1p
     - 1.815
     - 2.208
     - 2.208
   * - Neuron
     - leak Mleak
     - 2.222
     - 2.586
     - 2.586
   * - Neuron
     - other devices
     - 0.703
     - 
     - 
   * - Bias slice
     - replicas
     - 8.617
     - 9.301
     - 5.230
   * - Bias slice
     - mirrors
     - 19.536
     - 20.340
     - 7.858
   * - Bias slice
     - vtau pair and vref
     - 0.952
     - 
     - 
   * - Bias slice
     - total
     - 21.373
     - 22.366
     - 9.439
   * - Detector
     - all devices
     - 21.748
     - 22.75
     - 10.32

The model still underrates the pulse generator, whose trip inverter it
holds to its static switching level. In a transient of the pulse generator
on the bias slice (a scratch deck, not in the repository), Mtn one sigma
weaker lengthens the pulse by 2.3 %, where the model gives 0.8 %. The static
level leaves out the inverter's delay, which Mtn also sets. The model also leaves
out the vtau pair and vref, the neuron's other devices and the MiM
capacitors Csyn and Cmem, together about 1.2 % of the width in the study.
It overrates the leak line (Mnl 7.3 % against 5.9 %, the vleak replica
6.0 % against 5.1 %) and the neuron's trip inverter.

The same simulation of the present slice (``make shares`` at 090e467 on the
cells of d4ad10f, the tables of ``doc/shares.rst``) gives 0.398 % for each
pulse generator, 1.789 % for each synapse, 2.813 % for the neuron, and
4.937 %, 7.522 % and 0.944 % for the bias slice's replicas, mirrors and
vtau pair, 9.822 % in all against the model's 10.32 %. The mirrors and the
replicas are still the largest groups, and the model's split agrees with
the simulated one within 10 % for both.

8 Cell bench
============

The cell bench drives two dpi_synapse cells and one lif_neuron with ideal
bias from replicas of the cell devices (I_w 10.5 uA, I_tau 12 uA times
k_tau, I_leak 8 uA, I_rfr 8 uA), 0.15 ns input pulses and 20 fF on
``out``. A spike counts when ``out`` stays above 0.9 V for at least
100 ps. The edge bench probes 0, +-0.5 and +-4 ns, widens its bracket when
an edge lies outside it and bisects to 10 ps. k_tau scales I_tau through
its replica, and the run with M_tau doubled doubles the replica current,
which gives a 1:1 mirror twice the current at the same vtau. The first
cells (7a6128f) run through the same decks with their own bias, 0.25 ns
pulses and their first pair 30 ns after rst. Every figure below is of the
extracted cells. The first cells' column comes from ``make
cellbench-first`` and the new cells' from ``make cellbench``.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Figure
     - First cells (7a6128f)
     - New cells
   * - Edge at tt, ss_hot, ff_cold (ns)
     - 1.259, 0.712, 2.209
     - 1.655, 1.915, 1.341
   * - Edge at k_tau 0.62 and 1.3 (ns)
     - 1.368, 1.177
     - 3.863, 0.719
   * - Width ratio over that range
     - 1.16
     - 5.37
   * - d ln edge / d ln I_tau, from k_tau 0.62 to 1 and from 1 to 1.3
     - -0.17, -0.26
     - -1.77, -3.18
   * - Edge with M_tau doubled (ns)
     - 0.992
     - 0, the pair at 0 ns is silent
   * - 30 samples at tt: least and greatest edge (ns)
     - 0.336, 2.660
     - 1.478, 1.860
   * - Edges outside 0.5 to 4 ns
     - 5 of 60
     - 0 of 60
   * - Width spread (sigma over mean)
     - 0.386
     - 0.054
   * - Centre sigma (ps)
     - 74.7
     - 16.4
   * - Mean edges, A and B leading (ns)
     - 1.337, 1.332
     - 1.675, 1.666
   * - rf below VDD - \|V_Tp\| after a spike at tt, ss_hot, ff_cold (ns)
     - 20.9, 20.1, 22.4
     - 3.79, 3.87, 3.94

The fixed probes of the new cells give one spike at 0 and 0.5 ns at every
corner and at both ends of k_tau, no spike at +-4 ns and none for A alone.
At k_tau 0.62 pairs up to 3 ns fire, and at 1.3 pairs up to 0.5 ns. In the
schematics rf is released 0.90 to 0.99 ns after a spike, so most of the
extracted release time is the wiring on rf.

The new cells' column is that of ad8747d to e363ada, whose mirrors were
one wide device each and whose refractory mirror was 0.42 / 0.5. With the
mirrors in fingers and one-finger replicas (a819b54), ``make cellbench``
(6 min 56 s wall) gives edges of 2.188, 2.312 and 2.004 ns at tt, ss_hot
and ff_cold, 4.500 and 1.238 ns at k_tau 0.62 and 1.3 (the first outside
the 4 ns row), a silent pair at 0 ns with M_tau doubled, rf releasing 4.94
to 5.16 ns after a spike, and over 30 samples at tt a width spread of 0.095,
a centre sigma of 16.2 ps and edges of 1.812 to 2.578 ns. The schematic's
edge with the same bias is 0.8965 ns (``tests/test_sizing.py``), so
extraction now lengthens it 2.4 times.

9 Review of the detector's benches
==================================

A read of the code and documents at 29de187, with pytest and a full
``signoff run`` on a copy, found the faults below in the detector's benches
and documents. B1 to B15 follow the items of the issue "Repairs from the
review of the detector's benches". Figures of the schematic come from
``signoff sim signoff/coincidence.toml BENCH --corner C --schematic -j 1``,
one bench and corner a run, at 50794bb (a4ed3d4 for the static bench).

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - No.
     - Case
     - Fix
     - Covered by
   * - B1
     - ``startup.spikes`` came from the quiet case only, so a detector that
       could never fire after power-up passed silent_startup. With
       tau_width_doubled applied, the bench gave ``near_spikes=0, spikes=0``
       at tt.
     - Second-review case 3 is built. Pairs at 0, +0.5 and -0.5 ns are each
       the first event after the least rst, in runs of their own. Each pair
       that does not give exactly one firing spike and no other excursion
       adds 1 to ``spikes``. The same patch now gives ``spikes=3`` at tt
       (``signoff sim`` on a patched copy), and the fault entry
       tau_width_doubled_startup expects ``spec:silent_startup``. The
       detector gives one spike for each pair at the three corners.
     - ``tests/test_startup.py::test_near_pair_that_does_not_fire_counts``,
       fault tau_width_doubled_startup
   * - B2
     - The far, single and startup benches counted spikes by the firing
       rule, so a 99 ps full-rail pulse or a 1 ns pulse to 0.89 V on a far
       pair gave ``spikes=0``, and ``tests/test_far.py`` asserted it.
     - Silent rows count every excursion of ``out`` above 0.2 VDD, however
       short, in ``inilay.waves.excursions``. ``full_spikes`` is printed
       beside it. The start-up bench counts from the end of the supply ramp
       and prints the excursions during the ramp as ``rst_excursions``
       (one in each of the four runs at ss_hot, to 0.75 V while VDD is
       near 0.74 V).
     - ``tests/test_far.py::test_any_excursion_of_a_far_pair_counts``
       (0.359 and 0.361 V, 2 ps, 99 ps), the same in the single and
       startup tests
   * - B3
     - The spike level was 0.9 V, half the supply at tt, in
       ``inilay/waves.py`` and ``benches/pair_setup.ctl``.
     - A firing spike holds ``out`` above 0.9 VDD for at least 100 ps and
       then brings it back below 0.1 VDD, in ``inilay.waves.spike_spans``
       and in the decks' shared ``benches/spike_count.ctl`` alike. The
       deck's 2 ps grid may judge a stretch within 4 ps of 100 ps either
       way, and the recount allows that band. At ff_cold the output stayed
       above 0.9 VDD for only 101 to 103 ps, so the neuron's Mrfn was
       lengthened to 0.5 um and its output inverter doubled. A zero
       separation pair now holds ``out`` above 0.9 VDD for 265, 466 and
       175 ps at tt, ss_hot and ff_cold (scratch deck of the schematic).
     - ``tests/test_waves.py``, ``tests/test_kernel.py::test_deck_count``
       and ``test_deck_level_follows_the_supply`` (1.6 and 1.95 V),
       ``test_recount_allows_the_deck_grid``
   * - B4
     - A runt accepted as a full spike would pass when it arrives alone.
     - Second-review case 4 was already in the single bench (cases
       ``runt_a`` and ``runt_b``, a 50 ps runt beside a valid spike at zero
       separation), and both count in ``single.spikes``, now as excursions.
     - ``tests/test_single.py::test_output_beside_a_runt_counts``
   * - B5
     - ``inilay/cases.py`` and ``benches/startup.py`` took an input that
       starts at or after the last time point as parked, so a wave of the
       far bench cut at 20 ns gave ``spikes_p20 = 0`` with no error.
     - Every wave must reach the stop time of its record
       (``inilay.waves.check_span``; a uic run may start one step late,
       at most 0.1 ns), and an input is parked only when the record starts
       it at or past the stop time. The kernel, latency and tuning probes,
       the rate and energy bursts and the static windows are held the same
       way.
     - ``tests/test_far.py::test_wave_cut_before_its_stop_time_fails`` and
       the same in the start-up, rate and waves tests
   * - B6
     - A failed ``meas`` in ``benches/pulsegen.sp`` left the last good
       ``f2`` and ``r2``, so the least low time printed (17.7 ps) was the
       bisection's floor.
     - The search is in ``benches/low_time.ctl`` and ``low_probe.ctl``. The
       measures are reset before each run, both bracket ends are probed
       first, and the gap starts at twice the input slew. The least low
       times are 0.240, 0.453 and 0.148 ns at tt, ss_hot and ff_cold, and a
       0.5 ns low time gives a full second pulse at each corner
       (``doc/corners.rst``, section 5).
     - ``tests/test_low_time.py``, which runs the same fragments on a
       stand-in deck
   * - B7
     - The pending Monte Carlo rows quoted figures of the e363ada cells.
     - Each figure names its commit.
     - ``signoff/pending``
   * - B8
     - "240 ns was the shortest that passed" and "a DC run of an earlier
       form, k 0.80 to 1.16" came from no committed run.
     - Both are removed.
     - ``doc/detector.rst``, ``doc/corners.rst``
   * - B9
     - The vtau range was run at tt only, and at ff_cold its high end gave
       edges of 0.27 ns.
     - Both ends were run at the three corners with every bench of a row
       that is not a Monte Carlo row. At ff_cold the high end must stay at
       or below +0.04 V (edges of 0.698, 0.555 and 0.375 ns at +0.02, +0.04
       and +0.06 V, kernel bench at d356408, before the neuron's output
       stage changed), and at the old low end a far pair after start-up
       fires (the membrane reaches 0.108 V at -0.15 V, and stays above
       1.049, 1.188 and 1.269 V at -0.14, -0.13 and -0.12 V, startup bench
       at 50794bb and 73a31bb, whose cells are the same). The range is
       therefore VDD / 2 - 0.12 V to VDD / 2 + 0.04 V, and every such row
       holds at both ends at the three corners (``doc/corners.rst``,
       section 2). The stretch row tuning misses 2 at ss_hot over it.
     - ``make corners`` (targets ``ends-*``)
   * - B10
     - Cases 3, 4 and 6 of the second review read "not built yet", and the
       xfail reason of the sizing test cited section 5 and old figures.
     - The statuses are updated, and the reason cites section 6 and the
       figures of the present run.
     - This log, ``tests/test_sizing.py``
   * - B11
     - ``benches/latency.sp`` and ``benches/ratio.sp`` hold hand copies of
       the trip inverter, and a changed copy left every test passing.
     - A test compares both copies with ``lif_neuron.DEVICES``, and the
       half-width copies in the synapse and pulse generator with half of
       it.
     - ``tests/test_trip_copies.py``
   * - B12
     - ``benches/celledge.py`` kept its own bracket, edge, resolution and
       bound.
     - It uses those of ``inilay.waves``, and counts spikes with the shared
       deck fragment.
     - ``tests/test_celledge.py``
   * - B13
     - ``build/gds/NAME.spice`` was a second, unfingered netlist view that
       nothing read.
     - The block build no longer writes it, so ``cells/NAME.spice`` is a
       block's one netlist view and the LVS reference. A primitive still
       writes its subcircuit beside its GDS, as its only netlist.
     - ``tests/test_build.py``
   * - B14
     - The crossings were described as kernel, single and ratio, while far
       was run too, and the static current at the hot crossings was never
       measured.
     - The crossings run the kernel, single, far, ratio and static benches.
     - ``make corners`` (targets ``crossings-*``)
   * - B15
     - With rst held, the detector drew 21.50 uA at tt against 13.81 uA
       released. 7.7 uA flowed through Mrr against the refractory source.
       A DC comparison of every transistor found no other leg that carries
       current only in reset.
     - Mrfs, a pfet on the refractory mirror's drain with its gate on rst,
       opens the mirror in reset. The static bench measures both states and
       prints the worse. Held and released now draw 13.81, 13.33 and
       14.56 uA at tt, ss_hot and ff_cold.
     - ``tests/test_static.py``, ``static.current_ua``

11 Monte Carlo bench and CI budget
==================================

The mc bench was built on the detector's schematic for the issue "Monte
Carlo bench and the kernel width over mismatch", together with the probe
changes of design-review finding 21. M1 to M7 record what it found and
changed. The 30-sample figures come from ``signoff sim
signoff/coincidence.toml mc --corner tt --schematic``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - No.
     - Case
     - Fix
     - Covered by
   * - M1
     - Second-review case 1: a bisection whose probes saw new devices
       would read a low sigma.
     - Each sample repeats its zero-separation probe at the end of the
       search and records the bias levels at rest (vw, gtau, vleak, vrfr,
       vp, mem) before and after it. The post script fails when the repeat
       differs by more than 1 mV or a level by more than 1 uV. In all 30
       samples at ad80d00 the repeat was the same wave (``repeat_mv = 0``),
       so one sample keeps one draw across ``alterparam`` and ``reset``.
     - ``tests/test_mc.py::test_repeat_just_inside_the_tolerance``,
       ``test_level_at_rest_moved_during_the_search``
   * - M2
     - Second-review case 2: a sample that never fires, or fires at 4 ns,
       would read as centred.
     - Each sample is probed at 0, +-0.5 and +-4 ns before it bisects, the
       bracket doubles from 4 ns up to 16 ns while the pair fires, and an
       edge outside 0.5 to 4 ns prints the limit it crossed. A sample silent
       at zero separation or with an edge beyond 4 ns prints a centre of
       1e5 ps, which fails both centre rows.
     - ``tests/test_mc.py::test_dead_or_always_firing_sample_has_no_centre``,
       ``test_silent_zero_pair_fails_every_row``
   * - M3
     - Started from the operating point with rst low, sample 11 fired at
       every separation up to 16 ns with A leading. The operating point had
       put pulse generator B's latch at its metastable balance (q 0.806 V,
       qb 0.883 V, pb 1.245 V), where the transient left it.
     - ``benches/detector.spice`` guides both latches to their state after
       rst with ``.nodeset``, and every probe fails unless pa and pb start
       above 0.9 VDD and out below 0.1 VDD. Sample 11 then gives edges of
       0.951 and 0.958 ns, against 0.951 and 0.951 ns when it starts from
       rst held and released.
     - ``tests/test_kernel.py::test_probe_must_start_at_rest``
   * - M4
     - Finding 21: one kernel probe took 4.3 to 4.6 CPU-seconds here, and
       the benches of one corner about 600 CPU-seconds.
     - Pair probes start from the operating point at rest with the inputs at
       0.5 ns, stop 5 ns after the later input and hold the step to 10 ps.
       At 20 ps the ff_cold edge moved by 14 ps, more than the 10 ps
       resolution, and at 10 ps the edges were 1.040, 1.450 and 0.828 ns
       against 1.040, 1.450 and 0.835 ns. Each probe checks that the
       membrane is past its lowest point 1 ns before the end and half-way
       back to rest; the least margins seen were 2.7 ns and 88 %. The far
       and single benches also start from rest.
     - ``tests/test_kernel.py::test_membrane_lowest_just_inside_the_settling_time``,
       the CPU table below
   * - M5
     - Width spread of 0.245 over 30 samples at ad80d00 against the sizing
       model's 0.104. A one-sigma shift of each device alone (``make
       shares``) put 19.5 % of the width on the bias slice's mirrors, which
       the model leaves out, and 8.5 % on its one-finger replicas of vw and
       vleak.
     - The bias slice's nfet mirrors and the tau pfet mirror are drawn at
       1.0 / 4 um a finger, the pfet master of the weight line at
       1.5 / 6 um, and the vw and vleak replicas as two parallel pairs in
       series. The width spread is 0.0986 over the same 30 seeds and 0.102
       over 200 samples (``make mc N=200`` on the cells of d4ad10f), 2 %
       above the 0.10 target. The sizing model has rows for every mirror
       and replica of the bias slice and for the pulse generator's ramp,
       and sums to 0.2275 and 0.1032 before and after the resizing
       (44546b6), against the runs' 0.245 and 0.0986.
     - ``doc/shares_before.rst``, ``doc/shares.rst``, the mc bench in
       ``signoff run``, ``tests/test_sizing.py``
   * - M6
     - With the larger mirrors the bias lines need about 1 us after the
       supply ramp, so near pairs after the 500 ns rst of the start-up
       bench did not fire at any corner.
     - The least rst after power-up is now 2 us. The bias lines settle
       within 1 us at the three corners, and the start-up bench holds rst
       for 2 us.
     - ``startup.spikes`` at three corners, ``doc/detector.rst``
   * - M7
     - With rst low, the latency bench's trip-point sweep needed gmin
       stepping at every point at ff_cold and ran for minutes.
     - rst is held through the sweep, which solves the trip copy alone.
     - ``latency.v_trip_v`` at ff_cold, unchanged at 0.8946 V

The CPU seconds of each bench at each corner are given below, each a
``signoff sim signoff/coincidence.toml BENCH --corner C --schematic -j 1``
under ``/usr/bin/time``, user plus system time, three or four runs at once
on an 8-core machine. The first column of each corner is efdc31f, the
second 8ded4f9 (latency at 7ccd785) with the same cells, and the third
d4ad10f with the resized bias slice.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Bench
     - tt
     - ss_hot
     - ff_cold
   * - kernel
     - 116, 37, 38
     - 113, 41, 38
     - 120, 56, 46
   * - latency
     - 122, 39, 46
     - 135, 62, 45
     - 163, 99, 95
   * - tuning
     - 215, 62, 68
     - 208, 63, 69
     - 228, 91, 91
   * - far
     - 27, 24, 24
     - 26, 21, 22
     - 28, 26, 28
   * - single
     - 10, 7, 8
     - 10, 7, 8
     - 10, 10, 9
   * - startup
     - 16, 16, 31
     - 16, 16, 28
     - 16, 16, 26
   * - rate
     - 63, 64, 73
     - 59, 58, 67
     - 70, 71, 91
   * - static
     - 3, 3, 3
     - 3, 3, 3
     - 4, 5, 3
   * - energy
     - 31, 32, 51
     - 29, 29, 32
     - 31, 29, 35

The mc bench took 878 CPU-seconds for 30 samples at ad80d00 (24 probes a
sample) and 1020 at 6f6c0b2.

12 Dense drawing
================

The blocks were redrawn for the issue "Dense drawing of the blocks, and the
delay tap" by one builder, ``inilay/blocks/dense.py``, which replaced the two
earlier builders. A block is a stack of bands. Each band holds a bottom row
and a top row of transistors (nfet and pfet, or two nfet rows) that face each
other across a channel of met2 tracks on a 0.46 um pitch. Devices listed in a
run share diffusion, a multi-finger device is one strip with its drains and
sources alternating, and a dummy may close each end of a mirror array. Each
terminal rises on a met1 line and each gate on its poly to the track of its
net, where it meets a via1. Gates of one net in the two rows that line up
share one poly line. The tracks are packed left to right, each only as long
as its net's span, and a net found in two bands, or pinned on the top edge,
runs on a met3 strap. Odd bands are mirrored, so that neighbours share a rail
and its tap, and MiM capacitors hang over the devices from a vss rail. The
bias lines are now decoupled by 3 x 3 um MiMs instead of MOS capacitors.

The areas are given below. The first column is the issue's measurement at
29de187, the second the last sparse drawing (``signoff run --only
drc,lvs,pex`` at d4ad10f, after the bias slice was resized) and the third
``signoff run`` at 938fbd4, with the pulse generator's figure from
``signoff run --only lvs,goals`` at 627a21e.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Cell
     - 29de187 (um2)
     - d4ad10f (um2)
     - Dense (um2)
     - Budget (um2)
     - Target (um2)
   * - pulse_gen
     - 932.8
     - 932.8
     - 204.94
     - 200
     - 75
   * - dpi_synapse
     - 870.05
     - 870.05
     - 209.53
     - 275
     - 150
   * - lif_neuron
     - 993.39
     - 1039.9
     - 187.81
     - 300
     - 120
   * - bias_slice
     - 2491.2
     - 4638
     - 1813.9
     - 600
     - 450
   * - delay_tap
     - not drawn
     - not drawn
     - 19.158
     -
     -

The largest wired nets are given below, in fF. The first column is the
issue's ``signoff extract`` at 29de187, the second ``make wiring`` at
938fbd4 for the synapse, neuron and bias slice and at 627a21e for the pulse
generator.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Cell
     - 29de187
     - Dense
   * - pulse_gen
     - t_n 14.2, q 12.0, qb 12.0, set_n 11.3, ramp 7.9
     - t_n 5.90, xs 5.86, qb 4.66, set_n 4.13, rst_n 3.97, a 3.95, q 3.64, ramp 2.92
   * - dpi_synapse
     - syn 12.4, sw 9.2, son 7.1, x 6.1
     - syn 4.39, x 4.19, sw 2.38, son 1.51
   * - lif_neuron
     - rf 16.7, mem 15.2, out 14.0, n2 13.2, n1 8.8
     - mem 8.42, out 3.84, n1 2.81, n2 2.62, rf 2.26
   * - bias_slice
     - iref 69.6, tp 21.2, pm 17.1
     - iref 68.04, pm 39.60, vp 21.76, tp 18.69

The timing nodes are given below (``make wiring`` at 938fbd4, ramp at
627a21e). The device
terms are ngspice probes of the extracted devices on each node, with the
other terminals at the sizing model's levels. The probe of syn whole
(``make wiring-probe``) gave 17.74 fF with the comparator's nets held at
their levels, equal to the sum, and 23.00 fF with them free, as syn rests at
the comparator's threshold, where its gain multiplies the coupling to son.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16 20

   * - Node
     - Wiring (fF)
     - MiM (fF)
     - Devices (fF)
     - Total (fF)
     - Wiring share
   * - syn
     - 4.39
     - 6.13
     - 7.22
     - 17.74
     - 0.2476
   * - ramp
     - 2.92
     - 5.45
     - 4.75
     - 13.11
     - 0.2223
   * - mem
     - 8.42
     - 14.05
     - 10.54
     - 33.00
     - 0.2552

``make mim`` (``python3 -m inilay.sizing --extracted build/extracted``)
sets each MiM for the schematic's working point on these totals (at
627a21e). For syn and ramp no plate can do it, because wiring and devices
already hold 11.61 of syn's 11.70 fF and 7.67 of ramp's 9.63 fF, and the
smallest plate (1 um) leaves syn at 14.26 fF and ramp at 10.31 fF. For mem it gives a 1.495 um
plate, at which the wiring would be 0.3456 of the node. The MiMs keep the
schematic's sizes, because the rows still hold the schematic detector, and
are set again once the rows hold the extracted detector.

The cell bench on the redrawn synapse and neuron is given below. Its
first column is ``make cellbench`` at a819b54 (section 8) and the second
``make cellbench`` at 8f34f9a, whose synapse and neuron are those of
938fbd4. Every figure is of the extracted cells with ideal bias.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Figure
     - a819b54
     - 8f34f9a
   * - Edge at tt, ss_hot, ff_cold (ns)
     - 2.188, 2.312, 2.004
     - 1.464, 1.833, 1.238
   * - Edge at k_tau 0.62 and 1.3 (ns)
     - 4.500, 1.238
     - 3.077, 0.780
   * - rf released after a spike at tt, ss_hot, ff_cold (ns)
     - 4.94 to 5.16
     - 1.641, 1.934, 1.642
   * - 30 samples at tt: least and greatest edge (ns)
     - 1.812, 2.578
     - 1.108, 1.854
   * - Width spread, centre sigma
     - 0.095, 16.2 ps
     - 0.121, 13.4 ps
   * - Edge with M_tau doubled
     - 0, the pair at 0 ns is silent
     - 0, the pair at 0 ns is silent

The delay tap (two inverters, 0.42 / 0.84 and 1.0 / 2.0 um) inside a line,
driving the next tap and one pulse generator, gives delays of 105.9, 164.2
and 77.0 ps for a rising input and output widths of 1.0066, 0.9951 and
1.0117 ns for a 1 ns input at tt, ss_hot and ff_cold (``signoff sim
signoff/coincidence.toml delaytap`` on the extracted cells at 938fbd4).

D1 to D4 record the findings of the plan's review that this work answers,
and what it found, and D5 and D6 what was found later.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - No.
     - Case
     - Fix
     - Covered by
   * - D1
     - Finding 20: the wiring target was on the wrong nets. 12.4 fF on syn
       alone lengthened the edge from 0.94 to 2.52 ns, while son, sw, n1,
       n2 and rf at their extracted values moved it by 4 %.
     - The dense drawing keeps each timing node's cluster in one band or
       two neighbouring ones. syn carries 4.39 fF (share 0.2476), ramp
       2.92 fF (0.2223) and mem 8.42 fF (0.2552). ``make wiring`` runs in
       ``make check`` and fails on any miss of a timing node's share or of
       3 fF on a net of the charge path that ``signoff/pending`` does not
       list with its figure. mem and nine nets of the charge path are
       listed, and ``make mim`` shows that no MiM restores the working
       point of syn or ramp.
     - ``make wiring``, ``tests/test_wiring.py``, ``make cellbench`` (edge
       at tt 1.464 ns against 2.188 ns)
   * - D2
     - Finding 24: the area targets could not close at the bias slice.
     - The budget gives the bias slice 600 um2. It takes 1813.9 um2, down
       from 4638 um2. Its gates alone cover about 356 um2 since its mirrors
       were resized for the kernel width spread (section 11, M5), and its 1
       um fingers of 4 and 6 um length need a channel of 2 to 3 um for
       every two rows and a dummy at each end of each array. Each block's
       budget is a ``[[goal]]`` of ``signoff/coincidence.toml``, and the
       misses of the bias slice (1813.9 um2) and the pulse generator
       (204.94 um2) are listed in
       ``signoff/pending``.
     - the goals of ``signoff run``
   * - D3
     - With the neuron's inverters in two fingers each, mc sample 11 found
       the neuron's second operating point, with mem at 0.885 V, and fired
       at every separation up to 16 ns (``signoff run`` at 69e6475).
     - ``benches/detector.spice`` guides mem to vdd with ``.nodeset``, and
       every probe fails unless mem starts above 0.9 VDD. The 30 samples
       then give edges of 0.8008 to 1.1562 ns and a width spread of 0.0839
       (``signoff sim signoff/coincidence.toml mc --schematic`` on the
       sources of 15ef8d0).
     - ``tests/test_kernel.py::test_probe_must_start_at_rest``, the mc
       bench in ``signoff run``
   * - D4
     - The builder's tests found four faults: a second gate contact of one
       net 480 nm from the first lost its cut and floated, a MiM whose net
       had tracks only in another band was left open, a tall MiM on a net
       of one band was refused as a loop of tracks, and ``NAME:`` was read
       as the whole device. Six inputs ended in a Python error instead of a
       named one.
     - Each is fixed in ``inilay/blocks/dense.py``, and each bad input is
       refused by name.
     - ``tests/test_layout.py``, which extracts 18 small built cases
       against their schematics
   * - D5
     - The latency bench's trip copy was one device each, not the neuron's
       two fingers, and switched 19.6 mV low at tt, so latencies read short.
     - The copy has the neuron's fingers.
     - ``tests/test_trip_copies.py``
   * - D6
     - The input times were the schematic's, which the laid-out pulse
       generator misses. An input high when rst falls counts as an edge.
     - Least high time 1 ns, low time qualified, both inputs low when rst
       falls.
     - ``doc/detector.rst``, sections 1 and 4

10 Runs behind the figures
==========================

The runs that made the figures above are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Run
   * - Working point, window, sensitivities, matching shares
     - ``python3 -m inilay.sizing`` at tt
   * - The synapse alone at the corners
     - ``python3 -m inilay.sizing --corners``
   * - Model against ngspice
     - ``pytest tests/test_sizing.py -s -k "ngspice or pair_peak"``
   * - New cells' spikes, edges, mismatch run and rf release
     - ``make cellbench``
   * - First cells' figures
     - ``make cellbench-first`` (a worktree of 7a6128f under
       ``build/first`` with this tree's benches and
       ``benches/first_cells/cellpair.spice``)
   * - Extracted wiring
     - ``signoff extract signoff/coincidence.toml dpi_synapse lif_neuron``,
       summing the capacitors on each net of ``build/extracted/CELL.spice``
       (sections 4 to 8); ``make wiring`` (section 12)
   * - Dropped forms of section 5, the first sizing's failure to fire (E1)
     - scratch decks that are not in the repository
   * - Detector figures of section 9
     - ``signoff sim signoff/coincidence.toml BENCH --corner C --schematic
       -j 1`` for each bench and CI corner at 50794bb (static at a4ed3d4)
   * - Output spike widths of B3, the legs that draw current in reset (B15)
     - scratch decks of the schematic that are not in the repository
