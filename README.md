# Letvo

Letvo is the read column of an L1 data SRAM on IHP SG13G2, built from sg13_lv devices for 1.08 to 1.32 V and 0 to
85 C. Its StrongARM sense amplifier trims its own offset at start-up: a six-step sign-magnitude successive
approximation, each step decided by a majority of 15 decisions and ended as soon as 8 of them agree, sets a 5-bit
trim code on one side of the input pair. The column then reads a 30 mV bitline split at 100 MHz. The calibration logic runs only while it calibrates,
on a supply of its own behind a header switch. Ten always-on latches in code hold keep the final code on the trim
lines, so in reads and standby the logic is switched off.

```
        wl[15:0] (shared by both columns)
            |                         |
   column A: 16 bitcells      column B: 16 bitcells (neighbour)
   bl_a / blb_a               bl_b / blb_b
   precharge A                precharge B
            \                         /
             2:1 column mux (transmission gates)
                      |   data lines dl / dlb
          +-----------+-----------+
          |                       |
   write driver            sense amplifier, trim banks  <-- trim lines [4:0] a side
                                  |  outp / outn                  |
                              SR latch --> dout          code hold (always on): ten latches and line drivers,
                                            |            release counter, awake flop, gated inputs, header switch
                                            +--> dout_cal --> calibration logic (d_cosim) on vdd_cal
                                                              | cal_busy_l, code_p[4:0], code_n[4:0]
   column control: clk, en, we, sel, cal_busy --> pre_n, mux enables, sae, write enable,
                   wl_en --> row decoder (bench) --> wl[15:0]
```

## Results

Every figure below is from the spec checks of the `signoff run` commands that .ci/run made on a fresh clone of commit
6410914 (five corners, 20 fixed-seed mismatch samples a corner for the calibration bench), unless a row says
otherwise. In that run five calibration samples (tt 5, 7 and 11, sf_cold 7, fs_hot 5) stopped with a time step too
small at a largest step of 1 ns and finished when run again at 250 ps (doc/failures/calibration_timestep.rst). The
run of commit 76bf6d2, before the trim benches were merged, the row inputs of the column bench lost their buffers and
the searches after calibration were run together, gave the same worst figure for every row but read_current
(23.228 uA), model_residual (1.65 mV) and the steps of the trim staircase, which its trim bench found on a finer grid. Circuit figures are from
ngspice. The sense amplifier and the precharge are drawn (layout/) and every bench simulates them extracted, with
capacitance only and the amplifier's parallel fingers merged; every other block, code hold among them, is simulated from its schematic, with junction
areas and estimated wire loads on the nets between blocks. Since most blocks of the column are still schematic,
signoff labels these rows "on the schematic". Model figures come from letvo/model.py with parameters that the same
bench simulated at the same corner; logic figures come from Icarus and the kit's OpenROAD flow.

| Row | Specification | Result | Bench |
|---|---|---|---|
| read_tt | 0 bit errors at tt | 0, met | column |
| checkerboard | 0 bit errors at every corner | 0 at all five corners, met | column |
| cal_cycles | 150 cycles or fewer | 54 at all five corners, met | column |
| read_current | 25 uA or less at tt | 23.221 uA (column with code hold 23.2212 uA, the logic's header off 0.3 nA), wl_en into one sg13g2_buf_2, dout into one sg13g2_inv_1, met | column |
| standby_current | 400 nA or less at ff_hot | 230.5 nA (code +31, clock stopped low; 228.2 nA at code zero), met | standby |
| decision_time | 2 ns or less | 0.095 ns (ff_hot) to 0.206 ns (ss_cold), met | decision |
| offset_after | 4 mV or less, worst of 20 samples | each corner calibrated at its own supply and temperature, so a change of supply calls for a new calibration (a pulse on rst_n): 1.31 mV (tt), 0.72 mV (ss_cold), 1.84 mV (ff_hot), 1.28 mV (sf_cold), 0.97 mV (fs_hot), met | calibration |
| offset_before | reported | worst 15.2 mV (tt), 13.4 mV (ss_cold), 17.8 mV (ff_hot), 13.8 mV (sf_cold), 15.4 mV (fs_hot) | calibration |
| input_noise (stretch) | 0.7 mV rms or less | 0.30 mV rms (ss_cold) to 0.46 mV rms (ff_hot), an estimate from .noise at the read's integration state, met | noise |
| model_code | one step or less, each sample | at most 1 step at every corner (22 of 100 samples one code apart), met (model against the extracted core) | calibration |
| model_residual | 2.5 mV or less, each sample | 1.27 mV (tt), 0.68 mV (ss_cold), 1.64 mV (ff_hot), 0.95 mV (sf_cold), 1.03 mV (fs_hot), met | calibration |
| calibration_yield (stretch) | 99.9% at ss, 85 C | 100% of 10,000 (also with one vote a step), met (model) | yield |
| logic_bench | 0 failures | 0 of 4000 cases, met (Icarus) | logic_bench |
| logic_reset | 0 unknown outputs | 0 over 3330 checked cycles and 50 releases, met (Icarus) | logic_reset |
| route_violations | 0 | 0, met (routed logic) | flow |
| slack_slow, slack_fast | 0 ns or more, 5% derate | 0.296 ns (slow, hold; setup 1.363 ns), 0.125 ns (fast, hold; setup 2.307 ns), met | flow |

The project's own rows in signoff/letvo.toml, on the same run:

| Row | Limit | Result | Bench |
|---|---|---|---|
| trim_monotonic | smallest step 0.1 mV or more | 0.70 mV (ss_cold) to 1.79 mV (ff_hot), met | trim |
| trim_step | largest step 2.5 mV or less | 0.79 mV (ss_cold) to 2.09 mV (ff_hot), met | trim |
| precharge_overlap | mux on to precharge off, 0.5 ns or more | 0.691 ns (ff_hot) to 1.057 ns (fs_hot), met | edges |
| word_line_after_precharge | precharge off to word line on, 0 or more | 0.296 ns (ff_hot) to 0.771 ns (ss_cold), met | edges |
| precharge_after_word_line | word line off to precharge on, 0 or more | 0.151 ns (ff_hot) to 0.216 ns (ss_cold), met | edges |
| sense_after_mux | mux off to sense enable, 0 or more | 0.250 ns (ff_hot) to 0.434 ns (ss_cold), met | edges |
| column_b_shift | 1.8 mV or less, 20 samples at tt | 0.02 to 1.43 mV, met | column_b |
| model_weights | 0.5 steps or less | 0.108 (ss_cold) to 0.187 steps (ff_hot), met | trim |
| held_lines | a held trim line 2% of vdd or less from its rail, ff_hot | 0.0008%, met | standby |
| switch_off | the logic's header off, vdd_cal collapsed, 20 nA or less at ff_hot | 17.1 nA, met | standby |
| reset_all_or_nothing | rst_n pulses of 0.5 to 10 ns that skip a calibration, 0 | 0 at tt, ss_cold and ff_hot, met | reset_pulse |
| recalibration_cycles | a one-cycle rst_n pulse with the logic off, 150 cycles or fewer | 54 at tt, ss_cold and ff_hot, met | second_reset |
| reads_after_recalibration | 0 bit errors | 0 at tt, ss_cold and ff_hot, met | second_reset |
| recalibrated_code_held | held lines against the logic's code, 0 | 0 at tt, ss_cold and ff_hot, met | second_reset |
| wake_time | rst_n falling to vdd_cal within 5%, 25 ns or less | 21.8 ns (ss_cold), 23.3 ns (fs_hot), 16.3 ns (ff_hot), met | wake |
| release_margin | vdd_cal settled to the logic's first edge out of reset, 5 ns or more | 14.1 ns (ss_cold), 12.5 ns (fs_hot), 19.5 ns (ff_hot), met | wake |
| vdd_cal_dip | 5% of vdd or less | 2.60% (ss_cold), 3.04% (fs_hot), 3.01% (ff_hot), met | wake |
| output_mismatches | the routed logic's outputs against the RTL's, 0 | 0 at ss_cold, fs_hot and ff_hot, met | wake |
| reset_codes | calibrations after a reset that end on another code than the noise-free search, 0 | 0 of 30, met (Icarus) | logic_reset |
| reset_cycles | calibrations after a reset that do not end 50 cycles after release, 0 | 0 of 30, met (Icarus) | logic_reset |

The drawn blocks' own configurations, of kind analog, judge each block alone at tt, ss_cold and ff_hot, extracted:

| Configuration | Checks | Row | Result |
|---|---|---|---|
| signoff/sense_amp.toml | DRC, LVS (21 devices, 17 ports), extraction | decision_time: 30 mV split into the SR latch's input inverters, 2 ns or less | met, 0.085 ns (ff_hot) to 0.169 ns (ss_cold) |
| signoff/precharge.toml | DRC, LVS (3 devices, 4 ports), extraction | bitline_restore: a fully discharged bitline back within 3 mV of its pair and 5% of supply, 2 ns or less | met, 0.124 ns (ff_hot) to 0.281 ns (ss_cold) |

The standby bench measures the column with the logic switched off and vdd_cal collapsed: 223.0 and 228.2 nA at code
zero with the clock stopped high and low, 225.4 and 230.5 nA at code +31, vdd_cal at 6 mV, and the header's off
current 17.1 nA of it. The column bench's read current at tt, 23.221 uA, misses the plan's 23 uA target by 0.2 uA
and meets the specification's 25 uA; code hold adds about 0.1 uA to the column's 23.10 uA of the run before it, the
nand of its clock gate and its leakage. The wake bench's inrush into an empty vdd_cal is 2.1 mA at ss_cold and
fs_hot and 4.2 mA at ff_hot.

The trim bench finds the trip point at codes 0, 1, 2, 3, 4, 7, 8, 15, 16 and 31 on each side through precharge and
mux, with no mismatch and each line driven by code hold's output stage, on a grid of 0.078 mV. It gave an average
step of 1.32 mV at tt, 0.76 mV at ss_cold and 1.98 mV at ff_hot, 31 steps spanning 40.7, 23.2 and 61.2 mV, and at code
zero a systematic offset of -5.2 mV at tt (-5.4 mV at ss_cold, -4.7 mV at ff_hot) from the extracted amplifier's input
wiring (doc/failures/input_wiring_offset.rst), which the trim absorbs. After calibration
the trip point approached after a 0 and after a 1 differs by 0.125 mV at most (hysteresis_after_mv). The column
bench's smallest bitline split at sense enable is 1007 mV (fs_hot) to 1211 mV (ff_hot), since the word line drives
the bitlines near full swing, so its 0 bit errors say nothing about a 30 mV split; the decision and calibration
benches cover that. dout is valid 3.54 ns (ss_cold) to 4.31 ns (ff_hot) before the edge that samples it. A read of
column B shifts the trip point by up to 1.43 mV against column A over 20 samples at tt (column_b bench), so with the
worst offset after calibration (1.84 mV) a read of either column stays within 4 mV.

The drawn core passes the project's own check of two kit rules that the DRC deck does not judge (layout/kit_rules.py,
`make kit-rules`): every N+ area outside a well lies within 6.66 um of a substrate tie (LU.b allows 20 um), and no
line is closer than the wide-line spacing to a wide line.

Every row is met. signoff/pending holds one part of the specification that is not built yet, the drawn bitcell,
under a key that no sign-off check reads. The datasheet is doc/datasheet.rst, and doc/design_review.rst holds
the review's findings and the run that covers each.

## Calibration logic

The calibration logic (rtl/letvo_cal.sv) is a synchronous state machine on clk. After calibration a NOR gate stops
its clock: its enable (stopped) is a flip-flop taken at the falling edge of the gated clock, so the gate closes while
clk is low, and then only the gate's input sees clk. Two Icarus benches check it. benches/letvo_cal_tb.sv drives it
with a behavioural amplifier that follows the model's equations, over 4000 fixed-seed cases of offset, step, weight
error and noise within and beyond the trim range, and checks each final code against a reference search fed the very
decisions that the logic sampled, and the noise-free ones against the ideal search as well.
benches/letvo_cal_reset_tb.sv asserts and releases rst_n at power-up, during calibration, right after it and long
after, close to clock edges, and counts every cycle after the first reset in which an output is unknown.

`make flow` takes the logic through the kit's stock OpenROAD flow for ihp-sg13g2 (`python3 -m letvo.flow run`, into
build/flow). Yosys reads the RTL with its slang frontend, and the flow repairs against the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty corners at once. flow/config.mk holds the flow's settings, flow/constraint.sdc the
constraints, with a 5% derate early and late, and flow/pre_cts.tcl names the gate's output as the clock tree's root.

| Port | Net in the column | Direction | Timing at 100 MHz |
|---|---|---|---|
| clk | clk_cal | in | 10 ns period, 50% duty, gated by code hold |
| rst_n | release | in | asynchronous, from code hold's release counter, then through two flops; a false path |
| dout | dout_cal | in | valid 3 ns before the rising edge (input delay 7 ns), never changes before the falling edge (5 ns) |
| cal_busy, trim_p[4:0], trim_n[4:0] | cal_busy_l, code_p[4:0], code_n[4:0] | out | settled 4 ns after the rising edge (output delay 6 ns), 10 fF each |

The flow bench (`python3 -m letvo.flow figures`) times the routed netlist with its extracted parasitics in OpenSTA,
one Liberty corner at a time. The flow's power report at typ_1p20V_25C gives the logic's current while it
calibrates, for comparison. In reads and standby the logic is switched off, so what it draws then is the header's
off current, which the column and standby benches simulate. The standby and wake benches use the routed netlist in
the kit's transistors (build/flow/letvo_cal_routed.spice, written by letvo/routed_netlist.py), because no Liberty
file is characterised at 85 C and the cells leak about ten times more at ff, 1.32 V and 85 C than the largest
Liberty figure (doc/failures/logic_standby_leakage.rst). `make flow` takes about 55 s.

| Figure | Value | Source |
|---|---|---|
| route_violations | 0 | flow bench |
| worst_slack_slow_ns | 0.294 (hold; setup 1.732) | flow bench |
| worst_slack_fast_ns | 0.124 (hold; setup 2.465) | flow bench |
| cells, cell area | 149, 2582 um2 in a 7265 um2 core | flow bench |
| logic current while it calibrates | 1.57 uA at typ_1p20V_25C | build/flow/power_typ.rpt |
| logic leakage, powered, in reset | 1309.1 nA at ff_hot (the earlier standby bench, with the logic on the column's supply) | doc/failures/logic_standby_leakage.rst |

## Code hold and the logic's supply

spice/code_hold.spice is always on. Ten latches, one a trim line, are transparent while awake is high and hold
while it is low. Each latch writes through a transmission gate, so the outputs of a switched-off logic meet only
junctions, and drives its line through an output stage whose nmos has the width of the kit buffer that the trim
bank was sized with. The logic's supply vdd_cal comes through a 40 um by 0.3 um header pmos, decoupled by 2000 um2
of thin-oxide nmos. Every always-on gate is hand-sized with minimum-length nmos and pmos of 0.2 or 0.5 um, because
in this kit an lv nmos leaks more as its channel grows longer.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n, dout | in | The column's clock, reset and read data |
| cal_busy_l, code_p[4:0], code_n[4:0] | in | The logic's busy flag and trim code, on vdd_cal |
| cal_busy | out | awake, to column control and the array: high from rst_n low until the code is held |
| clk_cal, dout_cal | out | clk and dout to the logic, held low while awake is low |
| release | out | The logic's reset, released three gated edges after rst_n rises once cal_busy_l reads high |
| trim_p[4:0], trim_n[4:0] | out | The trim lines to the amplifier's banks |
| vdd_cal | supply out | The logic's switched supply |

At start-up, or at any later reset:

| Step | Event |
|---|---|
| rst_n falls | The release stages clear, then awake rises. The header's gate falls through a 0.15 um nmos, so vdd_cal is within 5% of vdd 16 to 24 ns after rst_n falls, and the latches open. |
| rst_n rises | clk gated by awake clocks the release stages. The third edge releases the logic only while cal_busy_l reads high, so a dead or half-powered logic is never released. |
| Release plus 50 to 92 edges | The logic's two-flop synchroniser, then six steps. A step ends on the vote that gives one value 8 of its 15, so it takes 8 to 15 decisions. The edge that makes the code final drops cal_busy_l. |
| The next rising edge | awake falls, the latches close, cal_busy falls, and the header opens a gate delay later. |

So calibration ends 54 to 96 rising edges after rst_n rises, 54 when every vote of a step agrees, as it does in the
noiseless transistor benches, and reads follow with the logic off. A second reset
recalibrates from scratch. rst_n must be low for 4 ns or more. A shorter pulse either restarts the whole sequence
or changes nothing but the release stages and leaves the held code on the lines, because awake rises only once every
release stage has been cleared and moves only when its own reset has taken. Probe runs of code hold alone, with
pulses in steps of 0.25 ns (5 ps near the edge at ss_cold), restarted it from 2.92 ns at ss_cold, 2.75 to 3.0 ns at
fs_hot, 2.5 to 2.75 ns at sf_cold, 2.0 to 2.25 ns at tt and 1.75 to 2.0 ns at ff_hot, and the reset_pulse bench
checks ten widths from 0.5 to 10 ns at tt, ss_cold and ff_hot in CI.

![A wake of vdd_cal and a hand-over](doc/power_switch.png)

The figure shows a wake of vdd_cal at ss_cold from the wake bench, and a hand-over followed by the bench discharge of
vdd_cal at ff_hot from the standby bench. In the column, calibration and second-reset benches the logic is the
co-simulated RTL, whose outputs swing to vdd whatever vdd_cal does. These benches show the sequence of awake, release,
latches and gated inputs, and nothing of the header. The standby and wake benches run the routed logic in the kit's
transistors behind the header.

## Model

letvo/model.py holds one short function for each equation. Its parameters are simulated at the corner where it is
used, never read from another bench's files.

| Function | Equation | Parameters, and where they are simulated |
|---|---|---|
| offset_mv | offset(c) = o0 - sum of the set bits' weights (p side, c > 0), o0 + sum (n side) | o0 and the weights 2^k u, u a 16th of the largest bit alone: calibration bench (each sample), trim bench, yield bench |
| decision_time | t = t_int + tau ln(V_swing / (A \|split - offset\|)), V_swing half the supply | t_int read off each decision; tau, A and the offset fitted to eight decisions at +-60, 30, 15 and 10 mV: decision bench (letvo/decision_post.py) |
| input_noise | sigma = S_white sqrt((f_high - f_low) + f_c ln(f_high / f_low)) | white density, flicker corner and band 100 Hz to 1/(2 t_int) from .noise: noise deck, an estimate |
| search_cycles | the six-step search, each step the majority of 15 votes, taken one a cycle and ended once 8 agree, each vote 1 with probability Phi(-offset / sigma); cycles = 2 + the votes taken | as above |

The calibration bench, after the offset before trim and with rst_n still low, forces the largest bit alone on the
side that the offset before trim calls for and finds its trip point, in the same ngspice session and mismatch sample.
The latches are open then, so the forced bit reaches the trim lines through code hold's latches and line drivers. The model's noise-free search on that sample's o0 and unit gives model_code_error_steps (final
codes apart) and model_residual_error_mv. The yield bench (letvo/calibration_yield.py) runs at ss, 1.08 V and
85 C: single-bit weights from the trip points at codes 0, +-1, 2, 4, 8 and 16; the offset spread from each of the
amplifier's 20 signal devices, shifted by 10 mV of threshold and 5% of current factor one at a time and weighted by
the kit's per-device sigmas (A_vt/sqrt(WL)); noise from the noise deck through input_noise. It then runs 10,000
noisy calibrations from a fixed seed at 1 to 15 votes a step.

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot | Source |
|---|---|---|---|---|---|---|
| unit step u, p and n side (mV) | 1.255, 1.274 | 0.723, 0.737 | 1.880, 1.904 | 0.850, 0.859 | 1.221, 1.235 | trim |
| full scale beyond the sum of its bits (steps, p side) | 1.87 | 1.41 | 1.99 | 1.20 | 1.92 | trim |
| tau (ps), fitted | 4.82 | 10.37 | 3.02 | 9.06 | 4.86 | decision |
| t_int (ps), measured | 80.3 | 138.6 | 50.7 | 111.5 | 97.2 | decision |
| offset of the fit at code zero (mV) | -2.97 | -3.10 | -2.72 | -3.49 | -2.53 | decision |
| largest error of the decision-time model (ps) | 0.73 | 0.92 | 0.69 | 0.76 | 0.84 | decision |
| input noise (mV rms), estimate | 0.36 | 0.30 | 0.46 | 0.32 | 0.41 | noise |

t_int is taken from sense enable to the falling output at 0.9 of the supply, so A is the fitted ratio of the output
split at that moment to the input split (9.4e-4 at tt), not the input pair's gain alone. At ss, 1.08 V and 85 C the
yield bench gave a unit of 0.90 (p) and 0.92 mV (n), a trim range of 28.0 mV, an offset before trim of -4.82 mV
(input wiring) with a sigma of 6.37 mV (the two latch NMOS and the two input devices contribute about 3.1 mV each),
and a noise sigma of 0.405 mV (0.388 mV from ngspice's own integral). Every one of the 10,000 calibrations met
offset plus three sigma of noise under 8 mV, with 15 votes and with one; the 99.9th percentile of the offset left is
1.16 mV with 15 votes and 1.84 mV with one vote a step, which is where the majority shows. With that noise a
calibration takes 53.6 cycles from the logic's release on average and 60 at the most, against 50 when every vote of
a step agrees.

## Running it

Two commands do all of the set-up on a fresh machine of this project's kind (Debian with ngspice 45, Verilator, KLayout,
Icarus, Yosys, OpenROAD and OpenSTA, the kit's OpenROAD flow under `FLOW_HOME`, the IHP SG13G2 kit under `PDK_ROOT`
and `signoff` on the path). Both install the Python packages, build the co-simulation libraries, generate the column
stimulus, draw and extract the core and take the calibration logic through the flow first.

| Command | What it does |
|---|---|
| `make column` | Runs the whole column at tt (calibration, checkerboard and inverse, read after standby) and prints bit_errors, cal_cycles and read_current_ua, the column's current plus the off current of the logic's header. |
| `make test` | Draws and extracts the core and takes the logic through the flow, then starts `signoff run` on signoff/letvo.toml and, beside it, runs the unit tests and the kit-rule check, prints the open items and runs `signoff run` on signoff/sense_amp.toml and signoff/precharge.toml. It prints the column's report last and fails if any part fails. This is what `.ci/run` calls. |
| `make flow` | Takes the calibration logic through the kit's OpenROAD flow into build/flow and writes its power reports and its netlist in the kit's transistors there. |
| `make plots` | Redraws the datasheet's figures in doc/ from the last whole signoff run in build/signoff/letvo. |
| `make layout` | Draws the sense amplifier and the precharge into build/gds, extracts the sense amplifier with `signoff extract` and merges its parallel fingers into build/extracted/sense_amp_merged.spice, the netlist that the benches simulate. |
| `make layout-plots` | Redraws the layout pictures in doc/ from build/gds. |
| `make crossings` | Runs each block's shortest bench at the crossings of process, supply, temperature and passives in benches/crossings.toml, outside CI, and rewrites the results table in doc/crossings.rst (about an hour on two cores). |
| `make kit-rules` | Measures two kit rules that the sign-off's DRC run does not judge on the drawn sense amplifier and precharge (LU.b tie distance, and spacing beside wide lines on Metal1 to Metal5 and TopMetal2), and fails when one is broken. |

The project needs `signoff`, the sign-off tool installed on these machines. It judges every row of
signoff/letvo.limits.toml, which is a copy of the locked limits and is never edited here. Only a run whose last line
is `SIGNOFF PASS` is signed off. While items stand in signoff/pending, the run ends `SIGNOFF OPEN`.

Raw files are read with spicelib's `RawRead`, a maintained reader of ngspice's binary and ascii raw files.

## Repository

| Folder | Contents |
|---|---|
| spice/ | One hand-written ngspice subcircuit a block, and the column that connects them. |
| rtl/ | The calibration logic (letvo_cal.sv) and its one-vector wrapper for d_cosim. |
| benches/ | ngspice decks (the calibration deck that letvo/calibration.py fills in, the standby, wake, second-reset and reset_pulse decks of code hold among them), the stimulus generator of the column and second-reset benches and its generated files, the offset search of the calibration bench, and the Icarus benches of the calibration logic with their behavioural amplifier. |
| letvo/ | Python: the model (model.py), raw-file reading, measurements, the post scripts of the column, decision and wake benches, the calibration and yield benches, the logic benches' readers, the flow script, and the writer of the routed logic's transistor netlist. |
| flow/ | The OpenROAD flow's configuration, constraints and clock-tree hook for the calibration logic, and the OpenSTA scripts for its slack and power. |
| tests/ | pytest tests; tests/cases holds inputs written here. |
| signoff/ | The sign-off configurations (the column, and the two drawn blocks alone), the locked limits and the list of open items. |
| layout/ | KLayout scripts that draw the precharge and the sense amplifier (without its line drivers, which are in code hold) from the kit's PCells into build/gds; kit_rules.py, which measures two kit rules on a GDS file; merge_fingers.py, which merges the parallel fingers of an extracted netlist; render.py, which draws a GDS file as a picture. |
| doc/ | Datasheet, design review, one note for each design failure met, the datasheet figures with doc/plots.py, which generates them (`make plots`), and the layout pictures, generated by layout/render.py (`make layout-plots`). |

## Run times

Times are from the whole signoff run of .ci/run on a fresh clone of commit 2f3b907 on this project's machine kind (8
cores), one ngspice thread a run and up to eight runs at once, with the drawn core extracted; its figures are those
above. The machine ran about 1.8 times slower than in the run of 6410914, whose times are given in brackets. The
calibration and yield benches report ngspice's own CPU time. The others are the wall time of each run folder, which
is close to its CPU time because each run has a core of its own.

| Bench | Runs | Time a run |
|---|---|---|
| column | 5 (one a corner) | 954 to 1177 s (504 to 670 s) |
| calibration | 100 (20 samples at each corner) | 200.5 to 585.9 s of CPU, median 285.7 s, 29,163 s in all (116.7 to 321.7 s, median 147.4 s, 15,235 s); five samples run again at a largest step of 250 ps, none at trtol 1 |
| trim | 5 | 169 to 199 s (92 to 102 s) |
| yield | 1 (ss_cold at 85 C) | 516 s, of which the parameter deck 489 s of CPU (290 s, 274 s) |
| standby | 1 (ff_hot) | 358 s (205 s), two codes with the routed logic's transistors behind the header |
| second_reset | 3 (tt, ss_cold, ff_hot) | 277 to 330 s (162 to 200 s) |
| wake | 3 (ss_cold, ff_hot, fs_hot) | 259 to 311 s (160 to 194 s) |
| reset_pulse | 3 (tt, ss_cold, ff_hot) | 212 to 236 s (139 to 154 s) |
| edges | 5 | 45 to 56 s (27 to 30 s) |
| decision | 5 | 66 to 73 s (30 to 39 s) |
| noise | 5 | 19 to 23 s (12 to 13 s) |
| column_b | 20 (samples at tt) | 23 to 34 s (12 to 19 s) |
| faults | trim_bank_wrong_node and trim_bit_units (the core drawn again and the trim bench at 5 corners each, two at a time), majority_seven (logic_bench), latches_transparent (standby at ff_hot) | 630 s for the check (342 s): 629 and 564 s for the two drawn faults, 282 s for latches_transparent (its standby run ends held_lines at 100%), 14 s for majority_seven |
| signoff/sense_amp.toml, signoff/precharge.toml | DRC, LVS, extraction, 3 short runs and the layout fault | under a minute each, beside the column's sign-off |

`make test` builds the co-simulation libraries, the drawn blocks and the flow side by side, in about 70 s, before
the sign-off runs. The calibration bench misses its target of 90 s of CPU a run: code hold adds 240 devices to a deck
of about 190, and ngspice evaluates every device at every iteration, so a run of 108 cycles cost about 1.4 times
what a run of 150 cycles did before code hold (doc/failures/calibration_cpu_code_hold.rst).

The trim bench finds each trip point on one grid of 0.078 mV at a largest time step of 50 ps. Every code after the
first on a side starts from the smallest aligned interval of that grid that holds its predicted trip point, which
ends in the same cell as a search of the whole window, and a decision's transient stops once the outputs have
settled. It took 157 to 173 decisions a corner in place of 456 in the two benches that it replaced (the staircase at
100 ps and the single-bit weights at 50 ps), and about 100 s in place of 310 to 334 s, with every weight figure the
same. The column_b and yield benches stop their decisions the same way and go straight to gmin stepping, as every
operating point there ends in it: a column_b sample took 13.2 s of CPU in place of 17.3 s, and the yield bench's
parameter deck 251 s in place of 300 to 337 s, each with every figure the same. The column and second-reset benches
drive the row decoder's inputs from their sources without kit buffers, which took a column run at tt from 569 to
518 s side by side, for the same number of iterations. Magic's netlist of the sense amplifier, with every finger a
device of its own, took 117 s of CPU for a calibration sample at tt; the merged netlist takes about 78 s
(doc/failures/extracted_trim_step.rst).

The calibration deck runs its analog part at xtrtol 5 with reltol 3e-4 and a largest step of 1 ns, where ngspice
would cut trtol to 1 because of the code models, and its search before trim approaches the trip point from one
side only. After calibration the searches after a 0 and after a 1 run together, each read a trial of the search
that its previous decision belongs to, which ended six samples at tt, ss_cold and ff_hot 30 to 80 ns sooner. The
column and second-reset benches also run at xtrtol 5: at tt the column took 435 s in place of about 780 s with the
read current 0.13% higher, and the second reset 131 s in place of 212 s with the same bits and cycles. Both were
checked against the slower settings (trtol 1, reltol 1e-4, 100 ps), one sample a corner, on the schematic (runs of
the deck written by `signoff sim signoff/letvo.toml calibration --corner C`, sample 1, with the search from both
sides):

| Corner | Slow settings: code, offset before, offset after, CPU | xtrtol 5, reltol 3e-4, 1 ns: code, offset before, offset after, CPU |
|---|---|---|
| tt | -3, -5.1875 mV, -0.8750 mV, 231 s | -3, -5.1562 mV, -0.8750 mV, 91 s |
| ss_cold | -5, -4.7500 mV, -0.6562 mV, 230 s | -5, -4.7188 mV, -0.5938 mV, 93 s |
| ff_hot | -2, -5.9062 mV, -1.7188 mV, 236 s | -2, -5.8438 mV, -1.7188 mV, 91 s |

Each of these runs shared the eight cores with seven to ten other runs. At xtrtol 7 (75 s a run), 4 of 20 samples
at sf_cold stopped with a time step too small, and at xtrtol 5 a few samples in 100 still do; such a run is run
again with a largest step of 250 ps, then at trtol 1 if it stops again, and says so
(doc/failures/calibration_timestep.rst). With the searches after calibration run together, four of the five
samples that stopped in the run above did so after 850 ns, in those searches, so their first runs cost 110 to
157 s of CPU before the run at 250 ps.

On a fresh clone of commit 6410914 with an empty HOME, .ci/run took 3162 s (52.7 minutes) of wall time and 22,640 s
(6.3 hours) of CPU, user and system, over its own processes and their children. The spec check of signoff/letvo.toml
took 2750 s and its fault check 342 s. That is past the 45 minutes that CI is allowed on eight cores. The machine ran
slower than in earlier runs: the first calibration sample at tt took 161.0 s of CPU for 981 ns, against 128.9 s
for 1041 ns in the run of commit 8008aaf, and the benches that did not change (standby, wake, reset_pulse, edges,
decision, noise) took 1540 s against 1454 s. The side-by-side runs above show less work a run for the trim, column,
column_b and yield benches and fewer cycles a calibration sample, but this machine kind does not hold its speed from
one run to the next, so CI does not reliably end within its 45 minutes. A second run, on commit 36b6e88, which
changed only documents and figures, gave the same table of figures in 3443 s (57.4 minutes) and 24,925 s of CPU, the
calibration bench 17,126 s of it at a median of 163.9 s a sample. On a machine of
two cores the same CPU time would take about 190 minutes, past CI's 120. The calibration bench is 67% of the CPU
time.

A run on commit 25013cf, which changed only documents, took 6131 s (102.2 minutes) and 43,955 s of CPU and failed.
The machine ran about 1.8 times slower: the calibration samples took a median of 280.3 s of CPU, and the column bench
964 to 1086 s a corner, so at ff_hot it passed its time-out of 20 minutes and gave no figure
(doc/failures/column_timeout.rst). The column bench now has signoff's default time-out of 30 minutes. The same run
showed that SciPy 1.17.1 can end a decision-time fit just short of a bound without flagging it
(doc/failures/decision_fit_bound.rst). With both mended, .ci/run on a fresh clone of commit 2f3b907 passed, with the
same figures as the run of 6410914, in 5909 s (98.5 minutes) and 42,526 s of CPU, on a machine as slow as the one
before: calibration median 285.7 s of CPU a sample (29,163 s in all, the same five samples run again at 250 ps),
column 953 to 1176 s a corner (ff_hot the slowest), spec check 5148 s and fault check 630 s.

Earlier runs: commit 76bf6d2 took 2679 s (44.7 minutes) and 19,534 s of CPU, and 8008aaf, which changed only
documents and figures, 2988 s (49.8 minutes) and 21,750 s. The run of commit 3f1dfa2 took about 83 minutes and that
of de695cb 89 minutes, when a calibration took 96 cycles, the column and second-reset benches ran at trtol 1 and the
standby bench took 954 to 1014 s.
