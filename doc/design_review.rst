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
     - A clocked regenerative latch ends ticab_sense, thick oxide on dvdd. ticab_cal raises strobe for the last decide cycle and holds it through the sampling edge, so the latch regenerates whatever level the sense has reached and holds cmp while the register samples it. cmp is a false path in the flow's constraints. The model's sense is a latch with a regeneration time constant, and its inputs follow search as the circuit's do.
     - sense leaf check (time to a full level against the input at ss_cold and ff_hot); logic testbench, with cmp flipping at every sampling edge (row logic_bench); make yield (doc/yield.md), outside CI
     - fixed: 1500 of 1500 seeds at 1.0 mV or less, none undecided (commit 1e4c894); the latch resolves 1 pV of out in 474 ns at ss_cold
   * - Y2
     - The model settles faster than the transistors on the falling edge at ss_cold, where the transistors ring more (38 mV of undershoot against 16 mV) and the gain over common mode has no flat top.
     - minor
     - None in the model, which keeps one symmetric two-pole response. The error is within the row's limit.
     - model bench, row model_settling at every corner
     - accepted: 9.87 % at ss_cold against 15 %, with c1 fitted (Y3)
   * - Y3
     - The model fixed the gate capacitance c1 at 2 pF and scaled gm1 to the Miller capacitance, so the decide phase that the yield run exercises was never fitted.
     - minor
     - c1 is fitted to an open-loop decide of the transistors at codes 30 and 34, with the rest of the model refitted at each trial.
     - model bench, row model_settling at every corner
     - fixed: c1 = 1.41, 0.86 and 1.60 pF at tt, ss_cold and ff_hot, settling within 0.12, 9.87 and 4.23 % of the transistors'

Findings of the review of the drawn core
----------------------------------------

The figures in the column "Status" come from signoff sim on the extracted core at the commit named in doc/design_notes.md.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - The trim step followed absolute temperature (0.358, 0.456 and 0.541 mV at -40, 27 and 85 C), because ib_dac was a mirror of the beta multiplier and the pairs' gm follows the same current over n UT. A code found cold was off by (code - 31.5) times the step's change once warm (tt seed 8: +1.375 mV at 85 C).
     - serious
     - ticab_bias feeds ib_dac from a Vgs over a res_high_po resistor of R1's kind plus a share of the beta multiplier's PTAT current, so the step falls about 5 % from -40 to 85 C, near the untrimmed offset's own drift.
     - rows dac_step_temp (benches/dacref.sp) and offset_temp (trim bench, 30 samples a corner, the found code read at six temperatures from -40 to 85 C); fault_dacref.patch
     - fixed: the step changes by -4.75, -5.43 and -3.52 % at tt, ss_cold and ff_hot, and the found code stays within 0.424 mV over 90 samples (CI run of 7803973)
   * - F2
     - With dvdd at 0 V both pull-downs of each level shifter are off, so each latch wakes at random. With cal and comp_off high out sat at 0.007 V with inp at 2.5 V, and with cal low and comp_off high the buffer oscillates.
     - serious
     - ticab_dvdd_ok holds every level shifter in its normal-buffer state until dvdd can write it, through a hold input on each side of each latch.
     - row late_dvdd_tracking at ss_cold and ff_hot; the detector's leaf check (benches/leaf/dvdd_ok_check.sp)
     - fixed: out within 0.452 mV of inp over 32 cases (CI run of 7803973)
   * - F3
     - The NMOS pair (16 by 2 um, 32 um2) left 4.53 mV at the low common-mode end after a mid-supply calibration, against the stretch limit of 2 mV.
     - moderate
     - The NMOS pair is 20 fingers of 5 by 4 um a side (400 um2) in five cross-coupled rows. gmN/gmP is about 1.2, near the square root of sigmaP over the new sigmaN, with the tail kept at 4 uA. The Miller capacitors went to 6.7 pF to hold the phase margin at ff_hot.
     - stretch row offset_cm (trim bench, 30 samples a corner), which prints offset_low_mv, offset_high_mv and gm_ratio
     - open: 1.79, 1.84 and 1.84 mV worst of 30 at tt, ss_cold and ff_hot (CI run of 8b777da, every leaf but the trim DAC extracted), but 2.08 mV at tt and 2.01 mV at ss_cold on another draw (signoff sim --seed 2); the worst moves between 2.2 and 2.6 mV with the mismatch draw (1.77, 2.21 and 1.71 mV in the CI run of 7803973); two more changes tried on the schematic, and the next step is a code for each pair (doc/design_notes.md)
   * - F4
     - In track out followed inp through the input switch, so each decide started at the input's level and the code moved with it (ss_cold seed 9: code 30 at 0.75 V against 32 at 2.25 V).
     - serious
     - A search line through its own level shifter keeps inp_i on the mid-supply divider for the whole search, so track closes the loop through inn alone.
     - row function_input_ends at ss_cold and ff_hot, 3 samples each, with inp 0.5 V from either rail during calibration
     - fixed: each sample gave the same code with inp at 0.5 V and at VDD - 0.5 V; at most 0.461 mV at ss_cold and 0.294 mV at ff_hot (CI run of 7803973)
   * - F5
     - cmp entered a flip-flop with no regeneration, so a trial within a few uV of zero left an unknown trim bit (14 of 1500 model seeds), and the flow timed cmp as synchronous.
     - moderate
     - A C2MOS latch on dvdd at the end of ticab_sense, clocked by strobe from ticab_cal over the last decide cycle and the sampling edge. cmp is a false path in flow/constraint.sdc. The model's sense regenerates the same way.
     - logic testbench (cmp flipped at each sampling edge), sense leaf check (regeneration time), make yield (doc/yield.md), flow rows
     - fixed: every one of 1500 model seeds calibrated (make yield at 1e4c894); regeneration time constant about 36 ns at ss_cold; clocked against stepped code within one at ss_cold and ff_hot (CI run of 7803973)
   * - P1
     - A flat step leaves the untrimmed offset's own drift; the review took it as about -8.5 % over -40 to 85 C.
     - serious
     - The step's change is aimed at about -5 %, and the trim bench prints the fitted drift of the untrimmed offset (untrimmed_drift_mv, untrimmed_drift_pct) beside the step's (step_drift_pct). With the larger NMOS pair the untrimmed drift is smaller than the review assumed (about -3 % over 30 tt samples).
     - rows dac_step_temp and offset_temp
     - fixed
   * - P2
     - Equal gm of the two pairs would raise the high-end offset, and a larger NMOS W/L raises the total gm and costs phase margin at ff_hot.
     - serious
     - gmN/gmP is about 1.2 with the NMOS tail at 4 uA; a first try at 6 uA gave 1.8 and was dropped. The phase margin fell to 47.1 degrees at ff_hot and was restored to 50.0 degrees with 6.7 pF Miller capacitors.
     - row phase_margin; trim bench gm_ratio
     - fixed
   * - P3
     - A hold on cal, comp_off and the trim alone leaves the search line free, and a bench with inp at mid-supply cannot see a latch that woke in its search state.
     - serious
     - search is held low with the other lines; the late-dvdd bench holds inp 1 V from either rail. A further line gets a hold input the same way.
     - row late_dvdd_tracking
     - fixed
   * - P4
     - A detector of one threshold releases before the level shifters can be written, which a 2 us dvdd ramp hides.
     - serious
     - The detector compares a copy of the level shifter's pull-down with two copies of its latch pull-up and switches the copies off once released, which gives hysteresis. The supervisor also resets the logic when dvdd falls below 1.45 V.
     - row late_dvdd_tracking with dvdd ramped in 2 us and 1 ms and stalled at 1.1 V for 100 us; the detector's leaf check
     - fixed: release at 1.07, 1.16 and 1.00 V against writes at 0.86, 1.01 and 0.71 V (tt, ss_cold, ff_hot)
   * - P5
     - The logic runs through d_cosim, whose outputs draw nothing from dvdd, so a row on the dvdd current in power-down sees only the level shifters; the routed logic leaks about 0.7 uA at ff, 100 C and 1.95 V and its running clock adds about 0.8 uA.
     - serious
     - The row on power-down current holds the current from vdd to 1 uA. ticab_cal gates its clock with the kit's sky130_fd_sc_hd__dlclkp_1 in power-down, and the flow bench prints the routed logic's dvdd current with pd held and the gated clock stopped, from OpenROAD's power report at ff, 100 C and 1.95 V, beside the level shifters' current from the pd bench.
     - rows pd_idd and pd_out_leakage; the flow bench's pd_current_ua and the pd bench's idvdd_pd_ua; the logic testbench's check that the gated clock stops
     - fixed for vdd (11, 1 and 69 nA at tt, ss_cold and ff_hot); the logic draws 1.79 uA from dvdd at ff, 100 C, of which 1.36 uA is leakage, printed and not held by a row

Smaller findings of the last two reviews
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - The kit's g5v0d10v5 mismatch draws oxide thickness, voff and nfactor only, with no mobility, vth0 or width and length term, so DAC carry errors and current spreads may be optimistic.
     - minor
     - Said beside those figures in the README and in doc/yield.md.
     - documents
     - stated
   * - D2
     - The model fixed the gate capacitance c1, so the decide phase was never fitted.
     - minor
     - c1 is fitted to an open-loop decide of the transistors (Y3).
     - row model_settling
     - fixed
   * - D3
     - The floating-source and class-AB rows of the drawn summing stage were ABAB, not common-centroid.
     - minor
     - Those four rows are drawn ABBA.
     - DRC and LVS of ticab_summing, row core_gain
     - fixed
   * - D4
     - Supply rejection ran only at code 32 without mismatch.
     - minor
     - Row psrr_1k_mismatch, 3 samples at every corner, held to 45 dB.
     - row psrr_1k_mismatch
     - fixed
   * - D5
     - The MIM capacitors' bottom-plate parasitic was a 5 fF estimate.
     - minor
     - 51 fF each from the kit's metal3 area and edge capacitance, on out, where the bottom plates sit.
     - ticab_output schematic
     - fixed
   * - D6
     - The clocked search leaned one code above the DC-step search at ss_cold, cause unknown.
     - minor
     - Cause found: the sense trips 41 mV below mid-supply at ss_cold, where each decide starts, and the Miller switches kick out up by about 0.1 V at the start of decide, so a slightly negative trial is kept. No change; a comparator referenced to the divider would remove it.
     - row cal_agreement
     - explained, within the row's one code
   * - D7
     - A synchroniser deciding one cycle earlier shrinks decide; a clocked latch needs a clock that stops outside calibration.
     - minor
     - strobe is high only over the last decide cycle and the sampling edge of each bit, and out is at least 70 mV from mid-supply at every strobe edge at ss_cold.
     - system bench at ss_cold, 3 samples
     - fixed
   * - D8
     - The flatness of a V/R reference depends on the beta multiplier and the input pairs sitting at similar inversion levels.
     - minor
     - The reference was tuned after the larger NMOS pair was in place.
     - row dac_step_temp
     - fixed
   * - D9
     - Leaving a search for power-down, a load or reset could drop cal while comp_off is still high, which closes the loop without its Miller capacitors.
     - minor
     - Leaving for pd or a load passes one reconnect cycle (cal high, comp_off low). The asynchronous reset cannot pass a cycle without an unknown output in the reset test, so cal is the OR of its register and comp_off and cannot fall before it.
     - logic testbench, which checks at every edge that cal is never low while comp_off is high, in every phase
     - fixed; the order at the pins after a reset rests on one gate's delay
   * - D10
     - In power-down an edge driven onto the high-impedance out could push a gate node past a rail through the Miller capacitors.
     - minor
     - The Miller switches open in power-down with their free plates held at the rails, and ticab_insw opens its series switches and holds both internal inputs at vss, so an edge on out reaches neither the gate nodes nor the input pairs.
     - row pd_nodes (every internal node while out is driven from 0 V to vdd and back in 1 us)
     - fixed: 48, 45 and 48 mV beyond a rail at most (tt, ss_cold, ff_hot)
   * - D11
     - 44.6 deg at ss_cold, inp 1.3 V, drawn block. The loop bench took three levels.
     - minor
     - MS3 is an NMOS diode, so the PMOS class-AB stack keeps its current.
     - loop bench, 35 levels
     - fixed: 58.6 deg
