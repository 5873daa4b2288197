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
   column control: clk, en, we, sel, cal_busy --> pre_n, mux enables, sae, write enable
```

## Results

RESULTS_TABLE

## Running it

Two commands do all of the set-up on a fresh machine of this project's kind (Debian with ngspice 45, Verilator,
Icarus, the IHP SG13G2 kit under `PDK_ROOT` and `signoff` on the path). Both install the Python packages, build the
co-simulation libraries and generate the column stimulus first.

| Command | What it does |
|---|---|
| `make column` | Runs the whole column at tt (calibration, checkerboard and inverse, read after standby) and prints bit_errors, cal_cycles and read_current_ua. |
| `make test` | Runs the unit tests, then `signoff run signoff/letvo.toml`, then prints the open items. This is what `.ci/run` calls. |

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
| doc/ | Datasheet, design review, and one note for each design failure met. |

## Run times

RUN_TIMES
