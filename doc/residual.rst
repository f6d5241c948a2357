Residual phase error
====================

1 Measurement
-------------

The loop bench judges lock by the residual phase error at each fb edge, which is the phase of fb against the reference less the error that the modulator predicts for that edge. The predicted error spans about one VCO cycle either way, so fb against the reference says nothing about lock until it is removed. tools/residual.py computes the residual from the transistor loop's waveforms and the co-simulated logic's log, and prints the two lock figures.

The residual at fb edge k is

.. math::

   r_k = (t_{fb,k} - t_{ref,k}) - D_{k-1} \, \frac{t_{fb,k} - t_{fb,k-1}}{n_{k-1}}

where :math:`t_{ref,k}` is the rising reference edge nearest to fb edge k, :math:`D_{k-1}` is the predicted error in VCO cycles that the logic logged at the previous fb edge, and :math:`n_{k-1}` is the ratio chosen at that edge. The divider counts exactly :math:`n_{k-1}` tap cycles between the two edges, so the fraction is the measured tap period over that interval. The first fb edge has no prediction and is skipped. The residual is reported less its mean, which carries the loop's static phase offset (half a VCO cycle in cancelled mode).

Rising edges are taken where a signal rises through vdd/2, interpolated linearly between time points. The definition follows the coufrac architecture, section 7.

2 Figures
---------

The mean and both figures are taken over a window of the last 20 fb edges before the reference phase step, or before the end of the run when no step is applied. In lock these are 20 reference cycles. The table lists the figures.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
     - lock rows
   * - settle_ns
     - time of the last fb edge before the step at which the residual less its mean lies outside 75 ps either way, in ns from the start of the run
     - at most 3000 ns
   * - residual_pp_ps
     - peak-to-peak residual over the window
     - at most 150 ps
   * - mean_ps
     - mean residual over the window (returned by summary, not printed)
     - none

A loop that is still outside the band at the last edge before the step has not settled within the run, which says nothing of when it would, so it reports 10,000 ns as settle_ns, above the settling limit and above any run's length. A residual that never leaves the band reports 0 ns. Edges after the step are left out of every figure, so the step response does not count against settling. The step should fall between reference edges, because an fb edge just before the step time would otherwise be paired with a stepped reference edge.

3 Inputs
--------

The command is run from the repository as in this example.

.. code-block:: sh

   python3 tools/residual.py --wrdata loop.txt --log logic.log --run-ns 4000 --step-ns 2800 --vdd 1.8

It prints ``settle_ns = X`` and ``residual_pp_ps = Y`` and exits with 0, or prints the error on standard error, prints no figure and exits with 1. The table lists the inputs.

.. list-table::
   :header-rows: 1

   * - option
     - content
   * - --wrdata
     - ngspice wrdata file of the reference at the PFD input and then fb, in that order
   * - --log
     - the logic's log, one ``fb index ratio D`` line per fb rising edge and ``code index c`` lines, which are not used
   * - --run-ns
     - the run's length in ns, which the waveform's last time point must match within 1 ns
   * - --step-ns
     - time of the reference phase step in ns, left out when no step is applied
   * - --vdd
     - supply of the corner in V, which sets the vdd/2 threshold

The wrdata file is read in either layout that ngspice writes: a time column before every vector (the default) or one time column for all (wr_singlescale). The header line of vector names written under wr_vecnames is optional. Columns are taken by position, so the header's names are not checked against the nodes.

Index 0 of the log is the first fb edge after reset and is paired with the first rising fb edge of the waveform. The two counts must agree within one, and the unpaired last edge is dropped. An fb edge more than half a reference period beyond the first or last reference edge is dropped too, because its own reference edge may lie outside the record.

4 Checks
--------

Every input that could give a wrong figure stops the measurement with a ValueError naming the file and line or the edge. The table lists the checks.

.. list-table::
   :header-rows: 1

   * - input
     - stops on
   * - both files
     - a missing or empty file, an empty line, a garbled line, a value that is not finite
   * - wrdata
     - a row with the wrong count of columns, time columns that disagree within a row, time running backwards
   * - logic log
     - an unknown line, an fb index out of sequence, a ratio outside 8 to 31
   * - edges
     - no rising edge on either signal, a reference interval more than 10% from the median
   * - pairing
     - fb edge counts of the log and the waveform more than one apart, a log shifted by one edge
   * - window
     - fewer than 20 fb edges before the step

A log shifted by one edge is found from the tap period. Divided by the right ratios the fb intervals give a steady tap period, while the ratios of the neighbouring edges scatter it by the modulator's swing of several percent. The measurement stops when either shifted pairing gives a steadier tap period than the logged one. With a constant ratio the three pairings tie, and the check passes.

5 Tests
-------

tests/test_residual.py runs without a simulator. Its main case is a synthetic loop of 160 reference cycles of 25 ns with ratios from a repeating modulator pattern of mean 19.125. fb is placed at the reference plus the predicted error times the tap period plus a planted error, and the tap period is solved edge by edge so that each fb interval holds exactly its ratio of tap cycles. The planted error is a 500 ps decay with a 300 ns time constant, a 40 ps offset and a five-edge ripple of 50 ps peak to peak. The table gives the known answer and the figures that `python3 -m pytest tests/test_residual.py` checks, on the synthetic sequence and on its waveform written in each wrdata layout.

.. list-table::
   :header-rows: 1

   * - figure
     - known answer
     - tolerance
   * - residual at every edge
     - the planted error
     - 1 fs
   * - settle_ns
     - fb edge 24, at 603.5 ns
     - 1 ps (edges), 1 fs (sequence)
   * - residual_pp_ps
     - 50 ps
     - 0.1 ps
   * - mean_ps
     - 42 ps
     - 0.1 ps

These tolerances catch a factor of 2 in the residual or the settling time, a falling edge taken for a rising one, the sign of fb against the reference, and the predicted error or the ratio paired with the wrong edge. The same case with a 100 ps step at 2800 ns shows that edges after the step are left out. Short hand-made sequences check the last excursion and the peak to peak with unequal values in both orders, the figure of 10,000 ns for a loop still outside the band at its end (with and without a step), the interpolated crossing on a sampled ramp, and every stop listed in section 4.
