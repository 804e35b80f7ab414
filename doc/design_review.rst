Design review
=============

We keep one row here for each of the fourteen findings of "Design review of the wirecode plan"
(R1 to R14), for each of the four cases from the second review of the plan (S1 to S4, issue 6
of the tracker), and for each finding of the later rounds (C1 to C5, E1, E2, V1 to V3) once the
part it concerns is built (C1 in part, C3, C4, E2 and V2 so far), and one for each fault found later, named by its issue in the tracker (I17, I18). S1 to S4 were checked by reading the plan, since none of the parts they concern
exists yet, and each holds for the plan as written. None of their fixes is built yet, and the rule
each one sets is written into the description of the part in ``wirecode/cells.py``. Plan steps are the numbered steps of "wirecode architecture", section "Order of work".

Each row names the test or run that covers its fix. Where that cover is not built yet, the row says
so and names the plan step that will build it, and the same item stands as a row in
``signoff/pending``, which CI prints on every run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - lclayout draws each diffusion at least 0.73 um wide on a 0.48 um gate pitch, so the
       diffusion ends 0.115 um from the side edge. Two ``wc_inv_1`` abutted leave 0.23 um, and so
       does a diffusion break inside an XOR, where difftap.3 needs 0.27 um. On a 0.48 um routing
       grid at offset 0.24 um, lclayout stops with "Gate not x-aligned on grid".
     - lclayout grid at 0.24 um (OpenROAD tracks stay at 0.48 um). The finishing pass trims
       diffusion ends to 0.135 um from the side edge and 0.27 um across a break, and moves the end
       licons.
     - signoff abutment and drc on ``wc_inv_1`` (this release); pytest of the finishing pass. XOR
       part not built yet: plan step 4 (``wc_pre_1`` and ``wc_genc_1``).
   * - R2
     - high
     - ``wc_gdec_1`` is judged alone, with VVDD and VVSS biased to the rails, Z = 1, OT = 1 and
       NEG ^ X = 1. The XOR drives NX = 1 through the mux onto PP against the pull-down on Z. PP
       sits at a ratioed level, tens of uA flow, and the Liberty records a leakage the row never
       has. A driven NXP does the same.
     - The mux reaches PP through a transmission gate on Z and ZN, and the pull-down stays. ZN
       becomes a pin with ``legal = "Z ^ ZN"``, and NX is three-state. The cell is judged in a
       fixture with its own ``wc_gsw_1``, not with bias.
     - not built yet: plan step 5 (``wc_gdec_1`` and ``wc_gsw_1``; signoff logic and arcs on
       ``wc_gdec_1`` in its fixture).
   * - R3
     - high
     - A ``wc_buf_4`` on OT, or an inverter making OTN. With Y = 000 held at ss, OT floats behind
       the encoder's switches and drifts to mid-rail within tens of us. The buffer, on the real
       rails, then draws crowbar current in the 0X state.
     - A floating net reaches only transmission-gate terminals, selects and pull-downs. No buffer
       or inverter may sit on OT, OTN, a gated NEG or a virtual rail, and the row generator refuses
       one. OT drive is sized inside ``wc_genc_1``.
     - not built yet: plan step 6 (central-cell block; pytest of the row generator's refusal, and
       ``zero`` started with floating nets at VDD/2, bounding the VDDG current).
   * - R4
     - medium
     - RN = 0, G = 1, bus triplet 101, X = 5. The triplet latches clear to 000, but ``wc_pre_1``
       reads the bus, so Z = 0 and the gated encoder takes 000 as 2X. The gated row gives 10 where
       the baseline gives 0. Power-up can leave Z = 0 the same way.
     - RN becomes a pin of ``wc_pre_1`` and forces Z = 1 (the RN = 0 rows of its Liberty
       statetable). The golden model treats clear as 0X for both rows.
     - not built yet: plan step 6 (``golden`` clear vectors in both phases, and starts with Z at
       each level).
   * - R5
     - medium
     - ``zero`` on the flat block cannot separate the encoder's leakage from the rest of VDDG. In
       the row a 0X triplet always gates the encoder, so an ungated case at the same inputs never
       occurs. At tt and ff the encoder leaks a few pA, which is below ngspice's default gmin floor
       (about 1.8 pA per reverse-biased junction).
     - An ``encleak`` bench on ``wc_genc_1`` alone on its own supply: every triplet, with Z = 1
       against Z = 0, at every corner. It runs with gmin at 1e-15, and again at 1e-16, and the two
       runs must agree within 10%.
     - ``encleak`` on ``wc_genc_1``, with a binding ratio row for each triplet and
       ``encleak_gmin_spread`` in signoff's spec check at tt, ss and ff, all met.
       ``wc_nenc_1`` beside it waits for that cell (plan step 7). The Liberty leakage of every
       built cell is simulated with gmin at 1e-15 S, in our runs and in signoff's (``[spice]``).
   * - R6
     - medium
     - A row is held at 111 at ss, then the bus goes to 011 and G rises. PP is valid only after each
       group's switch has recharged VVDD and VVSS under five XORs. No Liberty arc crosses a virtual
       rail, and no bench measures this. A switch sized on a four-decoder group is about 25% short
       for a five-XOR group.
     - A ``wake`` bench on row-shaped groups, started from the drifted state, bound at tt and ss.
       ``wc_gsw_1`` is sized on it, and the least G-high time is printed in the datasheets. The
       golden G-high time is set from it with a margin.
     - not built yet: plan step 5 (``wake``).
   * - R7
     - high
     - The energy study shared its inputs. The gated row's G buffer charged its latches' G pins from
       VDDG, while the ideal source charged the baseline's. That is about 0.1 pJ per multiply on
       one side only, the same order as the saving being measured.
     - Each row has its own input pins and the same input stage on its own supply.
     - not built yet: plan step 8 (energy study; pytest with the same circuit on both sides giving
       a ratio of 1.00).
   * - R8
     - high
     - ``golden`` run as one 2048-vector transient of the two-row block per corner costs 1 to 3 s
       per vector, or 35 to 100 minutes per corner. That is past the bench's 30-minute default and
       CI's 60 minutes. Measured cost: 4.5 us per device per Newton iteration, and 30 s to set up
       900 MOSFETs.
     - Golden checks the gated row at tt and ss in 8 parallel runs of one code each, each starting
       and ending at 0X. The baseline is checked on every energy vector. Extraction is capacitance
       only, and each stage has a core-minute budget.
     - The CI stage-time line exists (``.ci/run`` prints it). The golden runs it bounds are not
       built yet: plan step 6 (``golden``).
   * - R9
     - high
     - Faults 1 to 3 were aimed at ``spec:golden`` as well as ``logic``. signoff runs each fault in
       a copy with max(1, cores / faults) cores and a 60-minute limit, so every golden copy times
       out and the faults check fails.
     - Each fault is aimed once, at the cheapest check that catches it: faults 1 and 2 at
       ``logic``, 3 at ``spec:gsw``, 4 at ``spec:wake``. Golden is never a fault target.
     - not built yet: plan step 6 (first three faults) and plan step 7 (fourth fault); signoff
       faults.
   * - R10
     - high
     - ngspice keeps every node of a long transient in memory. One golden run holds about 3 GB with
       capacitance only, or 15 GB with resistance, so parallel runs plus fault copies exceed the
       24 GiB machine.
     - Long benches save only the vectors they measure, and ``.ci/run`` prints each stage's peak
       memory.
     - The CI peak-memory line exists (``.ci/run`` prints it). The long benches it bounds are not
       built yet: plan step 6 (``golden``) and plan step 8 (``energy``).
   * - R11
     - high
     - Characterising every cell on every CI run, with one ngspice process per transient, takes
       about 16 core-hours. Most of that is loading the kit's models, about 7 s each time.
     - One ngspice session per table and corner, sweeping its points in a ``.control`` loop.
       Constraint tables are 3 x 3, and bisection takes at most 8 steps. Total is about 60
       core-minutes.
     - ``wirecode char``: one ngspice session per table and corner (pipe mode for the latch's
       searches), constraint tables 3 x 3, bisection of 8 steps; the char stage's core-minutes in
       the CI stage lines; signoff rebuilt on the Liberty within 1%.
   * - R12
     - medium
     - ``make`` ran the study, then signoff ran the same benches again. signoff's logic check on
       the block walks up to 600 steps at every corner.
     - ``make study`` only formats signoff's figures. The block gets a short ``vectors`` list,
       because golden walks every operand. The energy bench's ``minutes`` comes from a timed run.
     - The CI stage-time line exists. The benches and study it bounds are not built yet: plan step
       6 (``golden`` and the block's ``vectors`` list) and plan step 8 (energy study,
       ``make study``).
   * - R13
     - medium
     - lclayout 0.0.18 inserts and routes well taps in every cell. They clash with tapless cells
       and full-width implant bands.
     - The finishing pass keeps lclayout from inserting well taps and removes any it does insert.
       ``wc_tap_1`` is the only tap.
     - The finishing pass and its pytest case (a well tap removed); signoff drc, lvs and abutment.
   * - R14
     - high
     - The first plan did not rebuild layouts in CI and characterised only one cell there. The
       brief requires every cell to be rebuilt from source and characterised on every landing,
       within 60 minutes.
     - Every view is rebuilt into ``build/`` on every run, and ``[[rebuilt]]`` compares it with the
       committed copy. lclayout output is made deterministic (fixed timestamp).
     - signoff rebuilt in CI, for the ``.mag``, LEF, Verilog, datasheet and Liberty of every built
       cell; pytest that lclayout gives the same layout twice (fixed timestamp and hash seed).
   * - S1
     - high
     - The printed least G-high time leaves out the delay from G rising to Z falling. Start in 0X
       with Z = 1 and put a nonzero triplet on the bus while G = 0. Z holds until G rises. Then
       ``wc_pre_1`` must drive Z and ZN into nine decoders, two switch pairs and the encoder before
       the wake measurement even starts. With G to Z at 0.8 ns, wake at 1.5 ns and a 0.3 ns
       margin, the user is told 1.8 ns, but PP is valid only at 2.3 ns.
     - Measure from G rising at the row's pin to the last valid PP, at a stated PP load, from both
       Z levels. Run golden at the printed least G-high time.
     - not built yet: plan step 5 (``wake``) and plan step 6 (``golden``). The built row fails at
       the least G high pulse that ``wc_pre_1`` prints, its own, and the datasheet says so.
   * - S2
     - high
     - Decoder timing is judged with one switch pair per decoder, but the row shares one pair
       among five XORs. With switch resistance at 10% of the XOR's, the fixture sees 1.1 R and the
       row about 1.5 R. Real delay is then about a third longer than the Liberty says, and signoff
       agrees with the Liberty because it uses the same fixture.
     - Put four more XORs, with their loads, on the fixture's ``wc_gsw_1``, switching the same way
       as the cell under test. Use this fixture for both characterisation and signoff.
     - not built yet: plan step 5 (``wc_gdec_1`` and its fixture), with the characteriser of plan
       step 2.
   * - S3
     - medium
     - PP of ``wc_gdec_1`` is unbuffered. In the 2X case the load on PP_j falls on the XOR of
       decoder j-1, through the mux and transmission gate, and static timing cannot show it. A
       20 fF load behind 8 kohm leaves about 110 ps out of every 2X path.
     - A non-inverting buffer on the real rails between the clamped node and PP. The transmission
       gate or the pull-down always drives that node, so the floating-gate rule still holds.
     - not built yet: plan step 5 (``wc_gdec_1``).
   * - S4
     - high
     - No binding row requires the gated row to save energy. ``energy`` only prints the ratio, and
       ``kit`` only reports. A ratio of 1.15 at the 25% share of 0X triplets (random operands)
       would still end SIGNOFF PASS.
     - Bind the gated-to-baseline energy ratio below 1.00 at the 25% share. Bind energy per
       transition below the kit counterpart for the compared cells. List any miss as pending.
     - Kit half: the ``kit`` bench with the binding rows ``dlat_d_q_energy_ratio`` and
       ``dlat_g_q_energy_ratio`` (``wc_dlat_1`` against ``sky130_fd_sc_hd__dlxtp_1``) at tt, ss
       and ff, met in the run that wrote ``doc/kit.csv`` (0.72 and 0.53 at tt). The XOR and OAI
       pairs wait for ``wc_cdec_1`` and ``wc_ndec_1`` (plan step 7). Energy half: not built yet,
       plan step 8 (energy study).
   * - C4
     - medium
     - Only ``wc_gdec_1`` had the Z ^ ZN legal rule. ``logic`` on ``wc_genc_1`` then walks Z = ZN
       = 0, where no gated output can be driven, so a correct cell fails and the encoder-swap fault
       counts for nothing.
     - ``legal = "Z ^ ZN"`` on every cell that takes both senses, ``wc_genc_1`` first.
     - signoff ``logic`` on ``wc_genc_1`` (``[[cell]]`` with ``legal = "Z ^ ZN"`` in
       ``signoff/wirecode.toml``) at tt, ss and ff, and the ``encoder_swap`` fault
       (``tests/faults/encoder_swap.patch``), which signoff's ``faults`` check sees fail that
       ``logic`` item.
   * - C1
     - high
     - ``wc_gdec_1`` in its fixture with VVDD and VVSS as inout signal pins with no function.
       signoff drives such a pin from an ideal source like an input, so at Z = 0, NEG = 1, X = 0 and
       VVDD = 0 the header ties VDD to a node held at 0 V and NX cannot rise. As pg_pins they would
       be ideal rails, and NX would never float.
     - ``bias = {VVDD = "open", VVSS = "open"}`` in the ``[[cell]]`` entries of ``wc_gsw_1``,
       ``wc_gdec_1`` and ``wc_cdec_1``, so only the fixture drives them.
     - In place for ``wc_gsw_1``, whose ``[[cell]]`` also names the ``gsw`` bench to stand in for
       logic and arcs; signoff ``liberty`` on ``wc_gsw_1`` at tt, ss and ff. The case itself, signoff
       ``logic`` and ``arcs`` on ``wc_gdec_1`` in its fixture, waits for that cell (plan step 5).
   * - C3
     - medium
     - ``wc_pre_1`` as a Liberty latch with enable G, data_in EQ and preset ``EQ | !RN``. OpenSTA
       reads it with no warning but takes A, B and C as set and clear pins, drops the falling
       bus-to-Z arc and turns setup and hold into recovery and removal, so a bus 0.3 ns late
       against G rising makes Z fall late on no timed path.
     - A statetable over A, B, C, G and RN, with combinational arcs from the bus and RN, a
       rising_edge arc from G to Z and ZN, and setup_falling, hold_falling and setup_rising of A,
       B and C against G. setup_rising is the least time the bus must settle before G rises, by
       10% push-out of the outputs that switch and half-swing stillness of those that stand. The
       datasheet names the bus paths that STA does not time.
     - ``tests/test_pre_sta.py`` (OpenSTA 3.1 on the committed typical Liberty reports a bus 50 ps
       past the limit against G rising as VIOLATED and 50 ps before it as MET);
       ``tests/test_pre_open_setup.py`` (setup_rising against a second ngspice deck, within 5 ps);
       signoff ``liberty`` and ``arcs`` on ``wc_pre_1`` at tt, ss and ff, which simulate the arcs,
       setup_falling and hold_falling but not setup_rising.
   * - E2
     - medium
     - A row parked in 0X keeps its operand latches open on G, so its latch clocks, operand nets,
       NEG and XOR inputs toggle in a multiply whose product is 0.
     - ``wc_pre_1`` gives GE = G & !EQ & RN, and GE is the enable of all eleven operand latches of
       the gated row in place of the two-inverter G driver.
     - signoff ``logic`` on ``wc_pre_1`` (GE's function) and pytest of the row generator
       (``tests/test_row.py``: every latch on ``g_ge``); the routed block. The energy it saves is
       judged by the ``energy`` bench, not built yet (plan step 8).
   * - V2
     - medium-high
     - With GE = G & ZN, a row leaving 0X drops Z first and evaluates its stale operands before the
       latches open, so all nine PP rise and fall once more (58 fJ at 2 fF per PP in the case
       found).
     - GE is taken from EQ, not from ZN, so that the latches open as Z falls. The datasheet of
       ``wc_pre_1`` gives GE's fall delay after G with the row's eleven latch enables, which the
       operand bus must hold past G falling.
     - signoff ``logic`` and ``arcs`` on ``wc_pre_1`` (GE from A, B, C, G and RN). The run that
       shows the row waking on new operands is the ``wake`` bench's stale-opposite case, not built
       yet (plan step 5).
   * - I17
     - low
     - At ss, gated ``wc_genc_1`` leaked 1.07 times its ungated value at 100 to 111, from COR held
       low.
     - COR's Z pull-up device sits at COR, 0.42/1.0 um.
     - ``encleak`` rows at every triplet
   * - I18
     - low
     - ``wc_gsw_1`` asleep at ff has no converged operating point, and ngspice's transient fallback
       put -4.63 pW in Liberty.
     - Fallback off and KLU. A state without DC solution, or below -0.01 pW, stops the build.
     - ``tests/test_leakage.py``
