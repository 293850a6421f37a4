.. ============================================================================
.. crossings.rst    crossing corners of amiph
.. ============================================================================

======================
amiph crossing corners
======================

1 Corners
=========

Each block's shortest bench was run once, outside CI, at the crossings
that the specification's ranges allow beyond the four locked corners. The
run is ``make crossings`` (``signoff run runs/crossings.toml``) of this
revision, with bias_gen within its current budget
(``doc/notes/bias_gen-current-budget.md``), the level shifter's new rail
device, the core extracted from its drawn layout, the sequencer as its
routed netlist (in the power-down bench) and every other block from its
schematic. It ended in SIGNOFF PASS, and no log of it holds a transient
operating point. An earlier run with the synthesised sequencer netlist in
place of the routed one gave the same figures to the digits shown.

The corners are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDDA (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_3v0_m20C
     - ss
     - 3.0
     - -20
     - wcs
   * - ff_3v0_85C
     - ff
     - 3.0
     - 85
     - bcs
   * - ss_3v0_85C_bcs
     - ss
     - 3.0
     - 85
     - bcs, against the slow transistors
   * - ff_3v6_m20C_wcs
     - ff
     - 3.6
     - -20
     - wcs, against the fast transistors

2 Results
=========

The table gives each bench's figures at each crossing. The phase margin is
the smallest of the four follower loops, and the knee margin is that of
Is2 at pH 10.01 with the reference held from 27 C.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - ss_3v0_m20C
     - ff_3v0_85C
     - ss_3v0_85C_bcs
     - ff_3v6_m20C_wcs
   * - start-up, us (bias)
     - at most 5
     - 4.44
     - 3.79
     - 3.90
     - 4.32
   * - gain (channel)
     - 0.99 to 1.01
     - 0.99995
     - 0.99992
     - 0.99993
     - 0.99995
   * - linearity, mV (channel)
     - at most 0.5
     - 0.0008
     - 0.0019
     - 0.0025
     - 0.0009
   * - Is2 knee, V (channel)
     - at most 0.52
     - 0.22
     - 0.27
     - 0.29
     - 0.21
   * - Is2 knee margin, V (channel)
     -
     - 0.43
     - 0.31
     - 0.29
     - 0.44
   * - Gm, uS (vi)
     - 40 to 60
     - 46.2
     - 55.6
     - 55.4
     - 46.5
   * - IOUT at zero input, mV (vi)
     -
     - 0.0010
     - 0.0017
     - 0.0014
     - 0.0024
   * - phase margin, deg (follower)
     - at least 45
     - 70.8
     - 70.8
     - 71.2
     - 72.1
   * - power-down current, nA (powerdown)
     - at most 200
     - 1.7
     - 35.7
     - 9.6
     - 6.7

Every block works at every crossing and meets every row, so no crossing
became a row of its own. The start-up time is longest when cold with the
resistors at their worst case (4.32 us at ff_3v6_m20C_wcs and 4.44 us at
ss_3v0_m20C), 0.56 us inside its limit. A first run of this revision
stopped in the follower bench's power-up at ss_3v0_m20C on a time step,
which the held power-up step mended
(``doc/notes/equilibrium-power-up-step.md``). IOUT at zero input is the larger
of its values at VDDA 3.0 and 3.6 V.
