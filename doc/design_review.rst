Design review
=============

The plan was reviewed before any design work, by reading and hand calculation, and a second set of
cases was raised later against the plan and the specification. Each case below is a failing case that
was shown by a concrete step through the plan, with the fix now in the design and the run or test that
covers it. No limit was eased. Figures are from the schematic (``signoff sim`` runs of this project,
named in the last column) unless a row says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
REVIEW_ROWS
