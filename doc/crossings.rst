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
every figure. The column bench takes about 10 minutes a crossing and the trim bench about 7, so the whole run
takes about an hour.

``signoff sim --corner`` judges every row at the given corner in place of the row's own corners. Rows that the
specification states at one corner only (read_tt and read_current at tt, standby_current at ff_hot) are therefore
judged here against a limit that does not apply, and their verdicts are information only. decision_time,
checkerboard, cal_cycles and input_noise hold at every corner.

Results
-------

The table below is from a ``make crossings`` run on the schematic of the column with the capacitive trim and the
word-line enable (commit 2fee014, 30 runs, none failed). Two of the project's own rows miss at a crossing and
stand in signoff/pending: precharge_overlap at ff_cold (0.433 ns against 0.5 ns; the column still reads and writes
with 0 bit errors there) and trim_step at ff_hot_wcs (2.507 mV against 2.5 mV). read_current is stated at tt only,
so its misses at ff_cold and ff_hot_wcs are information.

Those two benches were run again by hand once the sense amplifier and the precharge were drawn, with both blocks
extracted (``signoff sim benches/crossings.toml edges --corner ff_cold`` and ``... trim --corner ff_hot_wcs`` at
commit 65457cf). precharge_overlap at ff_cold was unchanged at 0.433 ns. trim_step at ff_hot_wcs is now met:
largest step 2.175 mV, average 2.063 mV, range 63.5 mV. Column control's overlap delay was then lengthened
(doc/failures/precharge_overlap_ff_cold.rst), and the edges bench at ff_cold gave 0.556 ns, met. Neither row stands in
signoff/pending any longer. The table is not rerun.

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
     - t_decision_ns = 0.20238
     - decision_time met on the schematic
     - ``signoff sim benches/crossings.toml decision --corner ss_hot``, schematic
   * - ff_cold
     - decision
     - t_decision_ns = 0.089697
     - decision_time met on the schematic
     - ``signoff sim benches/crossings.toml decision --corner ff_cold``, schematic
   * - ff_hot_low
     - decision
     - t_decision_ns = 0.13833
     - decision_time met on the schematic
     - ``signoff sim benches/crossings.toml decision --corner ff_hot_low``, schematic
   * - ff_hot_wcs
     - decision
     - t_decision_ns = 0.095173
     - decision_time met on the schematic
     - ``signoff sim benches/crossings.toml decision --corner ff_hot_wcs``, schematic
   * - ss_cold_bcs
     - decision
     - t_decision_ns = 0.20672
     - decision_time met on the schematic
     - ``signoff sim benches/crossings.toml decision --corner ss_cold_bcs``, schematic
   * - ss_hot
     - trim
     - trim_step_mv = 1.0307, trim_step_max_mv = 1.0693, trim_range_mv = 31.934
     - trim_monotonic met on the schematic; trim_step met on the schematic
     - ``signoff sim benches/crossings.toml trim --corner ss_hot``, schematic
   * - ff_cold
     - trim
     - trim_step_mv = 2.0242, trim_step_max_mv = 2.1387, trim_range_mv = 62.732
     - trim_monotonic met on the schematic; trim_step met on the schematic
     - ``signoff sim benches/crossings.toml trim --corner ff_cold``, schematic
   * - ff_hot_low
     - trim
     - trim_step_mv = 1.6674, trim_step_max_mv = 1.7578, trim_range_mv = 51.672
     - trim_monotonic met on the schematic; trim_step met on the schematic
     - ``signoff sim benches/crossings.toml trim --corner ff_hot_low``, schematic
   * - ff_hot_wcs
     - trim
     - trim_step_mv = 2.3674, trim_step_max_mv = 2.5073, trim_range_mv = 73.389
     - trim_monotonic met on the schematic; trim_step missed on the schematic
     - ``signoff sim benches/crossings.toml trim --corner ff_hot_wcs``, schematic
   * - ss_cold_bcs
     - trim
     - trim_step_mv = 0.71293, trim_step_max_mv = 0.73242, trim_range_mv = 22.082
     - trim_monotonic met on the schematic; trim_step met on the schematic
     - ``signoff sim benches/crossings.toml trim --corner ss_cold_bcs``, schematic
   * - ss_hot
     - edges
     - read_mux_on = 1.2437e-08, read_pre_off = 1.3392e-08, read_wl_on = 1.4143e-08, read_wl_off = 1.7589e-08, read_pre_on = 1.782e-08, read_mux_off = 1.745e-08, read_sae_on = 1.7899e-08, read_mux_on_to_pre_off_ns = 0.95514, read_pre_off_to_wl_on_ns = 0.75036, read_wl_off_to_pre_on_ns = 0.23081, read_mux_off_to_sae_on_ns = 0.44826, write_mux_on = 2.2436e-08, write_pre_off = 2.3392e-08, write_wl_on = 2.4143e-08, write_wl_off = 2.7589e-08, write_pre_on = 2.7821e-08, write_mux_off = 2.7448e-08, write_sae_on = 2.7899e-08, write_mux_on_to_pre_off_ns = 0.95671, write_pre_off_to_wl_on_ns = 0.75074, write_wl_off_to_pre_on_ns = 0.2317, write_mux_off_to_sae_on_ns = 0.45096, mux_on_to_pre_off_ns = 0.95514, pre_off_to_wl_on_ns = 0.75036, wl_off_to_pre_on_ns = 0.23081, mux_off_to_sae_on_ns = 0.44826
     - precharge_overlap met on the schematic; word_line_after_precharge met on the schematic; precharge_after_word_line met on the schematic; sense_after_mux met on the schematic
     - ``signoff sim benches/crossings.toml edges --corner ss_hot``, schematic
   * - ff_cold
     - edges
     - read_mux_on = 1.2197e-08, read_pre_off = 1.263e-08, read_wl_on = 1.2916e-08, read_wl_off = 1.7253e-08, read_pre_on = 1.7372e-08, read_mux_off = 1.7198e-08, read_sae_on = 1.7405e-08, read_mux_on_to_pre_off_ns = 0.43291, read_pre_off_to_wl_on_ns = 0.28554, read_wl_off_to_pre_on_ns = 0.11856, read_mux_off_to_sae_on_ns = 0.20723, write_mux_on = 2.2197e-08, write_pre_off = 2.263e-08, write_wl_on = 2.2916e-08, write_wl_off = 2.7253e-08, write_pre_on = 2.7372e-08, write_mux_off = 2.7197e-08, write_sae_on = 2.7405e-08, write_mux_on_to_pre_off_ns = 0.43345, write_pre_off_to_wl_on_ns = 0.28567, write_wl_off_to_pre_on_ns = 0.11892, write_mux_off_to_sae_on_ns = 0.2081, mux_on_to_pre_off_ns = 0.43291, pre_off_to_wl_on_ns = 0.28554, wl_off_to_pre_on_ns = 0.11856, mux_off_to_sae_on_ns = 0.20723
     - precharge_overlap missed on the schematic; word_line_after_precharge met on the schematic; precharge_after_word_line met on the schematic; sense_after_mux met on the schematic
     - ``signoff sim benches/crossings.toml edges --corner ff_cold``, schematic
   * - ff_hot_low
     - edges
     - read_mux_on = 1.2284e-08, read_pre_off = 1.2953e-08, read_wl_on = 1.3377e-08, read_wl_off = 1.7364e-08, read_pre_on = 1.7539e-08, read_mux_off = 1.7282e-08, read_sae_on = 1.759e-08, read_mux_on_to_pre_off_ns = 0.6694, read_pre_off_to_wl_on_ns = 0.42358, read_wl_off_to_pre_on_ns = 0.17438, read_mux_off_to_sae_on_ns = 0.30788, write_mux_on = 2.2283e-08, write_pre_off = 2.2953e-08, write_wl_on = 2.3377e-08, write_wl_off = 2.7364e-08, write_pre_on = 2.7539e-08, write_mux_off = 2.728e-08, write_sae_on = 2.759e-08, write_mux_on_to_pre_off_ns = 0.67036, write_pre_off_to_wl_on_ns = 0.42374, write_wl_off_to_pre_on_ns = 0.17496, write_mux_off_to_sae_on_ns = 0.30925, mux_on_to_pre_off_ns = 0.6694, pre_off_to_wl_on_ns = 0.42358, wl_off_to_pre_on_ns = 0.17438, mux_off_to_sae_on_ns = 0.30788
     - precharge_overlap met on the schematic; word_line_after_precharge met on the schematic; precharge_after_word_line met on the schematic; sense_after_mux met on the schematic
     - ``signoff sim benches/crossings.toml edges --corner ff_hot_low``, schematic
   * - ff_hot_wcs
     - edges
     - read_mux_on = 1.2206e-08, read_pre_off = 1.2736e-08, read_wl_on = 1.3044e-08, read_wl_off = 1.727e-08, read_pre_on = 1.7407e-08, read_mux_off = 1.7205e-08, read_sae_on = 1.7442e-08, read_mux_on_to_pre_off_ns = 0.53004, read_pre_off_to_wl_on_ns = 0.30757, read_wl_off_to_pre_on_ns = 0.13706, read_mux_off_to_sae_on_ns = 0.23747, write_mux_on = 2.2206e-08, write_pre_off = 2.2736e-08, write_wl_on = 2.3044e-08, write_wl_off = 2.727e-08, write_pre_on = 2.7407e-08, write_mux_off = 2.7204e-08, write_sae_on = 2.7442e-08, write_mux_on_to_pre_off_ns = 0.53058, write_pre_off_to_wl_on_ns = 0.30765, write_wl_off_to_pre_on_ns = 0.13747, write_mux_off_to_sae_on_ns = 0.2383, mux_on_to_pre_off_ns = 0.53004, pre_off_to_wl_on_ns = 0.30757, wl_off_to_pre_on_ns = 0.13706, mux_off_to_sae_on_ns = 0.23747
     - precharge_overlap met on the schematic; word_line_after_precharge met on the schematic; precharge_after_word_line met on the schematic; sense_after_mux met on the schematic
     - ``signoff sim benches/crossings.toml edges --corner ff_hot_wcs``, schematic
   * - ss_cold_bcs
     - edges
     - read_mux_on = 1.2443e-08, read_pre_off = 1.3239e-08, read_wl_on = 1.3975e-08, read_wl_off = 1.758e-08, read_pre_on = 1.7788e-08, read_mux_off = 1.7457e-08, read_sae_on = 1.7862e-08, read_mux_on_to_pre_off_ns = 0.79652, read_pre_off_to_wl_on_ns = 0.73549, read_wl_off_to_pre_on_ns = 0.20767, read_mux_off_to_sae_on_ns = 0.40546, write_mux_on = 2.2441e-08, write_pre_off = 2.324e-08, write_wl_on = 2.3975e-08, write_wl_off = 2.758e-08, write_pre_on = 2.7789e-08, write_mux_off = 2.7454e-08, write_sae_on = 2.7863e-08, write_mux_on_to_pre_off_ns = 0.79827, write_pre_off_to_wl_on_ns = 0.73595, write_wl_off_to_pre_on_ns = 0.2086, write_mux_off_to_sae_on_ns = 0.40844, mux_on_to_pre_off_ns = 0.79652, pre_off_to_wl_on_ns = 0.73549, wl_off_to_pre_on_ns = 0.20767, mux_off_to_sae_on_ns = 0.40546
     - precharge_overlap met on the schematic; word_line_after_precharge met on the schematic; precharge_after_word_line met on the schematic; sense_after_mux met on the schematic
     - ``signoff sim benches/crossings.toml edges --corner ss_cold_bcs``, schematic
   * - ss_hot
     - standby
     - standby_current_na = 5.3767
     - standby_current met on the schematic
     - ``signoff sim benches/crossings.toml standby --corner ss_hot``, schematic
   * - ff_cold
     - standby
     - standby_current_na = 20.542
     - standby_current met on the schematic
     - ``signoff sim benches/crossings.toml standby --corner ff_cold``, schematic
   * - ff_hot_low
     - standby
     - standby_current_na = 241.6
     - standby_current met on the schematic
     - ``signoff sim benches/crossings.toml standby --corner ff_hot_low``, schematic
   * - ff_hot_wcs
     - standby
     - standby_current_na = 291.6
     - standby_current met on the schematic
     - ``signoff sim benches/crossings.toml standby --corner ff_hot_wcs``, schematic
   * - ss_cold_bcs
     - standby
     - standby_current_na = 1.7829
     - standby_current met on the schematic
     - ``signoff sim benches/crossings.toml standby --corner ss_cold_bcs``, schematic
   * - ss_hot
     - noise
     - input_noise_mv = 0.40555, t_int_ps = 66.9, dl_mid = 0.81345
     - input_noise met on the schematic
     - ``signoff sim benches/crossings.toml noise --corner ss_hot``, schematic
   * - ff_cold
     - noise
     - input_noise_mv = 0.36774, t_int_ps = 29.55, dl_mid = 0.9558
     - input_noise met on the schematic
     - ``signoff sim benches/crossings.toml noise --corner ff_cold``, schematic
   * - ff_hot_low
     - noise
     - input_noise_mv = 0.43537, t_int_ps = 45.2, dl_mid = 0.77599
     - input_noise met on the schematic
     - ``signoff sim benches/crossings.toml noise --corner ff_hot_low``, schematic
   * - ff_hot_wcs
     - noise
     - input_noise_mv = 0.45246, t_int_ps = 31.7, dl_mid = 0.97276
     - input_noise met on the schematic
     - ``signoff sim benches/crossings.toml noise --corner ff_hot_wcs``, schematic
   * - ss_cold_bcs
     - noise
     - input_noise_mv = 0.31865, t_int_ps = 68.02, dl_mid = 0.80146
     - input_noise met on the schematic
     - ``signoff sim benches/crossings.toml noise --corner ss_cold_bcs``, schematic
   * - ss_hot
     - column
     - bit_errors = 0, cal_cycles = 92, read_current_ua = 20.222
     - read_tt met on the schematic; checkerboard met on the schematic; cal_cycles met on the schematic; read_current met on the schematic
     - ``signoff sim benches/crossings.toml column --corner ss_hot``, schematic
   * - ff_cold
     - column
     - bit_errors = 0, cal_cycles = 92, read_current_ua = 25.746
     - read_tt met on the schematic; checkerboard met on the schematic; cal_cycles met on the schematic; read_current missed on the schematic
     - ``signoff sim benches/crossings.toml column --corner ff_cold``, schematic
   * - ff_hot_low
     - column
     - bit_errors = 0, cal_cycles = 92, read_current_ua = 21.293
     - read_tt met on the schematic; checkerboard met on the schematic; cal_cycles met on the schematic; read_current met on the schematic
     - ``signoff sim benches/crossings.toml column --corner ff_hot_low``, schematic
   * - ff_hot_wcs
     - column
     - bit_errors = 0, cal_cycles = 92, read_current_ua = 27.435
     - read_tt met on the schematic; checkerboard met on the schematic; cal_cycles met on the schematic; read_current missed on the schematic
     - ``signoff sim benches/crossings.toml column --corner ff_hot_wcs``, schematic
   * - ss_cold_bcs
     - column
     - bit_errors = 0, cal_cycles = 92, read_current_ua = 19.261
     - read_tt met on the schematic; checkerboard met on the schematic; cal_cycles met on the schematic; read_current met on the schematic
     - ``signoff sim benches/crossings.toml column --corner ss_cold_bcs``, schematic

.. crossing results end

Cases
-----
