.. ==========================================================================
.. design_notes.rst   goshrx design failures and their fixes
.. ==========================================================================

goshrx design notes
===================

1. Where the notes are
----------------------

Each block keeps its own notes beside its design description. The table
lists them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - notes/bias.rst
     - reference, start-up, output filters and mode switching
   * - notes/lna.rst
     - LNA and SUB, the ac, psrr and stab benches
   * - notes/hpf.rst
     - H1, N1 and H2, the arrays and the trim bench
   * - notes/reach.rst
     - the model's reach study, the arrangements compared and the sizes chosen

2. Integration failures
-----------------------

The failures below were met while the blocks were put together.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The power bench stopped with an ngspice error and no figure.
     - The control block saved only the nets it checked, so the supply
       voltage that the power figure multiplies was not in the transient.
     - The supply node is saved and averaged over the same window as the
       current.
