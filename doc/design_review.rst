Design review
=============

The plan was reviewed by reading, before any circuit was designed, a second time later for input
timing, and a third time on the first whole circuit (V1 to V11). Each finding below has its failing
case, the fix that went into the design, and the run that shows it. Results name the bench that made
them and say whether the far segment was drawn (extracted, capacitance only) or schematic; every
other block is schematic. Figures of R1 to V11 come from the ``.ci/run`` of commit 1e2231a on a
clean clone, and those of the review of the signed-off macro (W1 to W5, X1 to X5) from the
``.ci/run`` of commit a57e910, with the whole bit column drawn, unless the row names another run.
"Not yet built" means that the run does not exist yet.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and result so far
   * - R1
     - At code 0 with no keeper leg, droop grows as I·t/C, so the replica bounds real droop only if
       its leakage-to-capacitance ratio is three times the far node's. It is not at cold corners.
     - high
     - A fixed keeper leg is always on (code n turns on n + 1 units), so droop settles where leakage
       meets keeper current at every code.
     - droop at every corner: the far node droops 0.54 to 1.95 mV at code 0 (drawn far segment,
       droop bench).
   * - R2
     - The trip margin T of a mildly skewed sense inverter is 0.43 to 0.49 V, so T/3 is near the
       150 mV limit before mismatch.
     - high
     - Strongly skewed sense inverter (PMOS 3.4/0.3 um, NMOS 0.15/1 um). The aim of T at most
       0.34 V was dropped (V3), because |Vtp| alone is most of T at the cold corners.
     - droop and calibration print trip_margin_mv, and the droop rows judge droop directly. T is
       437 to 493 mV across the five corners (droop bench, drawn far segment).
   * - R3
     - An adc_bridge with in_low below in_high passes an unknown state, which Icarus takes as a
       second rising edge, so the search can step twice in one clock.
     - medium
     - Every bridge into the logic has in_low equal to in_high at vdd/2.
     - calibration prints edge_errors, the logic's edge count less the bench's clock count. 0 at
       every corner (schematic, calibration bench).
   * - R4
     - A replica_fail latch transparent in the high phase races the logic's rising-edge sample and
       powers up unknown.
     - medium
     - A falling-edge flop captures the sense output before precharge and holds it for the next
       cycle. replica_fail is forced high while replica_en is low.
     - calibration and calibration_cells (the routed logic as the kit's cells) at every corner:
       code 0, code_error 0 and edge_errors 0 at all five corners in both.
   * - R5
     - If code 7 fails, cal_done was undefined, and the sweep had no answer when no code holds.
     - medium
     - The search keeps code 7 and raises cal_done. The sweep prints 8 when no code holds, so
       cal_code then fails.
     - The logic bench's search that holds at no code ends at code 7 with cal_done after 11
       clocks, and the one without extra leak at code 0 after 4 (logic bench, 0 failures). The
       planted fault that drops the stop at code 7 gives 6 failures and is caught in CI.
   * - O1
     - The race of R4, seen from the read path.
     - medium
     - As R4.
     - As R4.
   * - O2
     - With the near foot on during a far read, the split joins the four near stacks to the far
       keeper's load.
     - medium
     - Each foot turns on only for a read of its own segment (read_ctrl).
     - The droop bench holds the four near cells at one while reading the far zero.
   * - O3
     - Only the far segment is drawn, which a near read hardly touches, so "extracted" near energy
       needs a definition.
     - medium
     - near_energy is taken with the far segment extracted and the rest as schematic, and labelled
       so.
     - near_energy at tt: 0.937 pJ with every column's far segment extracted (macro
       pattern 4). Met.
   * - O4
     - The input latches close one clock buffer delay after the edge, so an input that changes just
       after the edge can be captured wrong.
     - medium
     - The latch's data path is delayed to match, setup and hold are measured, and the benches
       launch inputs 1 ns after the edge.
     - The project row input_hold judges inputs.hold_ns (at most 0.1 ns) at every corner: at most
       0.0995 ns. ``make hold-case`` runs the walking one with every input launched 0.1 ns after
       the rising edge (the stated hold) at ss_cold and ff_hot: 0 bit errors and 0 invariant errors at both corners (drawn far segment, deck with cshunt).
   * - B1
     - The far node settles faster than the replica node, so early in the evaluate real droop is
       0.42 of the replica's, not a third.
     - high
     - Each far node carried a MOS capacitor so that its capacitance was at least the replica
       node's. With the twelve cells on the far node and its drawn wiring (12 fF), the far node is
       larger than the replica node without it, so the capacitor was removed for far access. The
       ratio of one third is no aim any more (V3).
     - droop prints replica_droop_mv and droop_ratio: 0.34 to 0.72 across the five corners, with the replica at 0.86 to 5.51 mV (droop bench, drawn far segment).
   * - B2
     - The worst of 20 mismatch samples lies 1.87 sigma out, 163 mV at T = 0.38 V.
     - high
     - None. A sense inverter with the NMOS at 0.15/4 um and the PMOS at 4 um still gives about
       460 mV at ss_cold, because |Vtp| alone is most of T. The keeper holds droop at a few
       millivolts, so the droop rows are judged directly (V3).
     - droop_mismatch at tt and fs_hot, 20 samples each: at most 1.02 mV (drawn far segment).
   * - B3
     - Without TMAX a 10 ps TSTEP turns the calibration into 1.6 million timepoints, and a macro run
       takes 9 to 13 minutes.
     - medium
     - Every transient gives TSTEP and TMAX. The macro uses KLU, trtol and xtrtol at 7, and starts
       from its initial conditions without an operating point.
     - CPU time of one macro run and of CI, in the README. One macro run takes 18.5 to 23.8 CPU
       minutes in the CI run of b16bd08, above the 10 minutes planned (macro_run_time in
       signoff/pending).
   * - S1
     - A late address can write or read the wrong register. w_addr changes from 7 to 8 just before
       the edge. The latch captures 8, but the predecoders still select 7 (or a mix such as 0 or 15)
       when the write pulse starts, so register 7 takes the data and register 8 is written as well.
       A setup search that checks only the captured address passes.
     - high
     - Setup is the latest arrival at which the latch captures the new value and no unselected read
       or write wordline rises above vdd/4. The inputs bench measures it on both decoders, with
       multi-bit changes (7 to 8 and back, 0 to 15) and with enables that fall and rise late.
     - inputs at every corner in signoff run (rows input_hold and input_capture). Setup is 0.25 ns
       at tt and 0.75 ns at ss_cold, and no case fails at its stated figure (inputs bench). Fixed.
   * - V1
     - At trtol=20 and xtrtol=20 the macro read 36 false bits at ss_cold with the walking one, a far
       write that did not take and two near cells that flipped while read. trtol 7 reads 0 bits.
     - high
     - Every deck keeps trtol and xtrtol at 7. The macro and standby decks, which set reltol=1e-3
       (the macro with cshunt=1e-17), carry a convergence case at the default settings.
     - function and invariants at all five corners: 0 bit errors and 0 invariant errors at every corner and pattern. Convergence runs in
       doc/failures.rst: the macro at ss_cold reads the same bits at both settings, with supply
       charge within 0.55%, and standby at ff_hot agrees within 0.01%.
   * - V2
     - Goals on inputs.hold_ns and calibration.edge_errors found no figure, because signoff's goals
       bound only row figures. Two 'tool:' rows stood in.
     - medium
     - Project rows in signoff/mbak.toml: input_hold (at most 0.1 ns), input_capture (0) and
       cal_edges (0), with cal_edges_cells for the routed logic. The Makefile loop and the 'tool:'
       rows are gone.
     - signoff run judges them at every corner: hold at most 0.0995 ns, 0 capture errors,
       0 edge errors.
   * - V3
     - One read stack leaks at most 0.48 nA (ff_hot) against about 175 nA from one keeper unit at
       50 mV, so both droops stay at a few millivolts, and T has |Vtp| as its floor.
     - medium
     - T and the droop ratio are printed, not aimed at. The project keys trip_margin and
       droop_ratio left signoff/pending.
     - See R2, B1 and B2.
   * - V4
     - No run on transistors shows the search stepping above code 0.
     - medium
     - The logic bench covers every code, and the datasheet's code table gives each code's replica
       droop and T.
     - The logic bench runs the search in the model with replica leaks that make each code from
       0 to 7 the first to hold: every one ends at its code after 4 to 11 clocks, and again after
       reset in the search and after cal_done (0 failures). On transistors, the keeper bench's
       stress case loads the replica's far node with three extra leakers. The search stops at code 3
       (4 at ff_hot) and its sweep agrees at every corner (rows stress_code and stress_code_error).
       The datasheet's code table gives the replica droop, T and the keeper current of each code
       at every corner.
   * - V5
     - An idle clock cycle costs more than the energy that a near read adds to it.
     - medium
     - The datasheet states both, and the energy per read with its share of the clock.
     - Idle clock energy is 0.882 pJ a cycle at tt against a near read's 0.937 pJ (macro
       pattern 4, drawn far segment). The datasheet gives both, and a cycle with one near read
       (1.82 pJ, of which 48% is the idle clock).
   * - V6
     - ``make test`` on a fresh clone stopped with "No module named pytest".
     - medium
     - The Makefile makes its own virtual environment (build/venv, from requirements.txt), and
       .ci/run installs only system packages.
     - .ci/run on a clean clone with an empty HOME.
   * - V7
     - A circuit fault in a drawn block moves no figure, because the benches simulate its
       extraction.
     - high
     - Circuit faults go into blocks that stay schematic. The layout fault patches
       layout/far_segment.py.
     - The layout fault (a missing Via1 on a keeper feedback gate) is caught by LVS in
       signoff/far_segment.toml. The circuit fault tests/faults/code_buffer_polarity.patch (kn
       follows the code) fails keeper_order with 14 codes out of order at tt and ss_cold (keeper
       bench on a patched copy). tests/faults/decoder_wordline_driver.patch (wordline drivers at
       0.3 um) moves the model's far access to 4.63 ns, past model_t_far. signoff catches all
       three in CI.
   * - V8
     - A swapped kn polarity passes every locked row, and the replica copied the keeper bank's and
       sense inverter's sizes by hand.
     - high
     - The replica, the far segment and read_out instantiate keeper_bank and sense_inverter. The
       keeper bench measures each code's keeper current through code_buffer, on the far segment
       and on the replica through its far_node port, and runs a calibration stress case with
       extra leakers on the replica's far node.
     - Shared subcircuits in spice/keeper_bank.sp and spice/sense_inverter.sp. keeper_steps and
       keeper_order: every code above the one below and within 8.0% of binary steps at every
       corner (keeper bench). Stress case: see V4. The model's droop law takes the keeper current
       of each code from the model bench's operating points.
   * - V9
     - A model that carries its own search never exercises rtl/mbak_cal.sv.
     - high
     - The model instantiates rtl/mbak_cal.sv and models only the analog parts. A read before
       cal_done returns X, raises ``$error`` and increments the model's ``errors``.
     - The logic bench checks every such report against its count, and its reset test finds
       0 unknown outputs of mbak_cal and of the model after reset. The model's tables come from the
       model bench at each corner, and its far access agrees with the drawn transistors within
       0.35% at tt (model_agreement) and 0.9% at every corner (``make model-params``).
   * - V10
     - Routing adds buffers and hold cells that leak, so standby closed on a synthesis netlist
       changes later.
     - medium
     - The logic goes through the stock flow to routing now, and standby and calibration_cells use
       the routed netlist (31 cells).
     - standby at ff_hot: 0.981 uA with the routed logic as the kit's cells, of which the
       logic is 0.31 uA (calibration_cells bench).
   * - V11
     - trtol 7, the drawn far segment, the routed logic and the new configuration add about
       100 CPU minutes to a CI of about 35 minutes.
     - medium
     - The macro keeps two slow cycles after cal_done (7 slow edges in place of 13), each bench was
       timed at one corner before its corners went in, and the configurations run side by side.
     - CI on a clean clone: 38.5 minutes wall and 293 CPU minutes, rc 0 (SIGNOFF OPEN for mbak, PASS for far_segment).
   * - W1
     - Pattern 5 of the macro bench (inputs launched at the edge plus the stated 0.1 ns hold)
       stopped at sf_cold with "timestep too small" at 8.077 us at the deck's settings, and the hold
       case ran only at ss_cold and ff_hot, while the inputs bench puts the worst hold at sf_cold.
     - high
     - The two stacks of three off NMOS in clock_gen's write pulse delay, whose inner nodes floated
       below ground, are one long device each. The macro deck dropped cshunt. ``make hold-case``
       runs all five corners, and ``make convergence`` adds sf_cold pattern 5 at reltol 1e-4.
     - ``make hold-case`` at all five corners: 0 bit errors, 0 invariant errors and calibration in
       4 clocks at every corner (drawn column, run of this tree outside CI). Patterns 0 to 2 at
       every corner in CI: 0 bit errors. ``make convergence``'s cases agree at reltol 1e-4 within
       0.76% of supply charge (doc/failures.rst). Fixed.
   * - W2
     - edge_toggle in rtl/mbak_cal.sv serves only the benches' edge count, yet it is routed and
       leaks in standby.
     - medium
     - Not yet built: the benches count the logic's edges with a counter of their own.
     - Not yet built.
   * - W3
     - Standby at ff_hot met 1 uA by 19 nA, and two of five mismatch samples exceeded it.
     - high
     - The narrow column must not add to it. The search logic sits under a header once calibrated,
       with the code in held latches (cal_header). A project row over five mismatch samples is not
       yet built.
     - standby at ff_hot: 0.771 uA at worst of six cases (standby bench, drawn, run of this tree
       outside CI). The mismatch row is not yet built.
   * - W4
     - The main figure was taken on a near path that was schematic with estimated wire, and the
       21.04 um pitch put 165 fF of wire on each near read wordline.
     - medium
     - The bitcell is drawn once at 8.1 um, and the near segment, read_out and write driver are
       drawn at the same pitch, each with its configuration (near_droop, read_out_delay,
       write_time). Every bench simulates the four extractions.
     - near_energy at tt: 0.784 pJ with every column block extracted (macro pattern 4, CI), so the
       0.8 pJ stretch target is met. near_droop 2.26 to 3.55 mV, read_out_delay 0.34 to 0.62 ns,
       write_time 0.45 to 0.86 ns over the five corners, each SIGNOFF PASS. Fixed.
   * - W5
     - An idle cycle costs 0.882 pJ, as much as a near read adds.
     - medium
     - Not yet built: a cheaper clock in every cycle and a project row on idle energy.
     - An idle cycle costs 0.788 pJ on the drawn column (macro pattern 4, CI), after the
       wordline drivers' gates shrank. The rest is not yet built.
   * - X1
     - A lighter wordline lets the 12 um drivers ring higher on an unselected row, and four
       benches kept literal wire figures of the old column.
     - high
     - The wire of one column's width for every shared line comes from the drawn column in
       spice/levels.py, which writes spice/wires.sp for inputs.sp, far_access.sp and droop.sp, and
       the model bench imports it. The wordline drivers are 5 um (were 12 um), with their gates and
       header (35 um, was 80 um) sized to match. The control lines became heavier with their drawn
       wire, so read_ctrl's drivers stay.
     - inputs at every corner (CI): hold at most 0.0995 ns, setup at most 0.58 ns, 0 capture
       errors, the largest unselected wordline 288 mV at tt against 300 mV and 229 mV at ff_hot
       against 330 mV (was 279 mV). Pattern 5 at ff_hot and fs_hot: 0 bit errors (hold case). Fixed.
   * - X2
     - A held code that is lost reads as code 0, which every corner calibrates to.
     - high
     - Not yet built (the search logic under a header).
     - Not yet built.
   * - X3
     - The narrow pitch saves at most about 0.15 pJ on the wordline, and drawn control lines may give
       some of it back.
     - medium
     - The energy bench splits a near read by block and line, and each cut was chosen from its table
       (doc/energy.rst).
     - doc/energy.rst: 0.922 pJ on the signed-off tree, 0.982 pJ with the column first drawn,
       0.795 pJ after the drivers and read_out's redrawing (energy bench). The drawn control
       lines gave back 0.043 pJ and read_out's first drawing 0.22 pJ, against 0.20 pJ saved on the
       wordline.
   * - X4
     - Powering the logic off does not reach the standby stretch.
     - high
     - The logic is powered off. The stretch needs the periphery's own leakage cut, which is not yet
       built.
     - standby at ff_hot: 0.771 uA at worst with the logic off, over the 0.5 uA stretch (standby
       bench, run of this tree outside CI).
   * - X5
     - About 36 CPU minutes of room were left at 45 minutes on 8 cores, and the new benches add to
       it.
     - medium
     - The bitcell margins run ten cells a deck, two seeded runs a corner. W1 is mended in the
       circuit, not by reltol 1e-4. Each new bench was timed at tt before its corners went in.
     - CI on a clean clone of a57e910: 52.9 minutes wall and 364 CPU minutes, exit 0, over the
       45 minutes aimed at (README, Run time). A macro run takes 11.3 to 14.6 CPU minutes
       (macro_run_time in signoff/pending).
   * - Y1
     - Standby at ff_hot reached 2.22 uA with every input high, as headers followed port enables
       and latches leaked more high.
     - high
     - Decoder headers off after a clock stop, latch stages stacked, logic supply off once
       calibrated.
     - standby bench, six cases at ff_hot: 0.771 uA at worst (run of this tree outside CI). Fixed.
