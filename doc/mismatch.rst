Charge spread under mismatch
============================

The charge spread rows are held at the five corners without mismatch. To see
how far device mismatch moves them, you can run the whole charge deck (all 64
ordered vector pairs after two warm-up vectors) over 30 fixed seeds at tt with

.. code-block:: sh

   make mismatch

which calls ``signoff sim signoff/amiplan.toml charge --corner tt --samples 30``
and then ``scripts/record_sweeps.py mismatch``. Every run simulates Magic's
extraction of the drawn AND plane, whose devices are each drawn and extracted
as their own instance, so each one takes its own mismatch draw. The OR plane,
the handshake and the bench's kit cells are schematic.

The sweep below was run on commit 6e6c513. It took 15 min 36 s on 8 cores and
118 min of CPU, about 229 s a run. The table was written by
``scripts/record_sweeps.py`` from that sweep. The nominal tt run of the same
sweep gave 0.140% for the evaluate phase and 0.295% for the precharge phase.

.. list-table::
   :header-rows: 1

   * - Seed
     - eval_spread_pct
     - precharge_spread_pct
   * - 1
     - 0.2425
     - 2.306
   * - 2
     - 0.2324
     - 2.303
   * - 3
     - 0.2652
     - 2.33
   * - 4
     - 0.3249
     - 1.337
   * - 5
     - 0.2292
     - 2.822
   * - 6
     - 0.2319
     - 1.82
   * - 7
     - 0.1423
     - 2.581
   * - 8
     - 0.2318
     - 2.091
   * - 9
     - 0.214
     - 2.654
   * - 10
     - 0.2128
     - 3.655
   * - 11
     - 0.2321
     - 2.765
   * - 12
     - 0.2324
     - 1.981
   * - 13
     - 0.2576
     - 2.251
   * - 14
     - 0.2133
     - 2.955
   * - 15
     - 0.2836
     - 2.564
   * - 16
     - 0.1835
     - 2.483
   * - 17
     - 0.2559
     - 2.271
   * - 18
     - 0.2196
     - 1.888
   * - 19
     - 0.2466
     - 2.479
   * - 20
     - 0.2729
     - 3.045
   * - 21
     - 0.233
     - 1.929
   * - 22
     - 0.2528
     - 2.102
   * - 23
     - 0.2138
     - 3.045
   * - 24
     - 0.2204
     - 2.46
   * - 25
     - 0.2773
     - 2.344
   * - 26
     - 0.2473
     - 2.752
   * - 27
     - 0.2516
     - 1.734
   * - 28
     - 0.1911
     - 2.624
   * - 29
     - 0.3088
     - 2.416
   * - 30
     - 0.1936
     - 2.114

Worst evaluate spread 0.3249% (seed 4), worst precharge spread 3.655% (seed 10), over 30 samples.

Both phases stay far inside the 10% limit in every sample. Mismatch moves the
precharge phase most, from 0.3% to between 1.3% and 3.7%. The likely cause is
that the seven lines that recharge change with the vector, and under mismatch
their precharge devices and keepers are no longer identical. This sweep does
not separate the devices' shares.
