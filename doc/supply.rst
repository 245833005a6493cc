Current by block at tt, 1.2 V, 27 C and code 64, each block on its own source (a scratch copy of the
top cell, on commit a66b085, before the converter's compensation and the OTA's replica switch, which
together took about 0.5 uA off quorx_vi):

.. list-table::
   :header-rows: 1

   * - Block
     - Current
   * - quorx_vi (OTA, bias, converter resistor)
     - 5.70 uA
   * - quorx_mirror (the bank: master 8, charge source 8, sink reference 8, I_B 4, stage loads 12, floor 1, P3 about 5.8, cascode bias 6 uA)
     - 53.30 uA
   * - quorx_tcap
     - 4.03 uA
   * - quorx_trig
     - 10.24 uA
   * - quorx_div (with CLK's driver into the root and its wire)
     - 3.13 uA
   * - quorx_ready, after READY
     - 0.007 uA

``make supply`` gives the same split at the code trimmed at 27 C and 1.2 V at each corner
(``benches/supply.py``). It was started on commit 9c8cfc7 and stopped before it finished, so the
split at each corner's trimmed code is not yet recorded.
