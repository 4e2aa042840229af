Design review
=============

The plan was reviewed by reading, before any circuit was designed, and a second time later for
input timing. Each finding below has its failing case, the fix that went into the design, and the
run that shows it. Results are from the schematic at tt unless a row says otherwise, and name the
bench that made them. "Not yet run" means that the run does not exist yet.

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
     - droop at ss_cold and sf_cold. Holds: the far node droops 0.41 mV at ss_cold and 0.36 mV at
       sf_cold at code 0, and under 1 mV at every corner (schematic, droop bench).
   * - R2
     - The trip margin T of a mildly skewed sense inverter is 0.43 to 0.49 V, so T/3 is near the
       150 mV limit before mismatch.
     - high
     - Strongly skewed sense inverter (PMOS 2 um, NMOS 0.15/1 um). T must be at most 0.34 V (B2).
     - droop and calibration print trip_margin_mv. Open: T is 437 to 493 mV across the five corners
       (schematic, droop bench). See B2.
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
     - calibration at every corner: code 0 and code_error 0 at all five corners (schematic). The
       run with the synthesised logic in place of d_cosim is not yet built.
   * - R5
     - If code 7 fails, cal_done was undefined, and the sweep had no answer when no code holds.
     - medium
     - The search keeps code 7 and raises cal_done. The sweep prints 8 when no code holds, so
       cal_code then fails.
     - In rtl/mbak_cal.sv. The logic bench's cases "fails at every code" and "holds at code 0" are
       not yet built (logic_bench is pending).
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
     - The far segment is not drawn yet. near_energy is a schematic figure and stays open under
       far_segment_layout.
   * - O4
     - The input latches close one clock buffer delay after the edge, so an input that changes just
       after the edge can be captured wrong.
     - medium
     - The latch's data path is delayed to match, setup and hold are measured, and the benches
       launch inputs 1 ns after the edge.
     - inputs prints hold_ns (goal at most 0.1 ns). Hold is at most 0 ns at every corner (schematic, inputs bench). The macro case that launches inputs at
       the edge plus the stated hold is not yet built.
   * - B1
     - The far node settles faster than the replica node, so early in the evaluate real droop is
       0.42 of the replica's, not a third.
     - high
     - Each far node carries a MOS capacitor (0.5/0.8 um) so that its capacitance is at least the
       replica node's.
     - droop prints replica_droop_mv and droop_ratio. Open at the cold corners: 0.38 at tt, 0.43 at
       ss_cold and 0.41 at sf_cold, where both droops are under 1.1 mV. 0.18 at ff_hot and 0.22 at
       fs_hot (schematic, droop bench).
   * - B2
     - The worst of 20 mismatch samples lies 1.87 sigma out, 163 mV at T = 0.38 V.
     - high
     - T at most 0.34 V at every corner.
     - droop_mismatch at tt and fs_hot. Open: T is 437 to 493 mV. A sense inverter with the NMOS
       at 0.15/4 um and the PMOS at 4 um still gives about 460 mV at ss_cold, because |Vtp| alone
       is most of T. The keeper is strong enough that droop stays at a few millivolts, so the droop
       rows do not rest on T.
   * - B3
     - Without TMAX a 10 ps TSTEP turns the calibration into 1.6 million timepoints, and a macro run
       takes 9 to 13 minutes.
     - medium
     - Every transient gives TSTEP and TMAX. The macro uses KLU, xtrtol=7 and starts from its
       initial conditions without an operating point.
     - CPU time of one macro run and of CI, in the README. Open: one macro run took 8.0 to 9.5
       CPU minutes at tt with other runs sharing the machine.
   * - S1
     - A late address can write or read the wrong register. w_addr changes from 7 to 8 just before
       the edge. The latch captures 8, but the predecoders still select 7 (or a mix such as 0 or 15)
       when the write pulse starts, so register 7 takes the data and register 8 is written as well.
       A setup search that checks only the captured address passes.
     - high
     - Setup is the latest arrival at which the latch captures the new value and no unselected read
       or write wordline rises above vdd/4. The inputs bench measures it on both decoders, with
       multi-bit changes (7 to 8 and back, 0 to 15) and with enables that fall and rise late.
     - inputs at every corner, in make test. Setup is 0.43 ns at tt and 0.63 ns at ss_cold, and no
       case fails at its stated figure (schematic, inputs bench). Fixed.
