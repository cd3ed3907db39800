==========================
doudel crossed corners
==========================

``make -j5 crossings`` runs each block's shortest bench once at four
corners that the specification's ranges allow beyond the three of CI
(``recorded/crossings.toml``; outside CI, recorded here). The figures come
from ``signoff sim recorded/crossings.toml BENCH --corner CROSSING`` on the
schematics of commit 8cd3156, with the hold and weights decks of 3e41cb9
where the failures below say so, 2026-12-25 05:09 to 05:47 UTC, with no
mismatch samples.

========== ======= ======= ================= ==================================
Crossing   Devices Supply  Temperature       Passives (res, cap)
========== ======= ======= ================= ==================================
slow_hot   ss      1.08 V  70 C              wcs
fast_low   ff      1.08 V  70 C              bcs
slow_bcs   ss      1.08 V  0 C               bcs
fast_wcs   ff      1.32 V  70 C              wcs
========== ======= ======= ================= ==================================

=================== ============================= ========== ========== ========== ========== ===========
Block               Bench, figure                 slow_hot   fast_low   slow_bcs   fast_wcs   Limit
=================== ============================= ========== ========== ========== ========== ===========
sample_switch       settle, sampling_settling     0.0006     0.0012     0.0005     0.0040     0.125 LSB
DAC and driver      weights, residue after 100 ns 0.0006     0.0032     0.0001     0.0026     (LSB)
DAC and driver      weights, MSB weight           506.8      506.2      506.4      506.7      (LSB)
switch and input    hold, droop over 8.3 us       0.0129     0.0680     0.0018     0.0552     0.1 LSB
comparator          trim, trip_error              0.305      1.008      1.086      0.852      1.5 mV
comparator          trim, untrimmed error         89.3       72.4       49.9       72.9       (mV)
whole macro         powerdown, powerdown_current  20.4       638.5      9.6        923.1      500 nA
=================== ============================= ========== ========== ========== ========== ===========

The trim codes (CUR, INV, DEL) were 12, 3, 1 at slow_hot, 8, 3, 0 at
fast_low, 5, 3, 1 at slow_bcs and 7, 3, 0 at fast_wcs; slow_hot needs CUR 12
of 15, the most of any corner so far.

Failures and mends:

- The hold and weights decks stopped at the slow crossings with "Transient
  op failed" (hold at slow_hot, weights at slow_hot and slow_bcs). Both
  decks now start the operating point from gmin stepping (design failures,
  entry 27). The weights figures at all four crossings, and the hold
  figures at slow_hot and slow_bcs, are from runs after the change; the hold
  figures at the fast crossings are from the runs before it, whose operating
  point converged.
- powerdown_current misses at both fast crossings, as at CI's fast corner
  (``signoff/pending``, row powerdown_current): the control's kit cells and
  the buffer pairs' gate loads leak.
- The trim runs at fast_low, slow_bcs and fast_wcs ran as the same
  ``signoff sim`` command in clones of the same commit, side by side rather
  than in turn under make, to end sooner.

The other benches (sine, static, wake, noise) were not run at the
crossings.
