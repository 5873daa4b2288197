Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and again after
the changes to column control, the calibration logic's clock and the write driver. Each finding below was worked
through the plan as a failing case. The last column names the test or run that covers it, and says where that run
is not built yet.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 32 12 30 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A calibration decision fired with the mux and precharge on, so the inputs sat at vdd. In a read they float
       and follow the tail down by 0.3 to 0.5 V, so a trim unit weighs far more in a read than in calibration.
     - blocks offset_after and the model rows
     - A calibration decision is a read with no word line: the mux isolates the inputs before sense enable, and the
       precharge stays on so that cell leakage builds no split.
     - calibration bench (offset found through precharge and mux); decision bench fed through precharge and mux
   * - The data lines were never precharged, so a read of a 1 after a 0 at sf_cold started from a data line near 0
       and charge sharing pulled the bitline to about 0.45 V.
     - blocks checkerboard and read_tt
     - The mux turns on while the precharge is still on for 0.5 ns or more, and the write enable is in series with
       the write driver's PMOS pair.
     - column bench: the checkerboard alternates data on every read, and includes a read after a long standby
   * - The trim step follows the pair's overdrive, about 1.8 times larger at ff_hot than at ss_cold, so a step set
       at ss_cold leaves up to 4.5 mV at ff_hot, and a model one code off differs by a whole step.
     - blocks offset_after at ff_hot and model_residual
     - Step of 2.3 mV or less at ff_hot, about 1.3 mV at ss_cold, with 40 mV of range.
     - calibration bench (trim_step_mv at every corner); the model is not built yet
   * - NAND inputs of the output latch loaded outp and outn differently with the stored bit, which gave the
       amplifier a memory of about 1 mV.
     - costs margin on offset_after and model_code
     - A matched inverter on each output, then a NOR latch.
     - calibration bench: hysteresis_after_mv (offset after calibration approached after a 0 and after a 1)
   * - The mismatch budget used only the threshold term, and minimum trim units gave 9.6% a unit.
     - costs margin
     - Trim units of 0.25 um2 or more with W of 0.3 um or more, each bit as repeated instances; pair L of 0.2 um or
       more; 8 mV sigma budgeted before trim.
     - calibration bench: offset_before_mv over 20 samples at each corner
   * - 7.5 fF on each integration node gives 0.82 mV rms of noise at tt and 1.13 mV at ff_hot.
     - fails the stretch row
     - About 20 fF a node, 75 fJ for the amplifier and latch.
     - noise bench at every corner (the first cut has no added node capacitance; linearized at the read's
       integration state it gives 0.31 to 0.45 mV rms, see the last table)
   * - The budgets did not add up (step plus weight error, energy items).
     - minor
     - Targets restated as 3.5 mV and 17 uA.
     - column bench (read_current_ua at tt); calibration bench
   * - A ramp search or recalibrating restarts would take 5 to 22 minutes a run, and separate decks draw different
       mismatch samples.
     - costs CI time
     - One session on one deck for one sample, bisection to 0.1 mV, faults aimed at short benches.
     - calibration bench CPU time, recorded in the README
   * - The logic runs in Verilator and draws no current, so the standby figure leaves out its leakage.
     - minor
     - The standby figure says so, and the logic's leakage is to come from the flow's power report.
     - standby bench at ff_hot; the flow is not built yet

Findings of the second review of the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 32 12 30 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The calibration logic keeps its clock after the code is final. At 100 MHz about 20 flip-flops with their
       clock pins and tree need more than the 100 fJ a cycle left beside the column's 200 fJ, and the d_cosim logic
       draws no current, so read_current_ua reads low.
     - blocks read_current and standby_current in silicon
     - A latch-based clock gate stops the logic's clock once the code is final, and reset reopens it. The routed
       logic's remaining current is to be added to the read and standby figures from the flow's power report.
     - tests/test_clock_gate.py in Icarus: no clock edge reaches the registers and the code holds after done, and a
       reset reopens the clock; the current figure waits for the flow and stands in signoff/pending
   * - en had to change before the clock edge until which it had to be held. Lowering en 1 ns after the fall of a
       read cycle, to set up standby, forced sense enable low before the decision at ss_cold.
     - blocks checkerboard
     - Column control latches en while clk is high, and the inputs are held until just after clk falls.
     - column bench: every input changes 1 ns after the fall, and ten standby cycles sit between two reads of the
       inverse, so en falls after a read and rises before one

Findings on the changed plan
----------------------------

The clock gate, the latched enable and the buffered trim drivers changed the plan, so it was reviewed again by a
reviewer who had only the specification and the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 32 12 30 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The gate's enable is the inverse of done. If done were cleared only by the clock, a reset after calibration
       would leave the clock stopped and the logic would never calibrate again.
     - blocks recalibration
     - done is cleared asynchronously by rst_n, and the latch of the gate is transparent while clk is low.
     - tests/test_clock_gate.py: reset while clk is high gives cal_busy = 1 and code 0, and a second calibration
       takes as many cycles as the first (78 on the bench's pseudo-random votes)
   * - A trim unit weighs differently with its buffer's output resistance and the tail's fall, and the trim sign
       can reverse between corners.
     - blocks offset_after at some corners
     - Local kit buffers drive the trim gates, with NMOS decoupling beside them. The sign change across corners
       remained, and the current trim was later replaced by a capacitive trim (findings on the landed column).
     - trim bench at every corner (trim_monotonic, trim_step); calibration bench at every corner (offset_after)
   * - In standby the clock may stop high. The gate latch then holds its state and the logic must not see an edge
       when the clock restarts.
     - minor
     - The gate latch is transparent only while clk is low, so a clock stopped high passes no extra edge.
     - standby bench (clock stopped high); tests/test_clock_gate.py (0 gated edges after done)
   * - Latching en for every control output would also hold we and sel through the sense phase of a write, and move
       the write timing.
     - minor
     - Only sense enable uses the latched en; we and sel pass straight through.
     - column bench: inputs change 1 ns after the fall of clk
   * - cal_busy left unknown during reset could let column control open the mux in the first cycle.
     - minor
     - cal_busy resets to 1.
     - tests/test_clock_gate.py and tests/test_cosim.py
   * - The standby budget left out the leakage of column control and its latches.
     - costs margin
     - Column control is in the standby run.
     - standby bench at ff_hot (199.5 nA at most 400 nA, schematic, in the spec check of the whole signoff run)
   * - The en latch adds switched capacitance on the clock every cycle, and the gated logic's clock stub is not in
       the transistor run.
     - costs margin on read_current
     - The latch is a transmission-gate latch in the hand-sized column control and is in the transistor run. The
       logic's stub waits for the flow's power report.
     - column bench (read_current_ua); logic_power_in_read_current in signoff/pending
   * - cal_busy and dout leave and enter the logic unbuffered.
     - minor
     - Both pass through kit buffers at transistor level.
     - column bench and calibration bench (the buffers are in both decks)

Findings on the landed column
-----------------------------

The first landed column was reviewed from its netlists, its benches and the waveforms of its column run at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 32 12 30 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ss_cold the precharge turned off 1.09 ns after clk rose, and the bench's word line, timed 1 ns after the
       rise, was already at half supply, so every access began with the precharge fighting the cell. One delay chain
       cannot give 0.5 ns of overlap at ff_hot and also end before a fixed word line at ss_cold.
     - costs margin, worse once extracted
     - Column control raises wl_en from pre_n, so only once the precharge is off, and lowers it with the clock. The
       benches' row decoder ANDs wl_en with each row select.
     - edge bench at every corner: mux on to precharge off, precharge off to word line, word line off to precharge
       on and mux off to sense enable, each with a row in signoff/letvo.toml (doc/failures/word_line_overlap.rst)
   * - The standby bench held reset and the clock high, so it measured the reset state at trim code zero with
       cal_busy high, never a calibrated column. With en falling in a sense phase and the clock then stopped low,
       the latched enable would also keep sense enable high.
     - costs margin on standby_current
     - Standby is en low across a rising edge. The standby bench measures the calibrated column, code +31 and
       cal_busy low, with the clock stopped high and then low, and prints the worse.
     - standby bench at ff_hot, the row's corner, and at tt
   * - The noise bench linearized the amplifier with its inputs at vdd and the reset devices on as load, while in a
       read the inputs fall from about 1.03 to 0.67 V during integration with the reset devices off. Its fixed band
       of 5 GHz fits the integration time at ss_cold but not at ff_hot.
     - misstates the stretch row and the model's noise
     - The bench runs a read first and linearizes a second amplifier at that read's mid-integration state (inputs
       at their level then, reset devices off, x1, x2, the outputs and the tail held by inductors that are open in
       band). The band ends at 1/(2 t_int), with t_int taken from the same read.
     - noise bench at every corner: 0.31 mV rms (ss_cold) to 0.45 mV rms (ff_hot), from ``signoff sim
       signoff/letvo.toml noise`` at each corner on the schematic
   * - The column and calibration decks ran with trtol cut to 1 for their XSPICE devices, about seven times the
       time points that the analog part needs: a calibration sample at ss and 85 C took 284 s of CPU for 50,030
       points over 158 cycles, and the 100 calibration runs made CI take 60 minutes.
     - costs CI time
     - The calibration deck sets xtrtol to 5, a largest step of 1 ns and reltol 3e-4, adopted after one sample at
       tt, ss_cold and ff_hot gave the same code and offsets within 0.0625 mV of the slower settings. xtrtol 7 was
       dropped after 4 of 20 samples at sf_cold stopped with a time step too small; a run that still stops that
       way is run again at trtol 1 (doc/failures/calibration_timestep.rst). The search before trim approaches the trip point from one side
       only, 15 cycles fewer.
     - calibration bench: its CPU time is printed for every run; the comparison runs and the CPU time of each
       bench are in the README
   * - The current-mode trim unit's channel charge opposes its current, so its weight changes size and sign across
       corners: about 5.5 mV at the cold corners and -0.1 to 0.5 mV at ff_hot, and offset_after missed at ss_cold,
       sf_cold and ff_hot.
     - blocks offset_after
     - A capacitive trim on the integration nodes, 2^k NMOS capacitor units for bit k, gate on the node and source
       and drain on a trim line that a set bit lifts to vdd (doc/failures/trim_weight_sign.rst,
       doc/failures/trim_step_sizing.rst).
     - trim bench at every corner (trim_monotonic, trim_step); calibration bench at every corner (offset_after);
       fault trim_bank_wrong_node, caught by trim_monotonic and by model_weights (13.9 steps), both on the trim
       bench that the fault reruns

Findings on the capacitive trim and word-line plan
--------------------------------------------------

The capacitive trim, the word-line enable, the standby definition, the noise and edge benches and the CPU budget
changed the plan, so it was reviewed by a reviewer who had only the specification and the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 32 12 30 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The calibration logic's remaining clock stub and leakage after the gate closes are not in the transistor
       runs, so read_current_ua and standby_current_na read low by that amount.
     - costs margin on read_current
     - The routed logic's power is to be added from the flow's power report.
     - logic_power_in_read_current in signoff/pending; the flow is not built yet
   * - A capacitive unit weighs in proportion to the overdrive, so the step at ff_hot can exceed what a model one
       code off needs for model_residual, while 31 steps at ss_cold must still cover the largest offset.
     - blocks model_residual at ff_hot
     - Larger latch devices cut the offset before trim; the unit length is set between the two limits, and the
       largest step of the staircase is a row of its own.
     - trim bench at every corner: trim_step (2.5 mV or less) and trim_monotonic
   * - Without a bench of offset against code, a nonlinear carry or a bank on the wrong node shows only as a
       larger offset_after in some mismatch samples.
     - hides circuit faults
     - A trim staircase bench: the trip point at codes 0 to 31 on each side through precharge and mux, no mismatch.
     - benches/trim.sp at every corner, with faults trim_bank_wrong_node and trim_bit_units
   * - The edge figures came from a deck that was not kept, and the word line of the benches was a fixed pulse, so
       word line off to precharge on was not shown at any corner.
     - costs margin
     - An edge bench of column control with its real loads and the row decoder of kit and2 cells on wl_en.
     - benches/edges.sp at every corner, rows precharge_overlap, word_line_after_precharge,
       precharge_after_word_line and sense_after_mux
   * - Calibration finds the trim through column A's mux. A read of column B goes through the other mux
       transmission gate and the other precharge, whose charge injection at release is not the one that was
       trimmed.
     - costs margin on offset_after in reads of column B
     - Measured: the trip point through column B against column A on the same sample, at code zero. Up to 1.43 mV
       over 20 samples at tt, within the 1.8 mV left by the worst offset_after.
     - benches/column_b.sp, project row column_b_shift (20 samples at tt)
   * - A calibration run at the slowest corner over 90 s of CPU leaves CI above 45 minutes once the extracted core
       is added.
     - costs CI time
     - As in the finding on trtol above.
     - calibration bench CPU time in the README
   * - Noise linearized at the reset state misstates the noise of a read.
     - misstates the stretch row
     - As in the noise finding on the landed column.
     - noise bench at every corner
   * - The locked corners have no slow process at 85 C, where the trim step, the leakage and the edge timing
       differ from every locked corner.
     - costs margin
     - make crossings runs each block's shortest bench at ss and 85 C, outside CI.
     - doc/crossings.rst: every block at ss_hot met its rows (trim step 0.95 to 1.07 mV, decision 0.202 ns, 0 bit
       errors). The two misses at other crossings were mended later: trim_step at ff_hot_wcs is met with the
       drawn core (2.175 mV) and precharge_overlap at ff_cold after the longer overlap delay (0.556 ns)

Findings on the model, the yield and the clock gate
---------------------------------------------------

The clock gate of the calibration logic, the model's comparison with the transistors, the yield and the logic's power
changed the plan, so they were reviewed by a reviewer who had only the specification and the changed plan. The
reviewer worked the cases by hand and with short scripts, and ran no circuit or logic simulation.

.. list-table::
   :header-rows: 1
   :widths: 32 12 30 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Standby adds the logic's leakage from the largest Liberty figure (137 nA at slow, 1.08 V, 125 C), which
       already misses 400 nA with the column's 289 nA, and the kit's cells leak about ten times more at ff, 1.32 V,
       85 C than at that corner, so the Liberty figure bounds nothing.
     - blocks standby_current
     - The standby bench simulates the routed logic in the kit's transistors beside the column: 1598.7 nA. The
       logic must be switched off in standby or its code held apart; that changes the architecture and is not made.
     - standby bench at ff_hot; signoff/pending; doc/failures/logic_standby_leakage.rst
   * - The code comparison took each final code plus its remaining offset in steps. For the model's binary search
       that sum is always o0/u, so codes two apart (transistors -7, model -9 at a 0.75 mV step) read 0 steps.
     - blocks model_code
     - model_code_error_steps is the difference of the final codes.
     - calibration bench, model_code row; tests/test_calibration.py (the same case, 2 steps)
   * - The planted majority of 7 changes nothing in a noise-free search, and a 0.41 mV noise moves the trip points
       by 0.07 mV, too little for the yield to show it.
     - hides the logic fault
     - The self-checking bench checks each final code against a reference search fed the very votes that the logic
       sampled, over 3000 noisy cases, of which 203 steps see exactly 7 ones.
     - logic_bench (fault majority_seven: 202 failures)
   * - A unit taken from full scale overstates the largest bit by about 0.7 steps, because the bank adds up to
       more than its bits, so a 0.5-step weights row fails the healthy design.
     - blocks model_weights
     - One model throughout: binary weights of a 16th of the largest bit, which the calibration bench forces alone.
       The excess at full scale is printed.
     - trim bench at every corner (0.16 to 0.19 steps at tt, ss_cold, ff_hot);
       doc/failures/model_weights_superposition.rst
   * - The read current keeps 0.33 uA of margin, and the logic's 1.57 uA comes from Liberty at 25 C with a set
       activity, not from transistors.
     - costs margin
     - None made; the figure follows the flow's power report as planned.
     - column bench at tt (read_current_logic_ua)
   * - The yield used measured single-bit weights while the comparison with the transistors used binary ones.
     - minor
     - Both use binary weights of a 16th of the largest bit.
     - yield bench; calibration bench

Checked and found sound by the reviewer: the clock gate's sequence (stopped rises half a cycle after done, with
clock_n high, so no runt pulse, and its own clock then stays high), reset with clk low or high, removal of stopped
at release, the 92-cycle count, the sign conventions of search and model, the residual error bound of about one
step, the resolution of the largest bit's trip point, the planted trim fault against the weights row, the yield
figures, the noise integral and the identifiability of the decision-time fit.

Findings on the code hold and the logic's power switch
------------------------------------------------------

The completed column was reviewed from its netlists, benches and a probe of its standby and read current by block,
and the plan for the code hold and the logic's power switch was reviewed by a reviewer who had only the
specification and the changed plan. The findings below are the ones that the code hold answers. The two others of
that review, the amplifier's input wiring (-5.2 mV of systematic offset at code zero) and the model's full-scale
weight, are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 32 12 30 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The routed calibration logic leaks 1309 nA at ff_hot (29 flip-flops at 21 to 27 nA, 120 other cells) and
       its clock gate draws 1.57 uA in reads, so standby is 1598.7 nA against 400.
     - blocks standby_current
     - The logic runs on vdd_cal behind a header pmos and is off after calibration. Ten always-on latches hold the
       code and drive the trim lines.
     - standby bench at ff_hot, with the routed logic in transistors behind its open header (standby_current);
       column bench at tt (read_current_logic_ua, the header's off current)
   * - Standby at code zero (every line low) is worse than at +31, and the kit buffers on the trim lines draw 142
       to 174 nA of it.
     - costs margin
     - The standby bench takes the worst of code zero and +31, each with the clock stopped high and low. The line
       drivers are hand-sized output stages with 0.2 um pmos.
     - standby bench (standby_0_high_na to standby_1_low_na)
   * - An lv nmos leaks more as its channel grows longer, so a long-channel latch leaks several times more than a
       short one.
     - costs margin
     - Every always-on gate has minimum-length nmos and 0.2 or 0.5 um pmos.
     - standby bench
   * - A short rst_n pulse while the logic is off opens the latches onto the dead logic, rst_n rises before
       vdd_cal is up, the half-powered logic's cal_busy_l reads low and awake clears with an arbitrary code.
     - blocks offset_after
     - A release counter holds the logic's reset for three gated edges after rst_n rises, and its last stage sets
       only while cal_busy_l reads high, so a dead or half-powered logic is never released and can never end a
       calibration. awake clears at the edge after cal_busy_l falls.
     - wake bench at ss_cold, ff_hot and fs_hot (wake_time, release_margin); second-reset bench at tt, ss_cold and
       ff_hot (recalibration_cycles, reads_after_recalibration, recalibrated_code_held)
   * - Found by the wake bench's probes: a rst_n pulse of about 1.26 ns at ss_cold (1.30 ns at fs_hot) resets the
       awake flop but not the release stages, because the flops need different widths to reset. awake rises, the
       latches open onto the dead logic, and awake clears at the next gated edge with no calibration.
     - blocks offset_after
     - The awake flop is reset only once every release stage has been cleared, and awake is the flop's held node,
       which moves only when its reset has taken. A pulse now restarts the whole sequence or leaves the held code
       alone. rst_n must be low for 4 ns or more to restart it.
     - reset_pulse bench at tt, ss_cold and ff_hot (reset_all_or_nothing, ten widths from 0.5 to 10 ns); probe
       sweeps of code hold alone at all five corners (README)
   * - The calibration bench forced the largest bit between the logic and its bridges, ahead of the closed
       latches, and its bridges kept driving the code after the switch opened, so a latch that lost a bit would
       pass every row.
     - blocks offset_after, model rows
     - The calibration bench includes code hold. It forces the largest bit while the latches are open, before
       calibration, so the bit reaches the held lines through the latches and their drivers, and it drives the
       logic's outputs to zero once awake falls, so the searches after trim read what the latches hold.
     - calibration bench at every corner; fault latches_transparent, caught by held_lines
   * - After the switch opens, vdd_cal falls through the logic's leakage out of several pF over microseconds, so a
       short standby bench measures the logic still powered and the stand-ins not collapsed.
     - costs margin, tests nothing of the hold
     - A bench nmos discharges vdd_cal after the hand-over. The bench prints vdd_cal in its windows and how far each
       held line is from the rail that its code sets.
     - standby bench (vdd_cal_collapsed_mv, held_lines)
   * - A kit flip-flop for awake with its buffers adds 80 to 100 nA at ff_hot, and an awake flop on the free
       clock draws read current.
     - costs margin
     - Hand-sized flops and gates with long pmos, clocked by clk gated with awake, so only one nand input sees clk
       after the hand-over (doc/failures/code_hold_clock_gate.rst).
     - standby bench; column bench (read_current_column_ua)
   * - The logic draws 116 uA on average and 5.5 mA at its peak at tt, and through a 10 um header with no
       decoupling vdd_cal dips by 270 to 300 mV, which d_cosim cannot show.
     - blocks calibration at ss_cold
     - A 40 um header at 0.3 um and 2000 um2 of thin-oxide nmos on vdd_cal. The wake bench runs the routed logic in
       transistors behind them through the first step end.
     - wake bench (vdd_cal_dip at ss_cold, ff_hot and fs_hot; output_mismatches)
   * - Column control takes 10.4 uA of the column's 23.1 uA at tt, and column B's bitlines swing as far as
       column A's because they share the word line.
     - costs read-current margin
     - None made here. A word line cut short by a replica bitline and leaner control come after the specification.
     - column bench at tt (read_current)

Findings on the early majority
------------------------------

A step of the search now ends on the vote that gives one value 8 of its 15, which is the majority of all 15, so a
noiseless calibration takes 54 cycles from rst_n rising in place of 96 and every bench that calibrates runs shorter.
The changed plan was reviewed by a reviewer who had only the specification and the plan. A second changed plan, in
which the calibration bench ran code hold's always-on control as digital gates to save CPU, was reviewed the same
way and dropped: code hold is a transistor block of the column, and an ideal stand-in for it breaks the
specification's rule on ideal parts between the analog blocks.

.. list-table::
   :header-rows: 1
   :widths: 32 12 30 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A calibration run that still covered its old length would save no CPU.
     - costs CI time
     - None needed. The bench's transient stops when its search sets finished after the second search after trim,
       so a shorter calibration shortens the run (139 s of CPU at tt in place of 171 s, two samples).
     - calibration bench (README run times)
   * - A model that drew a whole step at once and moved only its end would give the next step a different history
       from the logic's.
     - tests nothing
     - The model draws its votes one a cycle, ends a step once 8 agree and takes the step's decision from those
       same draws. It has no amplifier memory. The bench bounds the memory by the searches after a 0 and after a 1.
     - tests/test_model.py (scripted votes that end on the 8th one, the 8th zero and a 7-to-7 split either way, and
       2000 random steps against the majority of all 15)
   * - A reset inside a step that left its vote counts would shorten the first step after it, and no output goes
       unknown.
     - tests nothing
     - Both counts clear on rst_n. The reset bench interrupts calibrations inside every step and requires each
       later one to end 50 cycles after release on the noise-free code.
     - logic_reset bench (reset_codes, reset_cycles); tests/test_logic_bench.py plants counts that a reset leaves
   * - With every vote agreeing, a step end switches only the winning count's flops, so the wake bench would no
       longer load vdd_cal with every register at once.
     - costs margin
     - The wake bench's dout splits the first step 7 to 7, so it ends on its 15th vote, where both counts clear.
       wake_post finds the step end from the votes.
     - wake bench (vdd_cal_dip, output_mismatches); tests/test_wake_post.py
   * - A latch enable that closed an edge early or late could leave a held code other than the logic's final one,
       within the offset limit when only the last bit is lost.
     - tests nothing
     - The calibration bench compares the held lines after trim with the code that the logic drives at the fall
       of cal_busy_l and fails on any bit.
     - calibration bench at every corner; tests/test_calibration.py
   * - In the column and calibration benches the logic's bridges hold their levels whatever vdd_cal does, so no
       bench with the co-simulated logic shows the latches closing while the logic's outputs collapse.
     - tests nothing
     - None in those benches. The standby bench starts late in a calibration with stand-ins on vdd_cal that load
       the code, and a bench nmos collapses vdd_cal from about 7 ns after awake falls, faster than the logic's leakage
       would, so a latch still open by then follows its stand-in down.
     - standby bench (held_lines); fault latches_transparent

Checked and found sound by the reviewer: the 3-bit counts never wrap, because a count at 7 that meets its own value
ends the step; the step's decision is the vote sampled at its end; the hand-over at 52 and 53 cycles; 54 cycles when
every vote agrees and 96 at the most, both within 150; the column schedule's 70 cycles, which hold two split steps;
and the planted fault with a threshold of 7, which ends noise-free calibrations at 48 cycles and is caught by the
logic bench.
