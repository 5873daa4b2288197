Letvo read column
=================

Letvo is one read column of an L1 data SRAM on IHP SG13G2, built from sg13_lv devices for 1.08 to 1.32 V and 0 to
85 C. Two columns of 16 6T bitcells share the word lines and a 2:1 transmission-gate mux. The selected column's
bitlines reach a StrongARM sense amplifier through the data lines, and an SR latch holds the decision on dout.

The sense amplifier trims its own input offset at start-up. Each integration node carries a bank of NMOS capacitors,
2^k units of 0.15 um by 0.195 um for bit k, gate on the node and source and drain on a trim line. At code zero every
line is at vss and both nodes carry the same load; a set bit lifts its line to vdd, which unloads its node, so that
side discharges sooner. After rst_n is released, the calibration logic runs a six-step sign-magnitude
successive-approximation search on the trim code. Each step takes the majority of 15 decisions of the amplifier with
its inputs shorted by the equalized bitlines, and ends as soon as 8 of them agree. The logic runs only while it calibrates, on its own supply vdd_cal
behind a header switch, and ten always-on latches in code hold keep the final code on the trim lines, so
calibration ends 54 to 96 rising edges after the release of rst_n and the logic is switched off in reads and
standby.

Circuit figures on this page come from ngspice. The sense amplifier and the precharge are simulated from their
extracted layouts (see Layout), every other block from its schematic with junction areas and estimated wire loads on
the nets between blocks. Model figures come from letvo/model.py with parameters simulated at the same corner (see
Model), and the calibration logic's figures from Icarus and the kit's OpenROAD flow (see Calibration logic).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V.
   * - clk
     - input
     - 100 MHz. High is the access phase, low is the sense phase.
   * - rst_n
     - input
     - Calibration reset, active low, 4 ns or longer. Its fall powers the logic and its release starts calibration.
   * - en
     - input
     - High in a cycle that reads or writes, low for standby.
   * - we, din
     - input
     - Write enable and write data.
   * - sel
     - input
     - Column select, 0 for column A and 1 for column B.
   * - wl[15:0]
     - input
     - Word lines from the row decoder, each the AND of its row select and wl_en.
   * - wl_en
     - output
     - Word-line enable for the row decoder: rises once the precharge is off and falls with clk. It drives one gate
       input, so the row decoder buffers it (an sg13g2_buf_2 in the benches) ahead of its and2 cells.
   * - dout
     - output
     - Read data, 1 when bl is above blb. Valid from 2 ns after clk falls until the next fall.
   * - cal_busy
     - output
     - High from the fall of rst_n until the rising edge after the trim code is final, when the latches close. No
       access may be issued while it is high.

Timing
------

en, we, din and sel must be set up before clk rises and held until just after it falls. The bench changes them 1 ns
after the fall. Column control latches en while clk is high, so that a change after the fall does not affect the
decision of the cycle that is ending.

.. list-table::
   :header-rows: 1
   :widths: 22 10 17 17 17 17

   * - Phase
     - clk
     - Precharge
     - Mux
     - Word line
     - Sense enable
   * - Access, first 0.5 ns
     - high
     - on
     - selected column
     - off
     - low
   * - Access, rest
     - high
     - off
     - selected column
     - addressed row, once the precharge is off (wl_en)
     - low
   * - Sense
     - low
     - on, after the mux is off
     - off
     - off
     - high, after the mux is off
   * - Standby (en low)
     - any
     - on
     - off
     - off
     - low
   * - Calibration
     - as a read
     - on
     - column A
     - off
     - as a read

Column control orders both edges with two long-channel inverter delays, and raises wl_en from the precharge's own
gate, so the word line follows the precharge at every corner. The edge bench (benches/edges.sp) drives column control
with its real loads and the row decoder (an sg13g2_buf_2 on wl_en, then kit and2 cells), and prints the worse of a
read and a write. Figures from the edges bench in the spec check of the same whole run (see Characteristics), with
the drawn core extracted, at half supply:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Mux on to precharge off (ns)
     - Precharge off to word line on (ns)
     - Word line off to precharge on (ns)
     - Mux off to sense enable (ns)
   * - tt
     - 0.776
     - 0.449
     - 0.163
     - 0.299
   * - ss_cold
     - 1.040
     - 0.771
     - 0.216
     - 0.434
   * - ff_hot
     - 0.691
     - 0.296
     - 0.151
     - 0.250
   * - sf_cold
     - 0.846
     - 0.549
     - 0.190
     - 0.361
   * - fs_hot
     - 1.057
     - 0.591
     - 0.210
     - 0.389

The project's rows hold the first at 0.5 ns or more and the others above zero (signoff/letvo.toml).

Calibration
-----------

A calibration decision is a read with no word line. While clk is high the equalized bitlines of column A short the
amplifier's inputs through the mux, and at the fall the mux isolates them, so the trim is found at a read's common
mode and kickback. The logic samples dout at each rising edge of clk.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Step
     - Action
   * - Release
     - Three gated edges after rst_n rises, the last once the logic's cal_busy_l reads high, code hold releases the
       logic's reset.
   * - Synchronizer
     - Two cycles.
   * - Sign
     - Decisions at code 0 until one value has 8 of them. The sign is set against that majority.
   * - Magnitude
     - Five steps, from the largest bit. Each sets its bit, takes decisions until one value has 8, and clears the bit
       where the majority has turned.
   * - Step length
     - 8 decisions when they agree, 15 when the first 14 split 7 to 7. The decision is always the majority of 15.
   * - Done
     - The logic's cal_busy_l falls and its clock gate closes at the next falling edge.
   * - Hand-over
     - At the next rising edge awake falls, the latches close, cal_busy falls, and the header opens.

Characteristics
---------------

All figures are from the spec check of the whole ``signoff run signoff/letvo.toml`` that .ci/run made on a fresh
clone of commit 6410914, with the sense amplifier and the precharge extracted. Corners are tt
(1.2 V, 27 C), ss_cold (1.08 V, 0 C), ff_hot (1.32 V, 85 C), sf_cold (1.08 V, 0 C) and fs_hot (1.08 V, 85 C).

.. list-table::
   :header-rows: 1
   :widths: 30 22 32 16

   * - Parameter
     - Condition
     - Value
     - Specification
   * - Bit errors, checkerboard and inverse at 100 MHz
     - every corner
     - 0
     - 0
   * - Calibration time from the release of rst_n
     - every corner
     - 54 cycles (every vote of a step agrees in the transient; 54 to 96 with noise)
     - 150 cycles or fewer
   * - Supply current, continuous reads at 100 MHz, column with code hold and the logic's header off
     - tt; wl_en into one sg13g2_buf_2, dout into one sg13g2_inv_1
     - 23.221 uA
     - 25 uA or less
   * - Standby current, logic switched off and vdd_cal collapsed, worst of code zero and +31 with the clock stopped
       high and low
     - ff_hot
     - 230.5 nA (code +31, clock low), of which the header 17.1 nA
     - 400 nA or less
   * - Recalibration after a one-cycle rst_n pulse with the logic off (second-reset bench)
     - tt, ss_cold, ff_hot
     - 54 cycles, 0 bit errors after
     - 150 cycles or fewer
   * - Shortest rst_n pulse that restarts calibration (probes of code hold alone)
     - ff_hot to ss_cold
     - 1.75 to 2.92 ns
     - 4 ns or more required
   * - vdd_cal from rst_n falling to within 5% of vdd (wake bench, 4 ns pulse)
     - ss_cold, fs_hot, ff_hot
     - 21.8, 23.3, 16.3 ns
     - no limit (project's row 25 ns)
   * - Dip of vdd_cal while the logic calibrates (wake bench)
     - ss_cold, fs_hot, ff_hot
     - 2.60, 3.04, 3.01% of vdd
     - no limit (project's row 5%)
   * - Decision time, sense enable to output at half supply, 30 mV input
     - ff_hot to ss_cold
     - 0.095 to 0.206 ns
     - 2 ns or less
   * - Input offset after calibration, worst of 20 samples
     - tt, ss_cold, ff_hot, sf_cold, fs_hot, each calibrated at the corner
     - 1.31, 0.72, 1.84, 1.28, 0.97 mV
     - 4 mV or less
   * - Input offset before trim, worst of 20 samples
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - 15.2, 13.4, 17.8, 13.8, 15.4 mV
     - reported
   * - Trim step, average over codes 0 to 31 (trim bench)
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - 1.32, 0.76, 1.98, 0.88, 1.29 mV
     - largest step 2.5 mV or less
   * - Trim range, 31 steps (trim bench)
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - 40.7, 23.2, 61.2, 27.3, 39.8 mV
     - no limit
   * - Smallest bitline split at sense enable, column bench
     - ss_cold to ff_hot
     - 1007 to 1211 mV
     - no limit
   * - dout valid before its sampling edge, column bench
     - ss_cold to ff_hot
     - 3.54 to 4.31 ns
     - no limit
   * - Trip point shift of a read of column B against column A, 20 samples (column_b bench)
     - tt
     - 0.02 to 1.43 mV
     - 1.8 mV or less (project's row)
   * - Systematic offset at code zero, no mismatch (trim bench)
     - tt, ss_cold, ff_hot
     - -5.2, -5.4, -4.7 mV
     - no limit
   * - Input-referred noise, estimate from .noise
     - ss_cold to ff_hot
     - 0.30 to 0.46 mV rms
     - 0.7 mV rms (stretch)
   * - Model's final code against the transistors, each of 20 samples (model)
     - every corner
     - 1 step at most (22 of 100 samples one code apart)
     - 1 step or less
   * - Model's offset after calibration against the transistors, each of 20 samples (model)
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - 1.27, 0.68, 1.64, 0.95, 1.03 mV
     - 2.5 mV or less
   * - Calibrations with offset plus three sigma of noise under 8 mV, 10,000 trials (model)
     - ss, 1.08 V, 85 C
     - 100% (also with one vote a step)
     - 99.9% (stretch)

The column bench's split is large because the word line drives the bitlines near full swing, so its bit compare
says nothing about a 30 mV split; the decision bench (30 mV through precharge and mux) and the calibration bench
(trip points found to 1/16 mV through precharge and mux) cover it.

.. image:: trim_staircase.png
   :alt: Trip point against trim code at every corner, from the trim bench

.. image:: trim_model.png
   :alt: Trip point against trim code at tt, ss_cold and ff_hot, trim bench against the model with the same bench's unit

.. image:: decision_split.png
   :alt: Decision time against input split at every corner, decision bench against the fitted model

.. image:: offset_calibration.png
   :alt: Offset before trim and after calibration for every mismatch sample and corner

.. image:: column_tt.png
   :alt: End of calibration and the first writes of the checkerboard at tt, dout showing each written value

.. image:: yield_votes.png
   :alt: Yield and the 99.9th percentile of the offset left against votes a step, model at ss, 1.08 V, 85 C

The figures are drawn by doc/plots.py (``make plots``) from the run named in the table. The staircase points and
the decision times are from the extracted core, the model's lines from letvo/model.py with the parameters of the
trim and decision benches at the same corner, and the yield from the model.

Calibration logic
-----------------

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - Port
     - Direction
     - Timing at 100 MHz
   * - clk (clk_cal)
     - input
     - 10 ns period, gated by code hold. The registers take the rising edge of the logic's own gated clock.
   * - rst_n (release)
     - input
     - Asynchronous, active low, from code hold's release stages, then through two flip-flops.
   * - dout (dout_cal)
     - input
     - Sampled at the rising edge, valid 3 ns before it. Held low by code hold while the logic is off.
   * - cal_busy (cal_busy_l), trim_p[4:0], trim_n[4:0] (code_p, code_n)
     - output
     - Change at the rising edge and settle within 4 ns. One side of the code is zero. On vdd_cal.

The routed logic (``make flow``, the kit's stock OpenROAD flow with slow and fast Liberty corners and a 5% derate)
has 149 cells (2582 um2 in a 7265 um2 core), no route violation, and a worst slack of 0.294 ns at the slow corner and
0.124 ns at the fast one, both in hold. While it calibrates it draws 1.57 uA at typ_1p20V_25C, and once the code is
held it is switched off. The self-checking bench (4000 cases against a reference fed the same decisions) finds no
failure, and the reset bench no unknown output in 4946 cycles after 50 releases of rst_n.

Code hold
---------

Code hold is always on. Ten latches, one a trim line, are transparent while awake (the cal_busy port) is high and
hold while it is low, and each drives its line through an output stage. The calibration logic runs on vdd_cal
through a 40 um by 0.3 um header pmos with 2000 um2 of MOS decoupling, and sees clk and dout only while awake is high.

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - Port
     - Direction
     - Function
   * - clk, rst_n, dout
     - input
     - The column's clock, reset and read data.
   * - cal_busy_l, code_p[4:0], code_n[4:0]
     - input
     - The logic's busy flag and trim code, on vdd_cal.
   * - cal_busy
     - output
     - awake: high from rst_n low until the code is held.
   * - clk_cal, dout_cal, release
     - output
     - The logic's clock, read data and reset, held low while the logic is off (release from the release stages).
   * - trim_p[4:0], trim_n[4:0]
     - output
     - The trim lines.
   * - vdd_cal
     - supply
     - The logic's switched supply.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Event
     - Code hold
   * - rst_n falls, 4 ns or longer
     - The release stages clear, then awake rises, the latches open and the header turns on over a few ns.
   * - rst_n rises
     - The third gated edge releases the logic, and only while cal_busy_l reads high.
   * - 50 to 92 edges later
     - The logic's last code bit and the fall of cal_busy_l share an edge.
   * - The next rising edge
     - awake falls, the latches close, cal_busy falls and the header opens.

Calibration therefore ends 54 to 96 rising edges after rst_n rises. A shorter rst_n pulse restarts the whole sequence or
changes nothing but the release stages; it never opens the latches without a calibration (reset_pulse bench).

.. image:: power_switch.png
   :alt: A wake of vdd_cal at ss_cold and a hand-over at ff_hot

The left half is a wake at ss_cold from the wake bench, the routed logic in transistors behind the header; the right
half a hand-over at ff_hot from the standby bench, followed by the bench's discharge of vdd_cal.

Model
-----

letvo/model.py describes the amplifier and its calibration by four equations, with parameters that each bench
simulates at its own corner.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Quantity
     - Equation
     - Parameters
   * - Offset against trim code
     - o(c) = o0 - sum of the set bits' weights on the p side (c > 0), o0 + that sum on the n side; weight of bit k
       is 2^k u
     - o0 and u, a 16th of the largest bit's weight alone
   * - Decision time
     - t = t_int + tau ln(V_swing / (A \|split - offset\|)), V_swing half the supply
     - t_int from the waveform, tau, A and the offset fitted to eight decisions
   * - Input-referred noise
     - sigma = S_white sqrt((f_high - f_low) + f_c ln(f_high / f_low)), an estimate
     - S_white and f_c from .noise on the linearized input phase, band 100 Hz to 1/(2 t_int)
   * - Calibration
     - six steps, each the majority of 15 votes, taken one a cycle and ended once 8 agree, each vote 1 with
       probability Phi(-o(c) / sigma)
     - as above

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Parameter (bench)
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - u, p and n side, mV (trim)
     - 1.255, 1.274
     - 0.723, 0.737
     - 1.880, 1.904
     - 0.850, 0.859
     - 1.221, 1.235
   * - Lower bits against 2^k u, steps (trim)
     - 0.156
     - 0.108
     - 0.187
     - 0.182
     - 0.158
   * - Full scale beyond the sum of its bits, steps, p side (trim)
     - 1.87
     - 1.41
     - 1.99
     - 1.20
     - 1.92
   * - tau, ps (decision)
     - 4.82
     - 10.37
     - 3.02
     - 9.06
     - 4.86
   * - t_int, ps (decision)
     - 80.3
     - 138.6
     - 50.7
     - 111.5
     - 97.2
   * - Largest error of the decision-time model, ps (decision)
     - 0.73
     - 0.92
     - 0.69
     - 0.76
     - 0.84
   * - Input noise, mV rms (noise)
     - 0.36
     - 0.30
     - 0.46
     - 0.32
     - 0.41

Each set bit unloads its node and raises the share of the others, so full scale moves the offset by more than its
bits one at a time. The model's unit is taken from the largest bit alone, which fits the lower bits within 0.19 steps
and leaves the excess to codes with several bits set. t_int ends when the falling output reaches 0.9 of the supply,
so A (9.4e-4 at tt) is the ratio of the output split at that moment to the input split, not the input pair's gain
alone.

In each sample of the calibration bench the model runs its noise-free search on the offset before trim and the unit
of that sample's largest bit, both found in the same ngspice session. Its final code was at most one step from the
transistors' (22 of 100 samples one code apart), and its offset after calibration within 1.64 mV of theirs (ff_hot).
The yield bench simulates the model's parameters at ss, 1.08 V and 85 C: u of 0.90 and 0.92 mV, a trim range of
28.0 mV, an offset at code zero of -4.82 mV with a sigma of 6.37 mV over the amplifier's 20 signal devices (from
their trip-point shifts and the kit's per-device sigmas), and a noise sigma of 0.41 mV. All 10,000 calibrations met
the 8 mV bound, with 15 votes and with one. The majority shows in the offset left: its 99.9th percentile is 1.16 mV
with 15 votes and 1.84 mV with one. With that noise a calibration took 53.6 cycles from the logic's release on
average and 60 at the most.

Layout
------

The sense amplifier with its trim banks, and the precharge, are drawn from the kit's PCells by layout/sense_amp.py
and layout/precharge.py. The trim lines end in labelled Metal2 risers, where code hold's line drivers are to abut. The input pair is split into two halves a side, placed A B B A
with a dummy at each end, and x1 and x2 change tracks on the axis, as outp and outn do, so that both nodes see the
same wiring. The input tracks change over on the axis too, and sae climbs on both sides of the core rather than
along it, because the inputs float while the amplifier decides. The two trim banks mirror each other about the same
axis, bit 4 nearest the line drivers' side, and each bit is 2^k fingers of one unit (0.15 um by 0.195 um) on one poly bar.
Every other block of the column is simulated from its schematic with estimated wire loads on the nets between
blocks.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Item (CI run of commit 06b54e1)
     - Sense amplifier
     - Precharge
   * - Size
     - 40.40 um by 19.27 um (778.5 um2)
     - 3.47 um by 2.58 um (8.95 um2)
   * - DRC (kit deck), LVS (Magic and netgen)
     - clean, 61 devices and 17 ports match
     - clean, 3 devices and 4 ports match
   * - Wiring capacitance, extracted
     - 77.6 fF in all; x1 9.28 fF, x2 9.16 fF, outp 3.31 fF, outn 3.39 fF, inp 2.69 fF, inn 2.66 fF
     - 1.88 fF in all; bl and blb 0.59 fF each
   * - LU.b, largest distance of N+ outside a well to a substrate tie (layout/kit_rules.py)
     - 5.39 um (limit 20 um)
     - no N+ outside a well
   * - Spacing beside wide lines (layout/kit_rules.py)
     - 0 violations
     - 0 violations

Both blocks are extracted with capacitance only. Magic lumps a diffusion shared by several fingers on one finger,
and the kit's PSP model subtracts each finger's gate edge from its perimeter, so the sense amplifier's netlist is
simulated with its parallel fingers merged into one device of ng fingers with their summed junctions
(layout/merge_fingers.py); every capacitor is kept (doc/failures/extracted_trim_step.rst).

.. image:: sense_amp_layout.png
   :alt: Layout of the sense amplifier and its trim banks

.. image:: precharge_layout.png
   :alt: Layout of the bitline precharge and equalizer

The pictures are generated by layout/render.py (``make layout-plots``).

Limitations
-----------

A capacitive trim unit weighs in proportion to the pair's overdrive, so the step is about three times larger at
ff_hot than at ss_cold (trim staircase above). The step grows slightly with the code, because each set bit takes
capacitance off its node.

The offset figures are for a column calibrated at the supply and temperature at which it reads. The held code does
not follow the supply, so after a change of supply the column must be calibrated again with a pulse on rst_n of
4 ns or longer.

The calibration logic runs in d_cosim in the column, calibration and second-reset benches, whose output bridges swing
to vdd whatever vdd_cal does, so those benches show nothing of the header. The standby and wake benches run its
routed netlist in the kit's transistors, without wire capacitance, so the charge that it switches at a step end, and
with it the dip of vdd_cal, is somewhat low. The standby bench starts late in a calibration, with code hold's release
stages set by initial conditions, and discharges vdd_cal through a bench nmos after the hand-over
(doc/failures/standby_bench_cpu.rst).

Calibration trims the offset seen through column A's mux and precharge. A read of column B passes the other
transmission gate and precharge, whose mismatch shifts the trip point by up to 1.43 mV over 20 samples at tt
(column_b bench); it is measured at tt only.

The extracted amplifier keeps a systematic offset of about -5 mV from its input wiring, which the inputs see because
they float while the amplifier decides (doc/failures/input_wiring_offset.rst). The trim absorbs it, at the cost of
part of its range: 31 steps at ss_cold span 23.2 mV against 21.5 mV, the largest offset before trim of the 100
samples.

Noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in
transient. The noise bench runs a read, holds a second amplifier at the state halfway through that read's
integration (inputs fallen by kickback, reset devices off) and integrates its input-referred noise up to
1/(2 t_int), with t_int from the same read.
