Design review
=============

The plan of TICAB was reviewed twice by reading and hand calculation, before any simulation. Each finding is listed with its failing case, its severity, the fix and the test or run that covers it. The first cut of the circuit was then simulated against each case. The column "Status" says what that simulation showed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A half-step unit present in both modes only moves the chosen code, so the residual lies between 0 and one step, up to 0.48 mV at tt.
     - serious
     - The half-step unit of ticab_trimdac sinks from pbot_r only while cal is high and is steered to vdd otherwise. The DC-step search gates it the same way.
     - trim bench at every corner; test_trim_centres_residual_at_a_step_edge on an offset just below and just above a step edge
     - fixed
   * - R2
     - The trim step follows the input pairs' gm/Id, so it grows at ff_hot and the range shrinks at ss_cold.
     - serious
     - The residual budget is set per corner. The trim bench prints the step and the range beside the residual at every corner.
     - trim bench, 30 seeds at tt, ss_cold and ff_hot
     - fixed
   * - R3
     - With comp_off high the free plates of the Miller capacitors follow the output past the rails.
     - moderate
     - The plan's replica hold (a diode fed with 1 uA) could not sink the 14 uA that the output's slew drives through 5 pF, and the plates still reached 5.78 V and -0.57 V. Each free plate is now held at the rail that turns its output device off (plate_p at vdd, plate_n at vss), through a switch that conducts in both directions.
     - system bench, which prints plate_p_max_v, plate_p_min_v, plate_n_max_v and plate_n_min_v during calibration
     - fixed
   * - R4
     - A supervisor that releases at 4.5 V may never release at ss_cold, where the supply ends at 4.5 V.
     - moderate
     - The supervisor model releases rst_n at 4.2 V rising and asserts it below 4.1 V. The calibration time is counted from vdd reaching 4.5 V.
     - system bench at ss_cold (cal_time)
     - fixed
   * - R5
     - With 16 uA in the summing stage the branch currents step by a third when a pair turns off.
     - moderate
     - The summing stage carries 12 uA a branch, three tail currents.
     - gain bench, which prints the output stage current (iq_out_ua_K) at each of the nine common-mode points
     - fixed
   * - R6
     - The plan's text and table disagreed on when cal falls.
     - moderate
     - One cycle table gives every cycle of a bit. ticab_cal follows it, and cal_done rises 144 clock edges after rst_n is released.
     - system bench (done_us minus release_us); the self-checking logic bench is not built yet
     - fixed in the logic, bench open
   * - R7
     - One mid-supply code leaves the offset of whichever pair turns off at a common-mode end, near 4 mV worst of 30 seeds.
     - moderate, stretch row only
     - None in this design. A code for each pair is a later mode.
     - trim bench (offset_cm_mv)
     - expected miss
   * - S1
     - Calibration shorts both inputs to inp at whatever level it has. At 0.5 V only the PMOS pair conducts, so half the NMOS pair's offset remains when inp returns to mid-supply.
     - serious
     - ticab_insw opens both series switches during calibration and connects inp_i and inn_i to an internal vdd/2 divider, which draws current only while cal is high.
     - trim and system benches, which calibrate with the divider; the insw leaf check (vmid_err_mv)
     - fixed
   * - S2
     - At ss_cold and ff_hot the clocked calibration was run only without mismatch, so a search that does nothing useful passes.
     - moderate
     - The row function_corners_mismatch of the project's configuration runs the system bench with three mismatch seeds at ss_cold and at ff_hot.
     - system bench, row function_corners_mismatch
     - fixed
   * - S3
     - rst_n depended on vdd alone, so logic whose 1.8 V supply rises later starts with its registers in random states.
     - moderate
     - rst_n is low until vdd has risen through 4.2 V and dvdd is above 1.5 V. The logic's outputs are driven from the dvdd node, so unpowered logic drives 0 V.
     - system bench with dvdd 40 us late, row function_late_dvdd
     - fixed
