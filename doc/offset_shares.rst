.. ============================================================================
.. offset_shares.rst    each block's share of the offset
.. ============================================================================

======================
amiph offset shares
======================

1 Method
========

The offset bench was run with the kit's mismatch models switched on in one
block at a time and off (``mm_ok=0``) on every other device, on mismatch
samples 1 to 30 at tt_3v3_27C, from the decks of a ``signoff sim`` of the
offset bench. The operating points were found by Newton from a settled
power-up. The core was the schematic and vi_conv its first cut. The
figure is the sigma of the input-referred differential offset over the
30 samples; the sum of squares of the shares is checked against the full
run, whose sigma was 1.53 mV over 100 samples.

2 Blocks
========

The table gives each block's share, largest first.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 42

   * - Block
     - Sigma (mV)
     - Mean (mV)
     - Devices
   * - vi_conv
     - 1.177
     - -0.20
     - pair, tails, cascoded NMOS and PMOS mirrors, bias legs
   * - sink_is2 (Is2)
     - 0.853
     - 0.00
     - four 112.5/10 um units and their cascodes, each channel
   * - follower_buf (A1)
     - 0.533
     - -0.09
     - input pair of four 32.5/10 um units a side, mirror, output stage
   * - vds_source, MOS (Is1)
     - 0.500
     - -0.02
     - four 18/7.2 um units and their cascodes, each channel
   * - follower_amp (A2)
     - 0.163
     - -0.03
     - as A1, with the larger output stage
   * - vds_source, rppd (Rset)
     - 0.084
     - -0.02
     - four 4/76.6 um units in series, each channel
   * - bias_gen, level_shift
     - 0.000
     - 0.00
     - common to both channels

The shares add in squares to 1.64 mV against the 1.53 mV of the full run.
Inside vi_conv, on the same samples:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 42

   * - Part of vi_conv
     - Sigma (mV)
     - Mean (mV)
     - Devices
   * - NMOS mirrors
     - 1.057
     - -0.16
     - 100/10 um pairs in series under their cascodes
   * - PMOS mirror
     - 0.464
     - -0.03
     - 100/10 um under its cascodes
   * - Tails
     - 0.393
     - -0.03
     - 100/10 um under their cascodes
   * - Input pair
     - 0.202
     - 0.00
     - 400/2 um
   * - Degeneration resistor
     - 0.000
     - 0.00
     - one rppd

3 Action
========

The vi_conv mirrors and tails were given four times their area at the same
width over length (``doc/notes/vi_conv-mirror-mismatch.md``), which brings
the full offset to sigma 1.15 mV at tt_3v3_27C with the core extracted.
Is2 is then the largest share.

The Is2 main units then went from 112.5/10 to 112.5/19 um, with a master
leg of twice the current so that the start-up holds. With both changes the
CI run of this revision (``signoff run signoff/amiph.toml``, core
extracted) gives sigma 0.99 mV and mean 0.17 mV over 100 samples at
tt_3v3_27C, 3 sigma -2.80 to +3.14 mV. The shares were not measured again
after these changes. From the table, the Is2 share should fall to about
0.62 mV and the vi_conv share to about 0.6 mV, which with the others gives
about 1.15 mV. The measured 0.99 mV is lower, within what shares taken
from 30 samples each can resolve (about 13 % on each sigma).

Every device was then brought inside the kit's fitted model range at the
same W/L and area: the 112.5/19 um Is2 units became two 112.5/9.5 um
gates in series, the 200/20 um vi_conv mirrors and tails two 200/10 um
gates in series, and every wider device took more fingers. The vi_conv
share measured again on samples 1 to 30, with mismatch on vi_conv alone
and the core extracted, went from 0.649 to 0.633 mV, which is within the
resolution of 30 samples (``doc/notes/vi_conv-model-range.md``).
