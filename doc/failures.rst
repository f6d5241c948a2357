=======================
coufrac design failures
=======================

1 Notes
=======

Each note gives a failure met while the blocks and the loop were built, its
cause and its fix. Figures are from the schematic unless a note says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Block
     - Failure and cause
     - Fix
   * - co-simulation
     - A second d_cosim instance in one deck stops with "This VVP simulation
       has already run and can not be reused". ngspice loads one Icarus
       engine a run.
     - Every digital stand-in of the development loop shares the logic's one
       instance (benches/dev/dev_logic.sv).
