# Letvo

Letvo is the read column of an L1 data SRAM on IHP SG13G2, built from sg13_lv devices for 1.08 to 1.32 V and 0 to
85 C. Its StrongARM sense amplifier trims its own offset at start-up: a six-step sign-magnitude successive
approximation, each step decided by a majority of 15 decisions, sets a 5-bit trim code on one side of the input
pair. The column then reads a 30 mV bitline split at 100 MHz.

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
   write driver            sense amplifier, trim banks    <-- trim_p[4:0], trim_n[4:0]
                                  |  outp / outn
                              SR latch --> dout --> calibration logic (d_cosim)
                                                          | cal_busy, trim code
   column control: clk, en, we, sel, cal_busy --> pre_n, mux enables, sae, write enable,
                   wl_en --> row decoder (bench) --> wl[15:0]
```

## Results

Every figure below is from ngspice on the schematic, with junction areas and estimated wire loads, in the spec check
of the whole `signoff run signoff/letvo.toml` that .ci/run made on a fresh clone of commit 9333e6d (five corners, 20
fixed-seed mismatch samples a corner for the calibration bench). That run's fault check failed, since the trim bench
then searched each code in a window that followed the code and the fault's code 0 fell outside it; the window was
widened afterwards, which changes no design and no other bench. No block is drawn yet, so no figure comes from an extracted
layout, and the Python model is not built yet.

| Row | Specification | Result | Bench |
|---|---|---|---|
| read_tt | 0 bit errors at tt | 0, met | column |
| checkerboard | 0 bit errors at every corner | 0 at all five corners, met | column |
| cal_cycles | 150 cycles or fewer | 92 at all five corners, met | column |
| read_current | 25 uA or less at tt | 22.78 uA, met | column |
| standby_current | 400 nA or less at ff_hot | 291.45 nA (clock stopped low; 285.0 nA stopped high), met | standby |
| decision_time | 2 ns or less | 0.097 ns (ff_hot) to 0.202 ns (ss_cold), met | decision |
| offset_after | 4 mV or less, worst of 20 samples | 1.75 mV (tt), 0.78 mV (ss_cold), 2.16 mV (ff_hot), 0.97 mV (sf_cold), 1.44 mV (fs_hot), met | calibration |
| offset_before | reported | worst 13.5 mV (tt), 10.5 mV (ss_cold), 18.4 mV (ff_hot), 11.1 mV (sf_cold), 14.0 mV (fs_hot) | calibration |
| input_noise (stretch) | 0.7 mV rms or less | 0.32 mV rms (ss_cold) to 0.45 mV rms (ff_hot), an estimate from .noise at the read's integration state, met | noise |
| model_code, model_residual | one step, 2.5 mV | not built | calibration |
| calibration_yield (stretch) | 99.9% | not built | yield |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | not built | logic_bench, logic_reset |
| route_violations, slack_slow, slack_fast | 0 violations, no negative slack | not built | flow |

The project's own rows in signoff/letvo.toml:

| Row | Limit | Result | Bench |
|---|---|---|---|
| trim_monotonic | smallest step 0.1 mV or more | 0.69 mV (ss_cold) to 2.07 mV (ff_hot), met | trim |
| trim_step | largest step 2.5 mV or less | 0.78 mV (ss_cold) to 2.45 mV (ff_hot), met | trim |
| precharge_overlap | mux on to precharge off, 0.5 ns or more | 0.528 ns (ff_hot) to 0.800 ns (ss_cold), met | edges |
| word_line_after_precharge | precharge off to word line on, 0 or more | 0.296 ns (ff_hot) to 0.768 ns (ss_cold), met | edges |
| precharge_after_word_line | word line off to precharge on, 0 or more | 0.141 ns (ff_hot) to 0.198 ns (ss_cold), met | edges |
| sense_after_mux | mux off to sense enable, 0 or more | 0.237 ns (ff_hot) to 0.408 ns (ss_cold), met | edges |

The trim bench finds the trip point at codes 0 to 31 on each side through precharge and mux, with no mismatch. Its
average step is 1.47 mV at tt, 0.75 mV at ss_cold, 2.32 mV at ff_hot, 0.90 mV at sf_cold and 1.50 mV at fs_hot, and
31 steps span 45.6, 23.4, 71.9, 28.0 and 46.4 mV. At ss_cold that range is 1.27 times the largest offset before trim
of the 100 samples (18.4 mV, at ff_hot). The calibration bench prints the same step for each sample from its offsets
and final code: 1.30 to 1.50 mV at tt, 0.74 to 0.88 mV at ss_cold, 1.94 to 2.18 mV at ff_hot. After calibration the
trip point approached after a 0 and after a 1 differs by 0.0625 mV at most (hysteresis_after_mv), the search's
resolution. The column bench's smallest bitline split at sense enable is 1022 mV (ss_cold) to 1267 mV (ff_hot), since
the word line drives the bitlines near full swing, so its 0 bit errors say nothing about a 30 mV split; the decision
and calibration benches cover that. dout is valid 3.59 ns (ss_cold) to 4.34 ns (ff_hot) before the edge that samples
it.

What is not met or not built yet stands in signoff/pending, which `make test` prints. The datasheet is
doc/datasheet.rst, and doc/design_review.rst holds the review's findings and the run that covers each.

## Running it

Two commands do all of the set-up on a fresh machine of this project's kind (Debian with ngspice 45, Verilator,
Icarus, the IHP SG13G2 kit under `PDK_ROOT` and `signoff` on the path). Both install the Python packages, build the
co-simulation libraries and generate the column stimulus first.

| Command | What it does |
|---|---|
| `make column` | Runs the whole column at tt (calibration, checkerboard and inverse, read after standby) and prints bit_errors, cal_cycles and read_current_ua. |
| `make test` | Runs the unit tests, then `signoff run signoff/letvo.toml`, then prints the open items. This is what `.ci/run` calls. |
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
| benches/ | ngspice decks, the column stimulus generator and its generated files, and the offset search of the calibration bench. |
| letvo/ | Python: raw-file reading, measurements, the column's post script and the calibration bench. |
| tests/ | pytest tests; tests/cases holds inputs written here. |
| signoff/ | The sign-off configuration, the locked limits and the list of open items. |
| layout/ | KLayout scripts that draw the precharge and the sense amplifier from the kit's PCells into build/gds, and layout/render.py, which draws a GDS file as a picture. |
| doc/ | Datasheet, design review, one note for each design failure met, the datasheet figures with doc/plots.py, which generates them (`make plots`), and the layout pictures, generated by layout/render.py (`make layout-plots`). |

## Run times

Times are from the whole signoff run of .ci/run on a fresh clone of commit 9333e6d on this project's machine kind (8 cores), one
ngspice thread a run and eight runs at once. The calibration bench reports ngspice's own CPU time. The others are
the wall time of each run, which is close to its CPU time because each run has a core of its own.

| Bench | Runs | Time a run |
|---|---|---|
| column | 5 (one a corner) | 489 to 548 s |
| calibration | 100 (20 samples at each corner) | 67.8 to 85.0 s of CPU in 95 runs; 133.8 to 200.8 s in the 5 that were run again at trtol 1 |
| trim | 5 | 338 to 349 s |
| edges | 5 | 20 to 22 s |
| decision | 5 | 9 to 10 s |
| noise | 5 | 10 to 11 s |
| standby | 1 (ff_hot) | 48 s |
| fault trim_bank_wrong_node | 5 runs of the trim bench on the patched copy | about 216 s for the check |

The calibration deck runs its analog part at xtrtol 5 with reltol 3e-4 and a largest step of 1 ns, where ngspice
would cut trtol to 1 because of the code models, and its search before trim approaches the trip point from one
side only. Both were checked against the slower settings (trtol 1, reltol 1e-4, 100 ps), one sample a corner, on the
schematic (runs of the deck written by `signoff sim signoff/letvo.toml calibration --corner C`, sample 1, with the
search from both sides):

| Corner | Slow settings: code, offset before, offset after, CPU | xtrtol 5, reltol 3e-4, 1 ns: code, offset before, offset after, CPU |
|---|---|---|
| tt | -3, -5.1875 mV, -0.8750 mV, 231 s | -3, -5.1562 mV, -0.8750 mV, 91 s |
| ss_cold | -5, -4.7500 mV, -0.6562 mV, 230 s | -5, -4.7188 mV, -0.5938 mV, 93 s |
| ff_hot | -2, -5.9062 mV, -1.7188 mV, 236 s | -2, -5.8438 mV, -1.7188 mV, 91 s |

Each of these runs shared the eight cores with seven to ten other runs. Searching before trim after a 0 only
gave the same code and offsets for tt sample 1 and took 75 s of CPU in place of 91 s. At xtrtol 7 (75 s a run),
4 of 20 samples at sf_cold stopped with a time step too small, and at xtrtol 5 one sample in 20 at ff_hot and at
fs_hot still did; such a run is run again at trtol 1 and says so (doc/failures/calibration_timestep.rst).

On a fresh clone of commit 9333e6d with an empty HOME, .ci/run took 1935 s (32 minutes) from its start to the end
of the signoff run, of which the spec check took 1686 s and the fault check 216 s. The trim bench's wider window,
added after that run, makes each trim run about a minute longer.
