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
its inputs shorted by the equalized bitlines, so calibration ends 92 cycles after the release.

Every figure on this page comes from ngspice runs of the schematic, with junction areas and estimated wire loads.
No block is drawn yet, so nothing here is from an extracted layout.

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
     - Calibration reset, active low. Its release starts calibration.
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
     - Word lines from the row decoder, high only while clk is high.
   * - dout
     - output
     - Read data, 1 when bl is above blb. Valid from 2 ns after clk falls until the next fall.
   * - cal_busy
     - output
     - High from the release of rst_n until the trim code is final. No access may be issued while it is high.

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
     - addressed row, from 1 ns after the rise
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

Column control orders both edges with two long-channel inverter delays. Between the mux turning on and the
precharge turning off there are 0.52 ns at ff_hot and 0.78 ns at ss_cold, and sense enable rises 0.24 ns (ff_hot)
to 0.42 ns (ss_cold) after the mux turns off. These edge figures come from a scratch deck of the control block with
its loads, which is not kept; the column bench covers the same ordering through its bit compare.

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
   * - Synchronizer
     - Two cycles after the release of rst_n.
   * - Sign
     - 15 decisions at code 0. The sign is set against the majority.
   * - Magnitude
     - Five steps, from the largest bit. Each sets its bit, takes 15 decisions, and clears the bit where the majority
       has turned.
   * - Done
     - cal_busy falls, the code holds, and a latch-based gate stops the logic's clock until the next reset.

Characteristics
---------------

All figures are from the spec check of a whole ``signoff run signoff/letvo.toml`` on the schematic. Corners are tt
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
     - 92 cycles
     - 150 cycles or fewer
   * - Supply current, continuous reads at 100 MHz
     - tt
     - 22.7 uA
     - 25 uA or less
   * - Standby current
     - ff_hot
     - 199.5 nA
     - 400 nA or less
   * - Decision time, sense enable to output at half supply, 30 mV input
     - ff_hot to ss_cold
     - 0.097 to 0.224 ns
     - 2 ns or less
   * - Input offset after calibration, worst of 20 samples
     - tt, fs_hot
     - 3.19 mV, 2.41 mV
     - 4 mV or less
   * - Input offset after calibration, worst of 20 samples
     - ss_cold, sf_cold, ff_hot
     - 5.56 mV, 5.66 mV, 8.88 mV (missed)
     - 4 mV or less
   * - Input offset before trim, worst of 20 samples
     - every corner
     - 23.9 to 26.2 mV
     - reported
   * - Trim step of one unit
     - tt
     - 2.87 to 3.59 mV
     - near 2.5 mV
   * - Input-referred noise, estimate from .noise
     - ss_cold to ff_hot
     - 0.31 to 0.45 mV rms
     - 0.7 mV rms (stretch)

.. image:: offset_calibration.png
   :alt: Offset before trim and after calibration for every mismatch sample and corner

.. image:: column_tt.png
   :alt: End of calibration and the first reads of the checkerboard at tt

The figures are drawn by doc/plots.py (``make plots``) from the run named in the table.

Limitations
-----------

A capacitive trim unit weighs in proportion to the pair's overdrive, so the step is about three times larger at
ff_hot than at ss_cold (trim staircase above). The step grows slightly with the code, because each set bit takes
capacitance off its node.

The calibration logic runs in d_cosim and draws no current in the transistor runs. Its clock is gated off after
calibration, but the remaining clock stub and its leakage are not yet in the read and standby figures.

Calibration trims the offset seen through column A's mux and precharge. A read of column B passes the other
transmission gate and precharge, whose charge injection has not been measured yet.

Noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in
transient. The noise bench runs a read, holds a second amplifier at the state halfway through that read's
integration (inputs fallen by kickback, reset devices off) and integrates its input-referred noise up to
1/(2 t_int), with t_int from the same read.
