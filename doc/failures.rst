.. ============================================================================
.. failures.rst  design failures met, with cause and fix
.. ============================================================================

Design failures
===============

Each failure met while the receiver was designed is kept here with its cause and its fix. A failure at a limit of
the specification is numbered as an attempt at that limit.

1. Bench side
-------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - Transmitter PWL not read
     - ngspice-45 rejects ``pwl file=...`` in every form tried.
     - The transmitter uses the XSPICE ``filesource`` model, with ``amplscale`` given, because it has no default.
   * - Transmitter falls to 0 V at the end
     - ``filesource`` outputs 0 V after its last point and sets no breakpoints at its points.
     - txgen holds the last level out to 1 s, and decks keep their step at 2 ps or less so that 30 ps edges are
       resolved.
   * - Channel AC singular at 0 Hz
     - The three lossless lines of a coupled segment form a loop of shorts at DC.
     - A 1 mohm resistor in series with the line across the pair.
   * - Notch in the channel's loss at 4.2 GHz
     - With 40 sections the periodic lumped cells gave a Bragg notch.
     - 48 sections move it to 5.04 GHz, beyond the band of interest.
   * - Residual error in the di-bit fit of a synthetic record
     - Times written at 6 significant digits left 0.037 mV rms of fit error.
     - Times are written at 12 digits; ngspice's wrdata gives 9, which is enough.
