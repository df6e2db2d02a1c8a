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

The sweep below was run on commit ec528bb, with the second checker and the
alarm block in the deck, and with the charge deck's step bounded through each
evaluate and precharge peak. It ran with ``-j 8`` beside other runs and took
83 min of wall time, so no CPU figure is given. The table was written by
``scripts/record_sweeps.py`` from that sweep. The nominal tt run of the same
sweep gave 0.089% for the evaluate phase, 0.292% for the precharge phase,
4.187 pJ a handshake and a resolved peak spread of 0.293%.

.. list-table::
   :header-rows: 1

   * - Seed
     - eval_spread_pct
     - precharge_spread_pct
   * - 1
     - 0.5124
     - 1.887
   * - 2
     - 0.3391
     - 1.465
   * - 3
     - 0.4276
     - 1.544
   * - 4
     - 0.5446
     - 0.9701
   * - 5
     - 0.5333
     - 1.924
   * - 6
     - 0.5972
     - 1.581
   * - 7
     - 0.3307
     - 1.252
   * - 8
     - 0.3993
     - 1.281
   * - 9
     - 0.5617
     - 0.8876
   * - 10
     - 0.3493
     - 1.538
   * - 11
     - 0.5838
     - 1.854
   * - 12
     - 0.6039
     - 2.087
   * - 13
     - 0.6452
     - 1.243
   * - 14
     - 0.4372
     - 2.652
   * - 15
     - 0.6521
     - 1.945
   * - 16
     - 0.5511
     - 2.811
   * - 17
     - 0.6971
     - 1.314
   * - 18
     - 0.5425
     - 2.382
   * - 19
     - 0.427
     - 1.443
   * - 20
     - 0.5164
     - 1.392
   * - 21
     - 0.4832
     - 1.119
   * - 22
     - 0.5254
     - 1.449
   * - 23
     - 0.5705
     - 2.881
   * - 24
     - 0.2982
     - 1.599
   * - 25
     - 0.4752
     - 1.112
   * - 26
     - 0.4556
     - 2.438
   * - 27
     - 0.5691
     - 1.533
   * - 28
     - 0.6062
     - 1.796
   * - 29
     - 0.443
     - 1.211
   * - 30
     - 0.796
     - 2.009

Worst evaluate spread 0.796% (seed 30), worst precharge spread 2.881% (seed 23), over 30 samples.

Both phases stay far inside the 10% limit in every sample. Mismatch moves the
precharge phase most, from 0.3% to between 0.9% and 2.9%. The likely cause is
that the seven lines that recharge change with the vector, and under mismatch
their precharge devices and keepers are no longer identical. This sweep does
not separate the devices' shares.
