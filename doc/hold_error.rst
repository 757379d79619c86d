Hold error with the opamp tail cut
==================================

The ``settle`` bench must fail a hold loop that is too slow, not only a broken
one. A copy of the project with the opamp tail cut from ten bias units to one
(``MT`` at W = 12 um, nf = 1, about 25 uA instead of 250 uA) was run once with
``signoff sim signoff/arasha.toml settle --corner tt``. That copy is not part
of the project.

.. list-table::
   :header-rows: 1

   * - netlist
     - held sample (V)
     - after a tenfold hold (V)
     - hold_error_pct
   * - as designed
     - -0.02711
     - -0.02691
     - 0.020
   * - tail cut to a tenth
     - -0.01780
     - -0.02624
     - 0.844

The limit is 0.1 %, so the cut copy misses the row by a factor of eight.
