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
   write driver            sense amplifier, trim drivers  <-- trim_p[4:0], trim_n[4:0]
                                  |  outp / outn
                              SR latch --> dout --> calibration logic (d_cosim)
                                                          | cal_busy, trim code
   column control: clk, en, we, sel, cal_busy --> pre_n, mux enables, sae, write enable,
                   wl_en --> row decoder (bench) --> wl[15:0]
```

## Results

Every figure below is from ngspice on the schematic, with junction areas and estimated wire loads, in the spec check
of a whole `signoff run signoff/letvo.toml` (five corners, 20 fixed-seed mismatch samples a corner for the
calibration bench). No block is drawn yet, so no figure comes from an extracted layout, and the Python model is not
built yet.

| Row | Specification | Result | Bench |
|---|---|---|---|
| read_tt | 0 bit errors at tt | 0, met | column |
| checkerboard | 0 bit errors at every corner | 0 at all five corners, met | column |
| cal_cycles | 150 cycles or fewer | 92 at all five corners, met | column |
| read_current | 25 uA or less at tt | 22.7 uA, met | column |
| standby_current | 400 nA or less at ff_hot | 199.5 nA, met | standby |
| decision_time | 2 ns or less | 0.097 ns (ff_hot) to 0.224 ns (ss_cold), met | decision |
| offset_after | 4 mV or less, worst of 20 samples | 3.19 mV at tt and 2.41 mV at fs_hot, met; 5.56 mV at ss_cold, 5.66 mV at sf_cold and 8.88 mV at ff_hot, missed | calibration |
| offset_before | reported | worst 24.7 mV (tt), 24.3 mV (ss_cold), 23.9 mV (ff_hot), 24.1 mV (sf_cold), 26.2 mV (fs_hot) | calibration |
| input_noise (stretch) | 0.7 mV rms or less | 0.31 mV rms (ss_cold) to 0.45 mV rms (ff_hot), an estimate from .noise at the read's integration state, met (`signoff sim` of the noise bench at each corner) | noise |
| model_code, model_residual | one step, 2.5 mV | not built | calibration |
| calibration_yield (stretch) | 99.9% | not built | yield |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | not built | logic_bench, logic_reset |
| route_violations, slack_slow, slack_fast | 0 violations, no negative slack | not built | flow |

The calibration bench also prints the trim step of one unit, found from the offsets before and after and the final
code: 2.87 to 3.59 mV at tt, 4.81 to 6.19 mV at ss_cold and sf_cold, 1.25 to 2.25 mV at fs_hot and -0.11 to 0.52 mV at
ff_hot. That spread is why offset_after misses at three corners (doc/failures/trim_weight_sign.rst). The offset
approached after a 0 and after a 1 differs by 0.0625 mV at most (hysteresis_before_mv and hysteresis_after_mv), the
search's resolution. The noise bench gives a flicker corner of 22 MHz at tt.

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
| `make crossings` | Runs each block's shortest bench at the crossings of process, supply, temperature and passives in benches/crossings.toml, outside CI, and rewrites the results table in doc/crossings.rst (about 25 minutes on two cores). |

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
| doc/ | Datasheet, design review, one note for each design failure met, and the datasheet figures with doc/plots.py, which generates them (`make plots`). |

## Run times

Times are from the whole signoff run of .ci/run on a fresh clone on this project's machine kind (8 cores), one
ngspice thread a run and eight runs at once. The calibration bench reports ngspice's own CPU time. The others are
the wall time of each run, which is close to its CPU time because each run has a core of its own.

RUN_TIMES_TABLE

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

CI_WALL_TIME
