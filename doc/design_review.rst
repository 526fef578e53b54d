Design review
=============

The plan of iglcgen was reviewed before any circuit was drawn, from the specification and the plan alone.
The reviewers worked concrete cases through it (headroom, range, stability and start-up at the worst corner,
the control logic's sequences, the CPU time of the longest run) and reported only faults that they could
show. The plan was fixed for each finding, and no limit of the specification was eased. A second reading of
the plan later added three cases. The tables below keep the result: the failing case, its severity, the fix
or the reason for none, and the test or run that covers it now. Where the covering part is not built yet,
the row names its entry in ``signoff/pending``, which is the list of what is still open.

Runs named here are made by ``make blocks`` (the block decks in ``benches/blocks``, schematic netlists at the
typical corner) and by the loop bench ``benches/loop.py``. Every figure below comes from the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
@ROWS@

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
@CASES@
