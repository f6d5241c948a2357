===================
coufrac closed loop
===================

1 Loop bench
============

The loop bench (benches/loop.py) runs coufrac_core with every block as
transistors, in cancelled mode at N = 19 + 1/1024. The modulator and DAC-code
logic (rtl/mash2.sv and rtl/dac_code.sv, behind benches/loop_logic.sv) run in
Icarus inside ngspice through d_cosim. The logic reads ref and fb through kit
buffers and adc_bridge, and its ratio and DAC code reach the blocks through
dac_bridge and the kit buffers inside coufrac_core. The reference enters
through a kit buffer (sky130_fd_sc_hd__buf_2) from a 40 MHz source with 100 ps
edges and 100 Ohm of source resistance, and each output phase drives four
sky130_fd_sc_hd__dfxtp_1 clock pins and 50 fF of wire.

The sequencer, band search and LMS trim are not built yet. The bench therefore
presets the band, the pump code and both trims from the block benches at each
corner (benches/loop_presets.toml) through kit tie cells. The pump code keeps
Icp times Kvco near 100 uA times 200 MHz/V at the corner's lock point.

The run starts with vctrl 50 mV above its lock value and the first reference
edge at 24.5 ns, 0.5 ns ahead of the first nominal fb edge. The logic is held
in reset until 60 ns, because mash2 resets on fb. A 100 ps step of the
reference phase comes at 2.8 us, for the comparison with the model.

2 Residual and figures
======================

The residual of each fb edge is the fb edge less its reference edge, less the
phase error D times tVCO that the logic predicted for that edge (doc/residual.rst).
The figures are these.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - settle_ns
     - Last time before the step at which the residual less its mean lies
       outside plus and minus 75 ps. The run's length when it never settles.
   * - residual_pp_ps
     - Peak-to-peak residual over the 20 reference cycles before the step.
   * - power_mw
     - Mean supply power of coufrac_core in lock. The serializer's flip-flops
       have their own supply and are not counted.
   * - count_errors
     - Intervals between fb edges whose count of tap edges differs from the
       ratio that the logic chose (lock run).
   * - sign_errors
     - Reference cycles whose change of vctrl has the wrong sign for the
       residual plus half a VCO cycle, over cycles with at least 30 ps of
       error (lock run).

3 Forms of the run
==================

LOOP_FORMS_TEXT

4 Development loop
==================

DEV_LOOP_TEXT
