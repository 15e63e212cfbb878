Raw files
=========

Every measurement script reads ngspice raw files through ``measure/raw.py``, which walks each
header and the extent of each plot's data and fails, naming the line, on anything it can't account
for. We tried spicelib 1.6.4 in its place, because a kept library should read raw files rather than
our own code, and kept our reader. The trial ran ``RawRead(path, '*', dialect='ngspice')`` on the
files that ``tests/test_measure.py`` makes with ngspice and on damaged copies of them.

.. list-table::
   :header-rows: 1

   * - File
     - spicelib 1.6.4
   * - binary, real and complex (AC), one plot or several
     - read correctly
   * - ASCII from ``write``, one plot or several
     - read correctly
   * - ASCII batch output (``ngspice -b -r``) with several plots
     - never returns (stopped after 10 s, and once after 10 minutes)
   * - empty file, or a header with no data
     - no plot and no error
   * - a later plot cut before its data, a header or bytes after the last plot
     - read without an error, the damage dropped or ignored
   * - a point count one short, a variable count one high, a wrong variable index, a garbled Date
       line, an unknown flag
     - read without an error
   * - a vector named ``time``
     - returned as its absolute value by ``get_wave()``

The batch hang comes from a loop that skips blank lines after an ASCII plot and ends only on a
blank line or the end of the file, while ngspice's batch output runs the last value straight into
the next ``Title:`` line. A reader that passes a damaged file as data breaks the rule that a garbled
input must fail, so spicelib could have replaced only the decoding of binary values (about five
lines). Every header and extent check would have stayed, with a cross-check between the two
readers on top, and reading the trim bench's 3.8 MB ``points.raw`` took 1.4 to 1.6 s against 0.3
to 0.4 s. So it does not serve here, and the project does not install it.

The trial found one gap in our own reader, now closed (:doc:`../failures/raw_header_after_last_plot`).
The damaged copies stay in ``tests/test_measure.py`` as the list ``DAMAGE``. The trial's reader is
not kept. Its test run (192 passed) and its check that the trim and loop benches print the same
figures digit for digit were made on that reader, on top of commit 3792a75.
