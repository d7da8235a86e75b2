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
     - system bench (done_us minus release_us); the self-checking testbench of ticab_cal, which checks every cycle of the table and cal_done at edge 144 (row logic_bench)
     - fixed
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

Review of the first cut
-----------------------

The first cut (commit 83f4da3) was reviewed by reading its netlists, benches and logic and the waveforms and logs of its CI run, and by one run of the trim search over 300 seeds at ff_hot on the schematic. Each case was then rerun with the shortest simulation that shows it and fixed at its cause. The column "Status" gives the run that shows the fix, on the schematic unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T1
     - Five track cycles did not bring out back to balance at ss_cold. After a decision that drove out to the low rail, the next decide started up to 0.61 V below vdd/2, so a bit after a low decision read low unless its effective offset exceeded about half a step.
     - serious
     - Each bit of ticab_cal has one reconnect cycle, eight track cycles, one open cycle and six decide cycles. cal_done still rises 144 clock edges after reset. The system bench prints out minus vdd/2 at each start of decide (decide_start_mv_1 to _6 and the worst).
     - system bench at every corner, row function_corners_mismatch; row cal_agreement at ss_cold and ff_hot
     - fixed: at ss_cold without mismatch every decide starts within 37 mV of vdd/2
   * - T2
     - The DAC's carries were wider than their 0.25-step budget. Of 300 seeds at ff_hot, every residual above 0.4 mV ended at a carry code (31, 27, 35, 23, 39), the worst 0.573 mV.
     - moderate
     - Bits 0 to 2 stay binary (1, 2 and 4 units). Bits 3 to 5 drive seven equal segments of 8 units, decoded in ticab_trimdac by series and parallel switches, so every carry changes at most 15 units. Every unit group is 8 um or more of total width, because the kit's bins below 7 um give less current a finger. The trim bench prints the width of the found code's cell (cell_steps) and the largest carry error in steps (carry_error_steps, at carry_code).
     - trim bench, 30 samples at tt, ss_cold and ff_hot, rows offset_cal; the system bench rows
     - fixed: over 30 samples a corner, carry errors of at most 0.160, 0.216 and 0.159 step and residuals of at most 0.218, 0.174 and 0.266 mV at tt, ss_cold and ff_hot
   * - T3
     - make cal wrote its own header with the kit's nominal resistor and capacitor files at every corner, and one seed drew different mismatch in the plain decks and in the command benches.
     - moderate
     - make cal takes the locked corner's header. libngspice and make cal start with the kit's start-up settings (HSPICE compatibility), as signoff's plain decks do; without them one seed drew another set of device offsets and the devices simulated differently. The README says how to rerun a CI sample.
     - row cal_agreement (clocked code against a slow stepped search, on one loaded circuit and one draw, 10 samples at ss_cold and ff_hot); make cal CORNER=ss SEED=1 against sample 1 of the system bench at ss_cold
     - fixed: make cal CORNER=ss SEED=1 gave code 33 and 0.199 mV, as sample 1 of the system bench did
   * - T4
     - MT1 (1 by 1 um) and MS1 (4 by 1 um) set the output stage's 120 uA, and three tt seeds spread the supply current from 166 to 194 uA.
     - moderate
     - The class-AB replica stacks carry 8 uA each with every device four times as wide at the same current density (MT1 4 by 1 um, MS1 16 by 1 um).
     - row iq_mismatch, iq bench over 30 samples at tt
     - fixed: 182 to 201 uA over 30 tt samples (sigma 5.2 uA), against 163 to 197 uA before

Findings of the model, the logic testbench and the yield run
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - Y1
     - In 14 of 1500 seeds of the yield run on the model, one trial code left an effective offset within 2.8 uV of zero. The open-loop output then moved too little in six decide cycles, cmp stayed between the logic levels and ticab_cal registered an unknown trim bit. cmp enters the trim register with no synchroniser and the sense has no regeneration, so on silicon such a decision resolves through noise and the flip-flop, with a risk of metastability in that register.
     - moderate
     - None yet. A regenerative latch after ticab_sense, or a two-stage synchroniser on cmp with one more decide cycle, would bound the time to a decision.
     - make yield (doc/yield.md), outside CI
     - open: 1486 of 1500 seeds at 1.0 mV or less, the failures all undecided bits
   * - Y2
     - The model settles faster than the transistors on the falling edge at ss_cold, where the transistors ring more (38 mV of undershoot against 16 mV) and the gain over common mode has no flat top.
     - minor
     - None in the model, which keeps one symmetric two-pole response. The error is within the row's limit.
     - model bench, row model_settling at every corner
     - accepted: 10.0 % at ss_cold against 15 %
