# follower_amp: false offset from a floating node in the channel

## Cause

The follower bench first read an A2 offset of -6.0 mV and an A1 offset of -1.1 mV at tt_3v3_27C, against about 3 uV in a stand-in channel. The bench instantiated `vds_source` with five ports while its rppd bodies were tied to a VSS net with no port, so that net floated. The operating point then reported a singular matrix at `xis1.vss`, fell back to gmin stepping and returned a point that was not converged. The amplifier nodes themselves were consistent with a differential input of a few microvolts.

## Fix

The bench instantiates `vds_source` with its VSS port (`VDDA VP1 VP1C A S VSS`), so no node floats.

## Run

`signoff sim signoff/dev_helper_fol.toml follower --corner tt_3v3_27C` with the five-port instance gives `a2_offset_mv = -6.01`. With the VSS port the same command gives `a2_offset_mv = -0.0015` and `a1_offset_mv = -0.0020`, and the operating point converges without gmin stepping.
