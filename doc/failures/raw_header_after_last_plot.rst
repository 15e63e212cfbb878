A header cut before its Plotname read as a whole file
=====================================================

Seen: a binary raw file from ``tests/cases/divider.cir`` with ``Title: x`` and ``Date: y`` lines
added after its data read back as one plot, with no error, through the raw-file reader. The
post step takes the last plot of the start-up, temperature sweep, noise and line files, so an
appended plot whose write was cut after its first header lines would have been replaced by the plot
before it.

Cause: the reader held the Title, Date and Command lines of the next plot until its Plotname line,
and at the end of the file it only checked for a plot that had begun.

Fix: header lines left over at the end of the file fail as a truncated header, naming the line
where it begins. The case is ``header_after_last_plot`` in ``tests/test_measure.py`` (the list ``DAMAGE``).
