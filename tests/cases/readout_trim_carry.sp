* ============================================================================
* readout_trim_carry.sp    trim stand-in, sign bit half a code short
* ============================================================================
.param trim_offset_a=30n trim_weight5=31.5
.include tests/cases/readout_trim.inc
