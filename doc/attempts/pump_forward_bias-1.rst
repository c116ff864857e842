pump_forward_bias, attempt 1
============================

The row would hold the largest forward bias of any junction in gw_pump and gw_cmp to 0.3 V at codes 0 and 15 at every corner. The settle bench prints it as ``pump_forward_v`` (from a cold pump) and ``pump_forward_running_v`` (from the clamp release on), over every MOSFET junction below the pump and the comparator and over the pins of their kit cells against the cell wells.

What changed
------------

The output switches of gw_pump now sit with their bodies on vpw. Each stroke turns the vss switch off and the output switch on at one delay tap, and lets the plate fall three taps later through a weak 5 V driver, so the flying node follows vpw within the switch drop instead of swinging to minus vdd first. The body switches and their coupling were removed. Both boost nodes move on the same tap, one down as the other rises, so the restore PMOS clamps the rising node. The delay taps are dlymetal6s2s_1 chains, the output-gate driver is wider, the plate pull-up is slower than the vss switch, and gw_cmp carries 5.5 fF MIM capacitors on its drain nodes.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Cold (V)
     - Running (V)
     - Worst junction
   * - tt
     - 15
     - 0.306
     - 0.306
     - restore PMOS drain of boost_b against its n-well at vss
   * - tt
     - 0
     - 0.303
     - 0.303
     - restore PMOS drain of boost_b against its n-well at vss
   * - sf
     - 15
     - 0.348
     - 0.348
     - restore PMOS drain of boost_b against its n-well at vss
   * - sf
     - 0
     - 0.339
     - 0.339
     - restore PMOS drain of boost_b against its n-well at vss
   * - ff
     - 15
     - 0.328
     - 0.328
     - restore PMOS drain of boost_b against its n-well at vss
   * - ss
     - 0
     - 0.496
     - 0.496
     - output pin drive_next of the pump's xor2_1 below vss
   * - fs
     - 15
     - 0.322
     - 0.322
     - drain of the output-gate driver NMOS below its boost p-well
   * - ff
     - 0
     - 0.320
     - 0.320
     - restore PMOS drain of boost_b against its n-well at vss

Runs: ``signoff sim signoff/grudge_well.toml settle --corner C --at code=N`` for each row, on commit 69fbda6, schematic. ss at code 15 and fs at code 0 were not run. The first landed pump gave 1.06 V cold and 0.71 V running at tt, code 15 (commit 16a089c). The output-switch body junctions, 0.55 to 0.82 V on the first landing, now stay under 0.21 V in a 300 ns run at tt and ss.

What is left
------------

The worst junctions are no longer on the power switches. One is the overshoot of a boost node above vss as its driver rises, and the other is a kit-cell output pin driven below vss, which points to kickback from the flop's data input onto the weak xor2_1 output.
