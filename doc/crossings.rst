Crossings
=========

The specification's corners pair the slow process with the low supply and the cold end, and the fast process with
the high supply and the hot end. The crossings below break those pairings one axis at a time, and set the resistor
and capacitor corners against the transistors. They are not rows of the specification, so they run outside CI and
outside ``signoff run signoff/letvo.toml``. Their configuration is benches/crossings.toml, which includes
signoff/letvo.toml and adds only these corners, so the crossings always run the current benches and cells.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 38

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ff_cold
     - ff
     - 1.32 V
     - 0 C
     - bcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs, against the fast transistors
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs, against the slow transistors

Each process name selects the kit's mos section of the same name in
``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models``, and res and cap select the res_wcs, res_bcs, cap_wcs and cap_bcs
sections.

Blocks and benches
------------------

Each block runs once at each crossing in the shortest bench that holds it.

.. list-table::
   :header-rows: 1
   :widths: 45 15 40

   * - Blocks
     - Bench
     - Figures
   * - precharge, colmux, sense_amp, sr_latch, column_ctrl (the read path)
     - decision
     - t_decision_ns
   * - sense_amp trim banks and their drivers
     - trim
     - trim_step_mv, trim_step_max_mv, trim_range_mv
   * - column_ctrl
     - edges
     - the margins of both clock edges
   * - whole column, leakage
     - standby
     - standby_current_na
   * - sense_amp, noise
     - noise
     - input_noise_mv, t_int_ps, dl_mid
   * - bitcell, write_driver (and the whole column)
     - column
     - bit_errors, cal_cycles, read_current_ua

``make crossings`` is the whole run. It builds the co-simulation libraries and the column stimulus, runs
``signoff sim benches/crossings.toml BENCH --corner CROSSING`` for every bench and crossing, two at a time with one
ngspice thread each, and rewrites the results table below. A bench that signoff/letvo.toml does not define is listed
as not run. A run that prints no figure (an ngspice error, a time-out) is listed with its reason and makes the
command exit with 1. Each run's log is build/crossings/BENCH.CROSSING.log, and build/crossings/results.json holds
every figure. The column bench takes about 10 minutes a crossing, so the whole run takes about 40 minutes.

``signoff sim --corner`` judges every row at the given corner in place of the row's own corners. Rows that the
specification states at one corner only (read_tt and read_current at tt, standby_current at ff_hot) are therefore
judged here against a limit that does not apply, and their verdicts are information only. decision_time,
checkerboard, cal_cycles and input_noise hold at every corner.

Results
-------

The table below was written by a ``make crossings`` run before the capacitive trim, the word-line enable and the
edges bench landed, so it describes the amplifier with the current trim and a column without wl_en. The edges bench
has not run at any crossing, the column bench at ss_hot only and the trim bench at none. A rerun is listed in
signoff/pending (crossing_runs).

.. crossing results begin

.. list-table::
   :header-rows: 1
   :widths: 12 10 34 28 16

   * - Crossing
     - Bench
     - Figures
     - Rows
     - Run
   * - ss_hot
     - decision
     - t_decision_ns = 0.22203
     - decision_time met on the schematic
     - ``signoff sim benches/crossings.toml decision --corner ss_hot``, schematic
   * - ff_cold
     - decision
     - t_decision_ns = 0.09052
     - decision_time met on the schematic
     - ``signoff sim benches/crossings.toml decision --corner ff_cold``, schematic
   * - ff_hot_low
     - decision
     - t_decision_ns = 0.14299
     - decision_time met on the schematic
     - ``signoff sim benches/crossings.toml decision --corner ff_hot_low``, schematic
   * - ff_hot_wcs
     - decision
     - t_decision_ns = 0.095576
     - decision_time met on the schematic
     - ``signoff sim benches/crossings.toml decision --corner ff_hot_wcs``, schematic
   * - ss_cold_bcs
     - decision
     - t_decision_ns = 0.22783
     - decision_time met on the schematic
     - ``signoff sim benches/crossings.toml decision --corner ss_cold_bcs``, schematic
   * - ss_hot
     - standby
     - standby_current_na = 2.4625
     - standby_current met on the schematic
     - ``signoff sim benches/crossings.toml standby --corner ss_hot``, schematic
   * - ff_cold
     - standby
     - standby_current_na = 13.4
     - standby_current met on the schematic
     - ``signoff sim benches/crossings.toml standby --corner ff_cold``, schematic
   * - ff_hot_low
     - standby
     - standby_current_na = 163.87
     - standby_current met on the schematic
     - ``signoff sim benches/crossings.toml standby --corner ff_hot_low``, schematic
   * - ff_hot_wcs
     - standby
     - standby_current_na = 199.5
     - standby_current met on the schematic
     - ``signoff sim benches/crossings.toml standby --corner ff_hot_wcs``, schematic
   * - ss_cold_bcs
     - standby
     - standby_current_na = 0.21041
     - standby_current met on the schematic
     - ``signoff sim benches/crossings.toml standby --corner ss_cold_bcs``, schematic
   * - ss_hot
     - noise
     - input_noise_mv = 0.39348, t_int_ps = 78.65, dl_mid = 0.8002
     - input_noise met on the schematic
     - ``signoff sim benches/crossings.toml noise --corner ss_hot``, schematic
   * - ff_cold
     - noise
     - input_noise_mv = 0.36296, t_int_ps = 33.31, dl_mid = 0.95791
     - input_noise met on the schematic
     - ``signoff sim benches/crossings.toml noise --corner ff_cold``, schematic
   * - ff_hot_low
     - noise
     - input_noise_mv = 0.42892, t_int_ps = 51.1, dl_mid = 0.7731
     - input_noise met on the schematic
     - ``signoff sim benches/crossings.toml noise --corner ff_hot_low``, schematic
   * - ff_hot_wcs
     - noise
     - input_noise_mv = 0.47351, t_int_ps = 35.37, dl_mid = 0.97999
     - input_noise met on the schematic
     - ``signoff sim benches/crossings.toml noise --corner ff_hot_wcs``, schematic
   * - ss_cold_bcs
     - noise
     - input_noise_mv = 0.29386, t_int_ps = 80.38, dl_mid = 0.78053
     - input_noise met on the schematic
     - ``signoff sim benches/crossings.toml noise --corner ss_cold_bcs``, schematic
   * - ss_hot
     - column
     - bit_errors = 0, cal_cycles = 92, read_current_ua = 20.806
     - read_tt met on the schematic; checkerboard met on the schematic; cal_cycles met on the schematic; read_current met on the schematic
     - ``signoff sim benches/crossings.toml column --corner ss_hot``, schematic
   * - every crossing
     - edges
     - not run: signoff/letvo.toml has no edges bench
     - no row
     - none

.. crossing results end

Cases
-----
